* Clocked comparator with preamplifier

.subckt rail_cmp VDD VSS CKC VFB VREF EN UP UPB

* Invert EN
XIE1 ENB EN VDD VDD sg13_hv_pmos w=1u l=0.4u
XIE2 ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* Set the bias current from an rppd resistor
* The load drop is (VDD - VGS) times the load-to-bias resistor ratio, so it follows the
* supply, and the rppd spread cancels in it.
XBS RT ENB VDD VDD sg13_hv_pmos w=2u l=0.4u      $ EN switch, 12 mV drop
XRB RT NB VSS rppd w=0.5u l=600u b=0             $ 305 kOhm, 3.3 uA at tt
XBD NB NB VSS VSS sg13_hv_nmos w=4u l=2u         $ mirror reference, weak inversion
XBO NB ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u   $ holds the mirror off while EN is low

* Amplify VFB against VREF
XPT TP NB VSS VSS sg13_hv_nmos w=8u l=2u ng=2    $ tail 2 x reference, VDS 0.25 V at ss_cold
XP1 CL VFB TP VSS sg13_hv_nmos w=40u l=1u ng=4   $ 40 um2 each, 1.45 mV sigma pair offset, 75 fF on VFB
XP2 CR VREF TP VSS sg13_hv_nmos w=40u l=1u ng=4  $ near weak inversion, gain 7.5-7.8 over the corners
XP3 PL VDD CL VSS sg13_hv_nmos w=8u l=0.45u      $ cascode, keeps the StrongARM kick off the input Cgd
XP4 PR VDD CR VSS sg13_hv_nmos w=8u l=0.45u
XRL PL VDD VSS rppd w=0.5u l=200u b=0            $ 102 kOhm, 0.33 V drop at tt
XRR PR VDD VSS rppd w=0.5u l=200u b=0

* Decide on the preamplifier outputs
XS0 TS CKC TE VSS sg13_hv_nmos w=8u l=0.45u      $ on CKC directly to save a gate delay (CKC load limit 8 um)
XSE TE EN VSS VSS sg13_hv_nmos w=12u l=0.45u     $ EN low keeps the StrongARM idle
XS1 XL PL TS VSS sg13_hv_nmos w=8u l=0.5u        $ 4 um2, about 1 mV of offset after the preamplifier gain
XS2 XR PR TS VSS sg13_hv_nmos w=8u l=0.5u
XS3 OL OR XL VSS sg13_hv_nmos w=4u l=0.45u       $ 4 um for 2.2 ns at ss_hot
XS4 OR OL XR VSS sg13_hv_nmos w=4u l=0.45u
XS5 OL OR VDD VDD sg13_hv_pmos w=4u l=0.4u
XS6 OR OL VDD VDD sg13_hv_pmos w=4u l=0.4u

* Reset the StrongARM outputs while CKC is low
* XL and XR charge to VDD - VT through XS3 and XS4. Resetting them to VDD as well does
* not lower the offset and costs current.
XR1 OL CKC VDD VDD sg13_hv_pmos w=1u l=0.4u
XR2 OR CKC VDD VDD sg13_hv_pmos w=1u l=0.4u

* Buffer the StrongARM outputs
* The latch must not load OL and OR directly. Its input gates change capacitance with the
* state it holds, which tipped every decision towards that state. The buffers are equal
* NAND gates on both sides, and EN low holds OLB high, which sets UP.
XB1 OLB OL VDD VDD sg13_hv_pmos w=1.5u l=0.4u
XB2 OLB EN VDD VDD sg13_hv_pmos w=1.5u l=0.4u
XB3 OLB OL B3 VSS sg13_hv_nmos w=1.5u l=0.45u
XB4 B3 EN VSS VSS sg13_hv_nmos w=1.5u l=0.45u
XB5 ORB OR VDD VDD sg13_hv_pmos w=1.5u l=0.4u
XB6 ORB VDD VDD VDD sg13_hv_pmos w=1.5u l=0.4u   $ matches XB2
XB7 ORB OR B7 VSS sg13_hv_nmos w=1.5u l=0.45u
XB8 B7 VDD VSS VSS sg13_hv_nmos w=1.5u l=0.45u

* Hold the decision in a NOR latch
* OLB rises when VFB < VREF and sets UP. ORB rises otherwise and sets UPB.
XL1 L1 UP VDD VDD sg13_hv_pmos w=8u l=0.4u       $ stacked pull-ups, sized for UP's load
XL2 UPB OLB L1 VDD sg13_hv_pmos w=8u l=0.4u
XL3 UPB OLB VSS VSS sg13_hv_nmos w=3u l=0.45u
XL4 UPB UP VSS VSS sg13_hv_nmos w=2u l=0.45u
XL5 L5 UPB VDD VDD sg13_hv_pmos w=8u l=0.4u
XL6 UP ORB L5 VDD sg13_hv_pmos w=8u l=0.4u
XL7 UP ORB VSS VSS sg13_hv_nmos w=3u l=0.45u
XL8 UP UPB VSS VSS sg13_hv_nmos w=2u l=0.45u

* Estimated wire loads
* UP and UPB runs to rail_clamp and rail_seq are in rail_top (25 fF each).
CWPL PL VSS 5f
CWPR PR VSS 5f
CWTP TP VSS 2f
CWCL CL VSS 2f
CWCR CR VSS 2f
CWXL XL VSS 2f
CWXR XR VSS 2f
CWOL OL VSS 3f
CWOR OR VSS 3f
CWTS TS VSS 2f
CWTE TE VSS 2f
CWOB OLB VSS 2f
CWRB ORB VSS 2f
CWUP UP VSS 3f
CWUPB UPB VSS 3f
.ends rail_cmp
