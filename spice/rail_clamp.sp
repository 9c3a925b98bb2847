* Pump input clamp

.subckt rail_clamp VDD VSS VG UP UPB VIN EN RANGE BOOST

* Divide VG into T2 and T1
XRT VG T2 VSS rhigh w=0.5u l=881u b=0    $ 10.1 MOhm in all, 0.21 uA from VG at 2.1 V
XRM T2 T1 VSS rhigh w=0.5u l=1528u b=0   $ T2 at 0.73 VG sets the down level
XRB T1 VSS VSS rhigh w=0.5u l=891u b=0   $ T1 at 0.27 VG, 0.28 took VIN to 1.56 V at ss_cold_hv

* Speed up the taps
* The caps are in the inverse ratio of the resistors, so the taps follow a VG step at once
* instead of after the 3 us RC, and the gate kick of MPT and MNF moves a tap by 30 mV at most.
XCT VG T2 cap_cmim w=22.6u l=22.6u    $ area x resistor length equal for all three
XCM T2 T1 cap_cmim w=17.16u l=17.16u  $ as XCT
XCB T1 VSS cap_cmim w=22.5u l=22.5u   $ as XCT

* Bias chain
XMPD PB PB VDD VDD sg13_hv_pmos w=4.2u l=0.5u   $ mirror reference, 5 uA at tt
XRA PB VCP VSS rppd w=0.5u l=131u b=0           $ 69 kOhm, VCP 0.22 V below PB at ss_cold
XRMB VCP VFL VSS rppd w=0.5u l=89u b=0          $ 47 kOhm
XRBB VFL NE VSS rppd w=0.5u l=178u b=0          $ 94 kOhm, VFL 0.45 V sets the 1.25 V floor
XMEN NE EN VSS VSS sg13_hv_nmos w=2u l=0.45u    $ 20 mV drop at 5 uA

* Hold the legs off while disabled
* PB alone rises only in weak inversion once the chain stops, and the legs then kept
* sourcing and took VIN to 1.95 V within the 100 ns EN pulse at ss_cold_hv.
XIE enb EN VDD VSS rail_clamp_inv wn=1u wp=2u
XMEP PB EN VDD VDD sg13_hv_pmos w=1u l=0.4u     $ pulls PB to VDD, minimum size
XMEB NB enb VSS VSS sg13_hv_nmos w=1u l=0.45u   $ pulls NB to VSS
XMEV VIN enb VSS VSS sg13_hv_nmos w=1u l=0.45u  $ parks VIN at VSS, minimum size to keep VIN's load low

* Mirror the bias into NB
XMPR NB PB VDD VDD sg13_hv_pmos w=4.2u l=0.5u   $ one reference unit, 5 uA
XMNR NB NB VSS VSS sg13_hv_nmos w=2.5u l=1u     $ NMOS reference for the sink legs

* Source legs
XMSA SA PB VDD VDD sg13_hv_pmos w=37.5u l=0.5u  $ 9 units, 45 uA, VDSsat 0.2 V
XMSB SB PB VDD VDD sg13_hv_pmos w=37.5u l=0.5u  $ as XMSA
XMWSA SA ubi VIN VDD sg13_hv_pmos w=8u l=0.4u   $ 20 mV drop at 45 uA
XMWSB SB usb VIN VDD sg13_hv_pmos w=8u l=0.4u   $ as XMWSA

* Source leg C, switched at the supply side
* The switch sits between VDD and the mirror, so the mirror's drain stays on VIN. A drain
* switch let the drain charge to VDD while the leg was off and dumped it into VIN when BOOST
* set (1.68 V at ss_cold_hv).
XMWSC SC usc VDD VDD sg13_hv_pmos w=16u l=0.4u     $ 80 mV drop at 90 uA
XMSC VIN PB SC VDD sg13_hv_pmos w=37.5u l=0.5u m=2  $ 90 uA, 180 uA took VIN to 1.64 V at each swap

