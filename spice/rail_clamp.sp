* rail_clamp: sets the pump input VIN from VG, a source or a sink current picked by UP.
* Ports: VDD VSS VG UP UPB VIN EN RANGE BOOST.  All devices sg13_hv.
*
* VG is divided by 10 MOhm of rhigh into taps T2 = 0.74*VG and T1 = 0.30*VG (load on VG
* ~0.21 uA at 2.1 V), each tap bypassed by cap_cmim in the same ratio so that VIN's
* steps couple into the taps only through the clamp devices' gate capacitance.
*   UP:   a PMOS mirror sources I_src into VIN; the PMOS clamp MPT (gate T1, well VIN)
*         sinks the excess, so VIN_up = 0.30*VG + VSGp ~ VG/2 + VT/2 at the settled VG
*         (1.3-1.5 V). In series with MPT, MPF (gate VFL) sets a floor of ~1.25 V, so the
*         pump starts from VG = 0. In parallel, MPC (gate VCP = VDD - VSG - ~0.25 V) caps
*         VIN at ~VDD - 0.2 V, which binds only near VDD = 1.62 V.
*   DOWN: an NMOS mirror sinks I_snk from VIN; the NMOS follower MNF (gate T2, drain VDD)
*         sources the excess, so VIN_dn = 0.74*VG - VGSn ~ VG/2 - VT/2 (0.6-0.7 V).
* I_src = I_snk = 45 uA a pump unit: leg A always, leg B with RANGE (units 1 and 2), leg C
* (4 units of current) with BOOST. A pump unit draws ~22 uA at the up level at tt, so
* ~23 uA a unit is left to slew VIN (~0.3 pF a unit) between levels in ~6 ns.
* Bias: VDD -> PMOS diode MPD -> rppd chain (VCP, VFL taps) -> EN switch: ~5 uA at tt;
* no amplifier, no feedback. EN low: the chain opens, both mirrors carry no current.

