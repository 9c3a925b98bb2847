* Supervisor level shifters, clock detector and reset filter

.subckt rail_ls VOUT VSS CLK UPB BOOST EN RANGE CKS UPS RSTB CKOK RNGS

* Shift the clock into the VOUT domain
XKN CKS CLK VSS VSS sg13_hv_nmos w=1u l=0.45u      $ CKS falls 0.15 ns after CLK rises
XKP CKS CLK VOUT VOUT sg13_hv_pmos w=2u l=0.4u     $ rises 1.3 ns after CLK falls into 25 fF, ss_cold at 1.08 V

* Shift UP and BOOST
XUN UPS UPB VSS VSS sg13_hv_nmos w=0.5u l=0.45u    $ one logic input and its wire
XUP UPS UPB VOUT VOUT sg13_hv_pmos w=1u l=0.4u
XBN BSTB BOOST VSS VSS sg13_hv_nmos w=0.5u l=0.45u $ drives two gates only
XBP BSTB BOOST VOUT VOUT sg13_hv_pmos w=1u l=0.4u

* Shift EN
XEN ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u     $ two gates of the reset stage
XEP ENB EN VOUT VOUT sg13_hv_pmos w=1u l=0.4u

* Retime RANGE to the logic's clock
* A master-slave pair of clocked inverters takes RANGE at each rising edge of CKS, so
* RNGS moves 0.5 to 2 ns into the logic's high phase, where its clock gate ignores the
* enable. Both stages are dynamic for half a cycle; with the clock stopped, CKOK resets
* the logic long before a stored level leaks away.
XCBN CKSB CKS VSS VSS sg13_hv_nmos w=0.3u l=0.45u    $ CKS's complement for the clocked stages, 4 gates
XCBP CKSB CKS VOUT VOUT sg13_hv_pmos w=0.6u l=0.4u
XMP1 RM1 RANGE VOUT VOUT sg13_hv_pmos w=0.3u l=0.4u  $ master, open while CKS is low; off at RANGE = VDD
XMP2 RMX CKS RM1 VOUT sg13_hv_pmos w=0.3u l=0.4u
XMN2 RMX CKSB RM2 VSS sg13_hv_nmos w=0.3u l=0.45u
XMN1 RM2 RANGE VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XSP1 RS1 RMX VOUT VOUT sg13_hv_pmos w=0.3u l=0.4u    $ slave, open while CKS is high; one inverter load
XSP2 RSX CKSB RS1 VOUT sg13_hv_pmos w=0.3u l=0.4u
XSN2 RSX CKS RS2 VSS sg13_hv_nmos w=0.3u l=0.45u
XSN1 RS2 RMX VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XRBN RNB RSX VSS VSS sg13_hv_nmos w=0.3u l=0.45u     $ restores the level, one inverter load
XRBP RNB RSX VOUT VOUT sg13_hv_pmos w=0.6u l=0.4u
XRON RNGS RNB VSS VSS sg13_hv_nmos w=0.5u l=0.45u    $ drives the logic's RANGE pins and wire
XROP RNGS RNB VOUT VOUT sg13_hv_pmos w=1u l=0.4u

* Hold the logic in reset once BOOST has stayed high for 0.58 us or more
* A load step re-arms BOOST for at most 8 cycles (160 ns) before its run of UP decisions
* would reach 16 and drop PG anyway, so it does not reset the logic. RG rises through a
* starved source and falls at once, so the reset ends with BOOST. CRG ties RG to VOUT, so
* RG comes up with VOUT and the logic starts in reset.
XRA1 RA1 BSTB VOUT VOUT sg13_hv_pmos w=0.3u l=6.5u   $ switch and first of four: 28 to 94 nA over corners
XRA2 RA2 VSS RA1 VOUT sg13_hv_pmos w=0.3u l=6.5u
XRA3 RA3 VSS RA2 VOUT sg13_hv_pmos w=0.3u l=6.5u
XRA4 RG VSS RA3 VOUT sg13_hv_pmos w=0.3u l=6.5u
XRN RG BSTB VSS VSS sg13_hv_nmos w=0.3u l=0.45u      $ clears RG within a nanosecond
XCRG RG VOUT cap_cmim w=6.3u l=6.3u                  $ 60 fF: trip 0.58 us (ff_hot, 1.32 V) to 2.16 us (ss_cold, 1.08 V)

