* Capacitive-doubler charge pump

.subckt rail_pump VDD VSS VIN VG P1 P2 SEG1 SEG2 SEG3

* Split the phases
* P1 and P2 overlap high, and Q1 and Q2 turn that overlap into a 0.5 ns gap with both
* bottoms low. No top is then tied to VIN while its bottom rises, which would pass charge
* from VG back to VIN.
XIP1 p1b P1 VDD VSS rail_pump_inv wn=1u wp=2u   $ one inverter and one NOR input on each phase
XIP2 p2b P2 VDD VSS rail_pump_inv wn=1u wp=2u
XQ1 Q1 p1b P2 VDD VSS rail_pump_nor             $ Q1 = P1 and not P2
XQ2 Q2 p2b P1 VDD VSS rail_pump_nor             $ Q2 = P2 and not P1

* Gate segment 1
XG1A n01A Q1 SEG1 VDD VSS rail_pump_nand        $ two NAND inputs on each SEG
XG1B n01B Q2 SEG1 VDD VSS rail_pump_nand
XI1A a1A n01A VDD VSS rail_pump_inv wn=1u wp=2u $ one unit, 15 fF
XI1B a1B n01B VDD VSS rail_pump_inv wn=1u wp=2u
XJ1A n1A a1A VDD VSS rail_pump_inv wn=1u wp=2u
XJ1B n1B a1B VDD VSS rail_pump_inv wn=1u wp=2u

* Gate segment 2
XG2A n02A Q1 SEG2 VDD VSS rail_pump_nand
XG2B n02B Q2 SEG2 VDD VSS rail_pump_nand
XI2A a2A n02A VDD VSS rail_pump_inv wn=1u wp=2u $ one unit, 15 fF
XI2B a2B n02B VDD VSS rail_pump_inv wn=1u wp=2u
XJ2A n2A a2A VDD VSS rail_pump_inv wn=1u wp=2u
XJ2B n2B a2B VDD VSS rail_pump_inv wn=1u wp=2u

* Gate segment 3
XG3A n03A Q1 SEG3 VDD VSS rail_pump_nand
XG3B n03B Q2 SEG3 VDD VSS rail_pump_nand
XI3A a3A n03A VDD VSS rail_pump_inv wn=1u wp=2u $ two units, 15 fF, as segments 1 and 2
XI3B a3B n03B VDD VSS rail_pump_inv wn=1u wp=2u
XJ3A n3A a3A VDD VSS rail_pump_inv wn=2u wp=4u  $ two units, 30 fF, 0.3 ns edges
XJ3B n3B a3B VDD VSS rail_pump_inv wn=2u wp=4u

* Place the units
* Segment 3 repeats the unit, because ngspice drops m= on a subcircuit that holds kit subcircuits.
* BOOST runs four units, not eight: the clamp's legs could not source eight units' charge while
* VG was low, VIN collapsed to 0.2 V, and start-up stalled at ss_cold.
XU1 VIN VG VSS n1A a1A n1B a1B rail_pump_unit   $ SEG1
XU2 VIN VG VSS n2A a2A n2B a2B rail_pump_unit   $ SEG2
XU3 VIN VG VSS n3A a3A n3B a3B rail_pump_unit   $ SEG3
XU4 VIN VG VSS n3A a3A n3B a3B rail_pump_unit

* Estimated wire loads
CWVIN VIN VSS 20f   $ VIN bus along the four units
CWVG VG VSS 10f     $ VG strap to C1
CW1A n1A VSS 5f
CW1B n1B VSS 5f
CW2A n2A VSS 5f
CW2B n2B VSS 5f
CW3A n3A VSS 15f    $ segment 3 bus
CW3B n3B VSS 15f
.ends rail_pump

* One pump unit, sides A and B
* NA and NB are active low (high puts the bottom at VSS), AA and AB are their active-high copies.
.subckt rail_pump_unit VIN VG VSS NA AA NB AB

* Flying caps
XCA TA BA cap_cmim w=9u l=9u    $ 0.125 pF a side, 2.5 mV a cycle on 150 pF with two units
XCB TB BB cap_cmim w=9u l=9u

