* Supervisor logic, event-driven view

.subckt rail_ctrl_cosim VOUT VSS CKS UPS RSTB CKOK RNGS PG

* Load the inputs as the gate-level netlist does
* Pin capacitance from the kit's typical Liberty, summed over the cells on each input
CPCK CKS VSS 13f   $ two flip-flop clocks, the latch gate and two clock gates
CPUP UPS VSS 8f    $ an xor2 input and the latch's D
CPRS RSTB VSS 31f  $ six RESET_B pins and an and2 input
CPOK CKOK VSS 2.5f $ one and2 input
CPRG RNGS VSS 8.6f $ an xor2 and a mux2 input

* Sample the inputs at one threshold
* A band between two thresholds would hand Icarus an unknown on every slow edge, which
* the flip-flops take as a clock edge with an unknown result.
ABR [CKS UPS RSTB CKOK RNGS] [DCK DUP DRS DOK DRG] ctrl_adc
.model ctrl_adc adc_bridge in_low=0.6 in_high=0.6

* Run the gate-level netlist in Icarus
* The wrapper takes one input vector, most significant bit first, in this order.
ACT [DCK DUP DRS DOK DRG] [DPG] ctrl_logic
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/rail_ctrl_cosim.vvp"]

* Drive PG from VOUT through a kit buffer
ADA [DPG] [PGI] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high=1.08 t_rise=0.1n t_fall=0.1n $ high at the rail's lowest level
XPG PG PGI VOUT VSS sg13g2_buf_1 $ smallest kit buffer, drives the SoC's PG input and 10 fF of wire
CWPGI PGI VSS 1f                 $ bridge to buffer, one short wire
.ends rail_ctrl_cosim