.subckt rail_clamp VDD VSS VG UP UPB VIN EN RANGE BOOST
* ---- VG divider: rhigh w 0.5 um (~3.06 kOhm/um) ---------------------------------
* 2.6 + 4.4 + 3.0 MOhm: >= 10 MOhm (R5), 0.21 uA from VG at 2.1 V (<= 10% of the weakest
* up capacity, low range ss_cold). The tap ratios set the packets: up 2*VIN_up - VG and
* down 2*VIN_dn - VG within ~1.6x of each other at tt (pump bench); T1 at 0.30 (not 0.31)
* keeps VIN_up <= ~1.48 V at ss_cold_hv, so the auxiliary tops stay <= 3.1 V.
XRT VG T2 VSS rhigh w=0.5u l=849u b=0
XRM T2 T1 VSS rhigh w=0.5u l=1438u b=0
XRB T1 VSS VSS rhigh w=0.5u l=980u b=0
* Compensation caps in the inverse ratio of the resistors (0.80 : 0.47 : 0.69 pF): the
* gate kick of MPT/MNF (~40 fF x 0.9 V) moves a tap by ~30 mV at most, and the taps
* follow VG steps at once instead of after the ~3 us RC.
XCT VG T2 cap_cmim w=23u l=23u
XCM T2 T1 cap_cmim w=17.7u l=17.7u
XCB T1 VSS cap_cmim w=21.4u l=21.4u
* ---- bias chain: PMOS diode + rppd (w 0.5 um, ~530 Ohm/um) ---------------------
* I = (VDD - VSG)/210k ~5 uA at tt. MPD 4.2/0.5 um is the mirror reference (legs at 9x).
XMPD PB PB VDD VDD sg13_hv_pmos w=4.2u l=0.5u
* 69 kOhm: ~0.22 V below PB at ss_cold (3.2 uA), so MPC caps VIN near VDD - 0.2 V.
XRA PB VCP VSS rppd w=0.5u l=131u b=0
* 47 kOhm and 94 kOhm: VFL ~0.45 V at tt, floor = VFL + VSG(MPF, ~0.8 V) ~1.25 V.
XRMB VCP VFL VSS rppd w=0.5u l=89u b=0
XRBB VFL NE VSS rppd w=0.5u l=178u b=0
* EN switch at the chain's foot: 2/0.45 um, drop ~20 mV at 5 uA.
XMEN NE EN VSS VSS sg13_hv_nmos w=2u l=0.45u
* ---- NMOS mirror reference: one PMOS leg (1x, 5 uA) into an NMOS diode ----------
XMPR NB PB VDD VDD sg13_hv_pmos w=4.2u l=0.5u
XMNR NB NB VSS VSS sg13_hv_nmos w=2.5u l=1u
* ---- source legs: PMOS 9x the reference (45 uA), W/L 75 keeps VDSsat ~0.2 V -----
XMSA SA PB VDD VDD sg13_hv_pmos w=37.5u l=0.5u
XMSB SB PB VDD VDD sg13_hv_pmos w=37.5u l=0.5u
XMSC SC PB VDD VDD sg13_hv_pmos w=37.5u l=0.5u m=4
* UP switches, 8/0.4 um (drop ~20 mV at 45 uA); B and C gated by NAND(UP, RANGE/BOOST).
* Leg C's switches carry 180 uA in boost at ~80 mV drop: kept at one 16 um (N: 8 um)
* device since their drains load VIN in every range.
XMWSA SA ubi VIN VDD sg13_hv_pmos w=8u l=0.4u
XMWSB SB usb VIN VDD sg13_hv_pmos w=8u l=0.4u
XMWSC SC usc VIN VDD sg13_hv_pmos w=16u l=0.4u
* ---- sink legs: NMOS 9x the reference (45 uA), W/L 22 keeps VDSsat ~0.2 V --------
XMKA KA NB VSS VSS sg13_hv_nmos w=22.5u l=1u
XMKB KB NB VSS VSS sg13_hv_nmos w=22.5u l=1u
XMKC KC NB VSS VSS sg13_hv_nmos w=22.5u l=1u m=4
* DOWN switches, 4/0.45 um (drop ~20 mV at 45 uA).
XMWKA VIN ubi KA VSS sg13_hv_nmos w=4u l=0.45u
XMWKB VIN dkb KB VSS sg13_hv_nmos w=4u l=0.45u
XMWKC VIN dkc KC VSS sg13_hv_nmos w=8u l=0.45u
* ---- clamp devices on VIN ---------------------------------------------------------
* Up clamp MPT (gate T1, well VIN so VSG carries no body effect): 40/0.4 um, near weak
* inversion at 20-90 uA (VSG ~VT + 0.1-0.15 V), so the level moves little with load.
XMPT VIN T1 XF VIN sg13_hv_pmos w=40u l=0.4u
* Floor MPF (gate VFL, well at its source XF): conducts only when VIN > VFL + VSG.
XMPF XF VFL VSS XF sg13_hv_pmos w=40u l=0.4u
* Cap MPC (gate VCP, well VIN): 30/0.4 um; at ~30 uA its current density is near MPD's
* (3-5 uA in 4.2 um), so the cap sits ~I*R(XRA) below VDD. Not wider: its well loads VIN
* (60 um moved VIN 3 ns slower at low range).
XMPC VIN VCP VSS VIN sg13_hv_pmos w=30u l=0.4u
* Down clamp: follower MNF (gate T2, drain VDD): 20/0.45 um sources up to ~90 uA at
* VGS ~VT + 0.15 V.
XMNF VDD T2 VIN VSS sg13_hv_nmos w=20u l=0.45u
* ---- control logic on VDD (UP and UPB each see one inverter input: the contract) ---
XIU ubi UP VDD VSS rail_clamp_inv wn=1u wp=2u
XIV ubx UPB VDD VSS rail_clamp_inv wn=1u wp=2u
XIW dbi ubx VDD VSS rail_clamp_inv wn=1u wp=2u
* ubx = UP and dbi = UPB, buffered: they drive the leg gating of B and C.
XNSB usb ubx RANGE VDD VSS rail_clamp_nand
XNSC usc ubx BOOST VDD VSS rail_clamp_nand
XNKB dkbn dbi RANGE VDD VSS rail_clamp_nand
XNKC dkcn dbi BOOST VDD VSS rail_clamp_nand
XIKB dkb dkbn VDD VSS rail_clamp_inv wn=1u wp=2u
XIKC dkc dkcn VDD VSS rail_clamp_inv wn=2u wp=4u
* Estimated wire loads: VIN run to the pump, 10 fF; taps T1/T2, 5 fF each.
CWVIN VIN VSS 10f
CWT1 T1 VSS 5f
CWT2 T2 VSS 5f
.ends rail_clamp

* Two-input NAND on VDD, hv, Wn 1 um / Wp 2 um an input.
.subckt rail_clamp_nand Y A B VDD VSS
XMPA Y A VDD VDD sg13_hv_pmos w=2u l=0.4u
XMPB Y B VDD VDD sg13_hv_pmos w=2u l=0.4u
XMNA Y A NS VSS sg13_hv_nmos w=1u l=0.45u
XMNB NS B VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends rail_clamp_nand

* Inverter on VDD, hv, minimum lengths.
.subckt rail_clamp_inv Y A VDD VSS wn=1u wp=2u
XMP Y A VDD VDD sg13_hv_pmos w={wp} l=0.4u
XMN Y A VSS VSS sg13_hv_nmos w={wn} l=0.45u
.ends rail_clamp_inv
