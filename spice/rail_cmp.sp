* rail_cmp: clocked dynamic comparator (double-tail form of the StrongARM) with a NAND SR
* latch, VFB against VREF.  Ports: VDD VSS CKC VFB VREF EN UP UPB (the contract's; no
* RANGE, see below).  All devices sg13_hv on VDD (1.62-1.98 V); no node exceeds VDD.
*
* CKC low: reset (D nodes precharged to VDD, latch outputs held at VSS, both tails off,
* no static current); CKC rising: decide; the SR latch holds UP/UPB for the whole cycle.
* UP high when VFB < VREF (raise VG).  EN low: the internal clock CKI is held low (reset,
* no current) and the latch is forced to UP = VDD, UPB = 0.
*
* Why double-tail and not the plain StrongARM: with 83 kOhm sources and ~0.1 pF on the
* inputs, the StrongARM's cross-coupled NMOS pull the winning side's input drain to VSS
* first, and that drain's Cgd and triode channel charge kick the winning input down by
* more than the input itself (cmp bench, tt: a +4 mV input decided wrongly).  Here the
* input pair only integrates; the latch is a second stage that it drives through gates,
* so the kickback is common mode plus a part proportional to the input.
* The tail node T is reset every cycle through the input pair itself: with DL/DR at VDD
* it charges to VCM - VT alike on both sides, so each decision starts from one state.
*
* Kickback matching: VFB's source is the replica divider (rail_replica: one 100 kOhm rhigh
* unit to VREP, five in series to VSS; 83 kOhm, tau ~10 ns), VREF's is a 1 kOhm pin.
* VREF therefore reaches the input pair through a copy of that network: the same six
* rhigh units (0.8 x 53 um), one from VREF to VREFI and five in series from VREF to
* VREFI, so the Thevenin resistance (83 kOhm), its distributed capacitance and its
* spread over process and temperature are VFB's; with equal local wires the kickback
* charge (common mode) moves both inputs alike.  VFB's network is the same in both
* ranges, so this copy needs no RANGE switch and the port list stays as in the contract.
* No DC current flows in the copy (the input gate draws none).
.subckt rail_cmp VDD VSS CKC VFB VREF EN UP UPB
* ---- VREF network: copy of VFB's source network (see rail_replica XRD1-XRD6).
XRM1 VREF VREFI VSS rhigh w=0.8u l=53u b=0
XRM2 VREFI M2 VSS rhigh w=0.8u l=53u b=0
XRM3 M2 M3 VSS rhigh w=0.8u l=53u b=0
XRM4 M3 M4 VSS rhigh w=0.8u l=53u b=0
XRM5 M4 M5 VSS rhigh w=0.8u l=53u b=0
XRM6 M5 VREF VSS rhigh w=0.8u l=53u b=0
* ---- Clock gating: CKB = NAND(CKC, EN), CKI = not CKB.  CKC sees Wn 4u + Wp 4u
* (contract: <= 8u + 8u).  CKB also drives stage 2's PMOS tail; CKI (4u/2u inverter)
* drives the 4 um tail and two 1.5 um reset gates.
XMG1 CKB CKC VDD VDD sg13_hv_pmos w=4u l=0.4u
XMG2 CKB EN VDD VDD sg13_hv_pmos w=2u l=0.4u
XMG3 CKB CKC G3 VSS sg13_hv_nmos w=4u l=0.45u
XMG4 G3 EN VSS VSS sg13_hv_nmos w=4u l=0.45u
XMC1 CKI CKB VDD VDD sg13_hv_pmos w=4u l=0.4u
XMC2 CKI CKB VSS VSS sg13_hv_nmos w=2u l=0.45u
* ---- Stage 1, dynamic integrator: the input pair discharges DL/DR from VDD at rates
* set by VFB and VREFI.  It carries no cross-coupled devices, so the drains fall alike
* apart from the input's own share, and the kickback onto VFB/VREFI is common mode with
* a differential part proportional to the input (no decision-dependent charge).
* Tail: 4 um (two fingers); the input pair, not the tail, sets stage 1's current; 6 um
* cost 1 uA more at tt and gained < 0.1 ns.
XM0 T CKI VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
* Input pair: W*L = 20 x 1 um2 each (offset sigma ~2.2 mV); separate instances;
* 4 fingers of 5 um keep the drain junction small.  Left = VFB, right = VREFI.
XM1 DL VFB T VSS sg13_hv_nmos w=20u l=1u ng=4
XM2 DR VREFI T VSS sg13_hv_nmos w=20u l=1u ng=4
* Reset PMOS, DL/DR to VDD while CKI is low: 1.5 um recharges ~30 fF in < 2 ns.
XM3 DL CKI VDD VDD sg13_hv_pmos w=1.5u l=0.4u
XM4 DR CKI VDD VDD sg13_hv_pmos w=1.5u l=0.4u
* ---- Stage 2, latch with a PMOS tail (on while CKB is low, i.e. while CKI is high);
* 4 um: regenerates in ~0.8 ns at ss_hot (cmp bench waveform), small for the crowbar
* current that flows while DL/DR hand over.
XM5 TP CKB VDD VDD sg13_hv_pmos w=4u l=0.4u
* Cross-coupled inverters OL/OR: NMOS 2 um / PMOS 4 um.
XM6 OL OR TP VDD sg13_hv_pmos w=4u l=0.4u
XM7 OR OL TP VDD sg13_hv_pmos w=4u l=0.4u
XM8 OL OR VSS VSS sg13_hv_nmos w=2u l=0.45u
XM9 OR OL VSS VSS sg13_hv_nmos w=2u l=0.45u
* Hand-over devices: DL/DR high hold OL/OR at VSS (reset); the side whose D node falls
* first releases its output first.  VFB > VREF: DL falls first, OL rises (DOWN).
* 1.5 um: holds OL/OR low in reset (stage 2's tail is off then) and loads DL/DR little.
XM10 OL DL VSS VSS sg13_hv_nmos w=1.5u l=0.45u
XM11 OR DR VSS VSS sg13_hv_nmos w=1.5u l=0.45u
* Output inverters (1u/2u): equal small loads on OL/OR, active-low set/reset for the
* NAND latch.
XM12 OLB OL VDD VDD sg13_hv_pmos w=2u l=0.4u
XM13 OLB OL VSS VSS sg13_hv_nmos w=1u l=0.45u
XM14 ORB OR VDD VDD sg13_hv_pmos w=2u l=0.4u
XM15 ORB OR VSS VSS sg13_hv_nmos w=1u l=0.45u
* ---- NAND SR latch.  OLB low (VFB > VREF) sets UPB high.  3 um devices drive UP's
* load (three 1u/2u inverters, the other NAND and ~20 fF of wire); output inverter plus
* latch take ~0.9 ns of t_decide at ss_hot.  Larger output inverters (1.5u/3u) and
* NAND pull-downs (4-6u) were tried: they load OL/OR and made t_decide 0.1 ns slower.
* UPB = NAND(OLB, UP)
XL1 UPB OLB VDD VDD sg13_hv_pmos w=3u l=0.4u
XL2 UPB UP VDD VDD sg13_hv_pmos w=3u l=0.4u
XL3 UPB OLB L3 VSS sg13_hv_nmos w=3u l=0.45u
XL4 L3 UP VSS VSS sg13_hv_nmos w=3u l=0.45u
* UP = NAND(ORB, UPB, EN): EN low forces UP high.
XL5 UP ORB VDD VDD sg13_hv_pmos w=3u l=0.4u
XL6 UP UPB VDD VDD sg13_hv_pmos w=3u l=0.4u
XL7 UP EN VDD VDD sg13_hv_pmos w=1u l=0.4u
XL8 UP ORB L8 VSS sg13_hv_nmos w=3u l=0.45u
XL9 L8 UPB L9 VSS sg13_hv_nmos w=3u l=0.45u
XL10 L9 EN VSS VSS sg13_hv_nmos w=4u l=0.45u
* ---- Estimated wire loads (not drawn yet).
* VREFI: local run from the network to the input gate, equal to VFB's local run
* (rail_replica CWFB): matched by drawing.
CWREF VREFI VSS 10f
* Core nodes: ~2 fF each; CKI net to five gates: 5 fF; UP/UPB runs to rail_clamp and
* rail_seq: 20 fF each.
CWDL DL VSS 2f
CWDR DR VSS 2f
CWT T VSS 2f
CWOL OL VSS 2f
CWOR OR VSS 2f
CWTP TP VSS 2f
CWCK CKI VSS 5f
CWUP UP VSS 20f
CWUPB UPB VSS 20f
.ends rail_cmp
