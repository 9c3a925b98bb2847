* Regulator top level

* Every block but the output array
* The quiescent-current bench pairs rail_core with the array's schematic under a second
* cell name, so that its row keeps schematic transistors once the array is drawn.
.subckt rail_core VDD VSS VOUT VREF CLK EN RANGE VG VREP UPB BOOST

* Feed each block's supply
* Each feed is 0.5 ohm of Metal3 and TopMetal1; the iq bench reads a block's current in it.
RWS VDD VDD_SEQ 0.5
RWC VDD VDD_CMP 0.5
RWK VDD VDD_CLP 0.5
RWP VDD VDD_PMP 0.5
RWO VDD VDD_OUT 0.5

* Blocks
xseq VDD_SEQ VSS CLK EN RANGE UP CKC P1 P2 BOOST SEG1 SEG2 SEG3 rail_seq
xcmp VDD_CMP VSS CKC VFB VREF EN UP UPB rail_cmp
xclp VDD_CLP VSS VG UP UPB VIN EN RANGE BOOST rail_clamp
xpmp VDD_PMP VSS VIN VG P1 P2 SEG1 SEG2 SEG3 rail_pump
xrep VREP VFB VSS RANGE EN rail_replica
xout VDD_OUT VG VOUT VSS RANGE EN rail_out

* Estimated wire loads between blocks
CWVIN VIN VSS 20f
CWUP UP VSS 25f
CWUPB UPB VSS 25f
CWCKC CKC VSS 30f
CWP1 P1 VSS 35f
CWP2 P2 VSS 35f
CWS1 SEG1 VSS 25f
CWS2 SEG2 VSS 25f
CWS3 SEG3 VSS 25f
CWB BOOST VSS 25f
.ends rail_core

* Core, output array and supervisor
.subckt rail_top VDD VSS VOUT VREF CLK EN RANGE PG
xcore VDD VSS VOUT VREF CLK EN RANGE VG VREP UPB BOOST rail_core
xarr VDD VG VOUT VREP VSS rail_array
xsup VOUT VSS CLK UPB BOOST EN RANGE PG rail_sup_cosim
.ends rail_top

* Supervisor, logic as its gate-level netlist under d_cosim
* The logic's wrapper is included here, not listed as a cell, so that its path to the
* compiled netlist is resolved from the project's root.
.include spice/rail_ctrl_cosim.sp
.subckt rail_sup_cosim VOUT VSS CLK UPB BOOST EN RANGE PG
RWL VOUT VSUP 0.5
xls VSUP VSS CLK UPB BOOST EN RANGE CKS UPS RSTB CKOK RNGS rail_ls
xctl VSUP VSS CKS UPS RSTB CKOK RNGS PG rail_ctrl_cosim
CWCKS CKS VSS 10f
CWUPS UPS VSS 10f
CWRSTB RSTB VSS 10f
CWCKOK CKOK VSS 5f
CWRNGS RNGS VSS 5f
.ends rail_sup_cosim