* Reset on RG high or EN low
* EN low asserts the reset one stage after its shifter, so PG falls before VOUT leaves the
* window. A short EN pulse releases the reset as EN rises, asynchronously, as BOOST's fall does.
XTN RSTI RG VSS VSS sg13_hv_nmos w=0.3u l=1u         $ long, against crossing current on RG's slow rise
XTP RT RG VOUT VOUT sg13_hv_pmos w=1.2u l=1u         $ doubled for XTQ in series
XTQ RSTI ENB RT VOUT sg13_hv_pmos w=1.2u l=0.4u      $ off while EN is low
XTE RSTI ENB VSS VSS sg13_hv_nmos w=1u l=0.45u       $ asserts the reset within 2 ns of EN falling

* Square the reset's edges
* The NOR releases RSTI in about 10 ns; two inverters give the seven RESET_B pins (31 fF)
* an edge of well under a nanosecond, so no register sits at its threshold.
XQN1 RSTX RSTI VSS VSS sg13_hv_nmos w=0.3u l=0.45u   $ one inverter load on the slow node
XQP1 RSTX RSTI VOUT VOUT sg13_hv_pmos w=0.6u l=0.4u
XQN2 RSTB RSTX VSS VSS sg13_hv_nmos w=1u l=0.45u     $ 31 fF of pins and 10 fF of wire
XQP2 RSTB RSTX VOUT VOUT sg13_hv_pmos w=2u l=0.4u

* Charge the detector nodes from VOUT
* Each source is four stacked PMOS with their gates at VSS, in saturation up to the trip
* level, from 28 nA (ss_cold, 1.08 V) to 94 nA (ff_hot, 1.32 V).
XSA1 SA1 VSS VOUT VOUT sg13_hv_pmos w=0.3u l=6.5u  $ 60 nA at tt, trips 0.25 us after the clock stops
XSA2 SA2 VSS SA1 VOUT sg13_hv_pmos w=0.3u l=6.5u
XSA3 SA3 VSS SA2 VOUT sg13_hv_pmos w=0.3u l=6.5u
XSA4 DA VSS SA3 VOUT sg13_hv_pmos w=0.3u l=6.5u
XSB1 SB1 VSS VOUT VOUT sg13_hv_pmos w=0.3u l=6.5u  $ as XSA1 to XSA4
XSB2 SB2 VSS SB1 VOUT sg13_hv_pmos w=0.3u l=6.5u
XSB3 SB3 VSS SB2 VOUT sg13_hv_pmos w=0.3u l=6.5u
XSB4 DB VSS SB3 VOUT sg13_hv_pmos w=0.3u l=6.5u
XCA DA VSS cap_cmim w=3.6u l=3.6u                  $ 20 fF, sets the trip time with the source
XCB DB VSS cap_cmim w=3.6u l=3.6u                  $ as XCA

* Discharge DA while CLK is high and DB while it is low
XDA DA CLK VSS VSS sg13_hv_nmos w=0.3u l=0.45u     $ clears 20 fF in well under a half cycle
XDB DB CKS VSS VSS sg13_hv_nmos w=0.3u l=0.45u     $ as XDA

* Combine the two nodes and buffer CKOK
XNA CKN DA VSS VSS sg13_hv_nmos w=1u l=0.45u       $ wide against the PMOS stack, so the trip level stays low
XNB CKN DB VSS VSS sg13_hv_nmos w=1u l=0.45u       $ as XNA
XPA NP DA VOUT VOUT sg13_hv_pmos w=0.5u l=0.4u
XPB CKN DB NP VOUT sg13_hv_pmos w=0.5u l=0.4u
XIN CKI CKN VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XIP CKI CKN VOUT VOUT sg13_hv_pmos w=1u l=0.4u
XON CKOK CKI VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XOP CKOK CKI VOUT VOUT sg13_hv_pmos w=1u l=0.4u

* Estimated wire loads
CWSA SA3 VSS 0.5f
CWSB SB3 VSS 0.5f
CWDA DA VSS 1f
CWDB DB VSS 1f
CWCN CKN VSS 1f
CWCI CKI VSS 1f
CWBS BSTB VSS 1f
CWRA RA3 VSS 0.5f
CWRG RG VSS 1f
CWRT RT VSS 0.5f
CWRI RSTI VSS 0.5f
CWRX RSTX VSS 0.5f
CWEB ENB VSS 1f
CWCB CKSB VSS 1f
CWRM RMX VSS 0.5f
CWM1 RM1 VSS 0.2f
CWM2 RM2 VSS 0.2f
CWS1 RS1 VSS 0.2f
CWS2 RS2 VSS 0.2f
CWRS RSX VSS 0.5f
CWRB RNB VSS 0.5f
.ends rail_ls