* Auxiliary doubler
* The size trades the charging NMOS drive at ss_cold against the auxiliary top's peak at
* ss_cold_hv (3.05 V with 80 fF).
XCXA XA BA cap_cmim w=6.8u l=6.8u  $ 70 fF against 12 fF on X, swings X 0.85 VIN above VIN
XCXB XB BB cap_cmim w=6.8u l=6.8u

* Charge the tops
XMNA1 TA XB VIN VSS sg13_hv_nmos w=2u l=0.6u  $ up level, 0.125 pF in 1 ns, L 0.6 um since the top reaches 3 V
XMNB1 TB XA VIN VSS sg13_hv_nmos w=2u l=0.6u
XMNA2 TA AB VIN VSS sg13_hv_nmos w=2u l=0.6u  $ down level, VGS = VDD - VIN, 1.05 V at ss_cold
XMNB2 TB AA VIN VSS sg13_hv_nmos w=2u l=0.6u

* Charge the auxiliary tops
* The second device is gated by this side's own NA, so an idle unit holds X at VIN. Gated
* from the other side, X floated up and reached 3.15 V at ss_cold_hv when the segment started.
XMXA1 XA XB VIN VSS sg13_hv_nmos w=0.5u l=0.6u  $ charges 80 fF in 2 ns, small to keep X's parasitic low
XMXB1 XB XA VIN VSS sg13_hv_nmos w=0.5u l=0.6u
XMXA2 XA NA VIN VSS sg13_hv_nmos w=0.5u l=0.6u
XMXB2 XB NB VIN VSS sg13_hv_nmos w=0.5u l=0.6u

* Share the tops with VG
* The gate is this side's own phase, not the other top, which at the up level left
* VSG = VG - VIN near 0.55 V and stranded 0.15 V on the top. Off, VSG = VG - VDD is
* 0.1 V short of VT at ss_hot, and the 0.1 uA that leaks counts in VG's load.
XMPLA TA NA VG VG sg13_hv_pmos w=4u l=0.5u  $ 2 kOhm shares in 0.3 ns, L 0.5 um since the gate at 0 V faces a 3 V top
XMPLB TB NB VG VG sg13_hv_pmos w=4u l=0.5u

* Drive the bottoms
XMDA BA NA VSS VSS sg13_hv_nmos w=2u l=0.45u    $ 1.5 kOhm, 0.5 ns fall into 0.25 pF, no node above VIN
XMDB BB NB VSS VSS sg13_hv_nmos w=2u l=0.45u
XMUPA BA NA VIN VIN sg13_hv_pmos w=4u l=0.4u    $ VSG = VIN at the up level
XMUPB BB NB VIN VIN sg13_hv_pmos w=4u l=0.4u
XMUNA VIN AA BA VSS sg13_hv_nmos w=3u l=0.45u   $ VGS = VDD - VIN at the down level
XMUNB VIN AB BB VSS sg13_hv_nmos w=3u l=0.45u

* Estimated parasitics outside the cap_cmim model
CWBA BA VSS 12f   $ Metal5 bottom plate and its wire
CWBB BB VSS 12f
CWTA TA VSS 4f    $ TopMetal1 top and via stacks
CWTB TB VSS 4f
CWXA XA VSS 3f
CWXB XB VSS 3f
.ends rail_pump_unit

* Two-input NAND
.subckt rail_pump_nand Y A B VDD VSS
XMPA Y A VDD VDD sg13_hv_pmos w=2u l=0.4u
XMPB Y B VDD VDD sg13_hv_pmos w=2u l=0.4u
XMNA Y A NS VSS sg13_hv_nmos w=1u l=0.45u
XMNB NS B VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends rail_pump_nand

* Two-input NOR
.subckt rail_pump_nor Y A B VDD VSS
XMPA NP A VDD VDD sg13_hv_pmos w=4u l=0.4u   $ series PMOS, twice the NAND's
XMPB Y B NP VDD sg13_hv_pmos w=4u l=0.4u
XMNA Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XMNB Y B VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends rail_pump_nor

* Inverter
.subckt rail_pump_inv Y A VDD VSS wn=1u wp=2u
XMP Y A VDD VDD sg13_hv_pmos w={wp} l=0.4u
XMN Y A VSS VSS sg13_hv_nmos w={wn} l=0.45u
.ends rail_pump_inv