* Feed the pump while VIN is low in boost
* The boost units draw more than the legs can source while VG is low, and VIN collapsed
* to 0.2 V at ss_cold with eight units. The follower stops near VDD - VT,
* below the up level, so it adds nothing to the overshoot at a swap.
XNH ubc usc enb VDD VSS rail_clamp_nor
XMNH VDD ubc VIN VSS sg13_hv_nmos w=20u l=0.45u   $ as MNF, lifted VG 0.11 -> 0.48 V in the first us at ss_cold

* Sink legs
XMKA KA NB VSS VSS sg13_hv_nmos w=22.5u l=1u       $ 9 units, 45 uA, VDSsat 0.2 V
XMKB KB NB VSS VSS sg13_hv_nmos w=22.5u l=1u       $ as XMKA
XMKC KC NB VSS VSS sg13_hv_nmos w=22.5u l=1u m=2   $ matches source leg C
XMWKA VIN ubi KA VSS sg13_hv_nmos w=4u l=0.45u     $ 20 mV drop at 45 uA
XMWKB VIN dkb KB VSS sg13_hv_nmos w=4u l=0.45u     $ as XMWKA
XMWKC VIN dkc KC VSS sg13_hv_nmos w=8u l=0.45u     $ twice XMWKA for 90 uA

* Clamp VIN
XMPT VIN T1 XF VIN sg13_hv_pmos w=40u l=0.4u    $ near weak inversion, level barely moves with load
XMPF XF VFL VSS XF sg13_hv_pmos w=40u l=0.4u    $ conducts only above the floor
XMPC VIN VCP VSS VIN sg13_hv_pmos w=30u l=0.4u  $ not wider, because its well loads VIN
XMNF VDD T2 VIN VSS sg13_hv_nmos w=20u l=0.45u  $ down level, 90 uA at VT + 0.15 V

* Gate the legs
XIU ubi UP VDD VSS rail_clamp_inv wn=1u wp=2u     $ one inverter input on UP
XIV ubx UPB VDD VSS rail_clamp_inv wn=1u wp=2u    $ one inverter input on UPB
XIW dbi ubx VDD VSS rail_clamp_inv wn=1u wp=2u
XNRB rbn RANGE BOOST VDD VSS rail_clamp_nor      $ leg B runs in the high range and under BOOST
XIRB rb rbn VDD VSS rail_clamp_inv wn=1u wp=2u
XNSB usb ubx rb VDD VSS rail_clamp_nand
XNSC usc ubx BOOST VDD VSS rail_clamp_nand
XNKB dkbn dbi rb VDD VSS rail_clamp_nand
XNKC dkcn dbi BOOST VDD VSS rail_clamp_nand
XIKB dkb dkbn VDD VSS rail_clamp_inv wn=1u wp=2u
XIKC dkc dkcn VDD VSS rail_clamp_inv wn=2u wp=4u  $ drives the 8 um switch

* Estimated wire loads
CWVIN VIN VSS 10f   $ VIN run to the pump
CWT1 T1 VSS 5f
CWT2 T2 VSS 5f
.ends rail_clamp

* Two-input NAND
.subckt rail_clamp_nand Y A B VDD VSS
XMPA Y A VDD VDD sg13_hv_pmos w=2u l=0.4u
XMPB Y B VDD VDD sg13_hv_pmos w=2u l=0.4u
XMNA Y A NS VSS sg13_hv_nmos w=1u l=0.45u
XMNB NS B VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends rail_clamp_nand

* Two-input NOR
.subckt rail_clamp_nor Y A B VDD VSS
XMPA NP A VDD VDD sg13_hv_pmos w=4u l=0.4u   $ series PMOS, twice the NAND's
XMPB Y B NP VDD sg13_hv_pmos w=4u l=0.4u
XMNA Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XMNB Y B VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends rail_clamp_nor

* Inverter
.subckt rail_clamp_inv Y A VDD VSS wn=1u wp=2u
XMP Y A VDD VDD sg13_hv_pmos w={wp} l=0.4u
XMN Y A VSS VSS sg13_hv_nmos w={wn} l=0.45u
.ends rail_clamp_inv
