* Regulator without its supervisor

* Core of the regulation benches
* rail_core in rail_top.sp less its UPB and BOOST ports. The benches that measure
* regulation (dc, step, ripple, psrr, range, reenable, startup, the model's step) keep
* this netlist: with the supervisor's gate capacitance added on CLK, UPB and BOOST (3 to
* 8 fF against 25 to 30 fF of wire), 5 of the dc bench's 80 runs stopped ngspice.
.subckt rail_reg_core VDD VSS VOUT VREF CLK EN RANGE VG VREP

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
.ends rail_reg_core

* Core and output array
.subckt rail_reg VDD VSS VOUT VREF CLK EN RANGE
xcore VDD VSS VOUT VREF CLK EN RANGE VG VREP rail_reg_core
xarr VDD VG VOUT VREP VSS rail_array
.ends rail_reg
