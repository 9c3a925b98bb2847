* rail_pump: clamped bidirectional capacitive doubler that drives the follower's gate VG.
* Ports: VDD VSS VIN VG P1 P2 SEG1 SEG2 SEG3.  All devices sg13_hv.
*
* Eight units (rail_pump_unit): 1 on SEG1, 1 on SEG2, 6 on SEG3 (low range 1, high 2,
* boost 8). A unit is two 0.125 pF cap_cmim flying caps (sides A and B, 0.25 pF a unit),
* one lifting at each P1/P2 swap. Each side:
*   bottom plate B driven 0 / VIN: pull-down NMOS to VSS; pull-ups from VIN as a
*     transmission gate (PMOS, well at VIN: carries the up level, VSG = VIN; NMOS with
*     gate at VDD: carries the down level, VGS = VDD - VIN);
*   top plate T charged to VIN by two NMOS in parallel: one gated by the other side's
*     auxiliary top X (swings VIN <-> ~1.85*VIN: carries the up level), one gated by the
*     other side's active-high phase at VDD (VGS = VDD - VIN: carries the down level);
*   auxiliary top X: a small unloaded cap on the same bottom plate, charged to VIN by an
*     NMOS gated by the other side's X (up level) and one gated by its own NA (down level);
*   output switch T -> VG: a PMOS gated by this side's phase (0/VDD), well at VG.
* The packet a swap is Cf*(2*VIN - VG) less the top-plate parasitic share; the clamp holds
* VIN at the up or the down level, so it is +Cf*(~0.7 V) or -Cf*(~0.75 V) at tt (plus the
* top parasitic's share, which adds to the down packet: pump bench +318 / -472 fC a cycle).
* Idle segments: both bottoms held low (the NAND output stays high), so a VIN change
* moves no idle bottom plate and injects no packet. The down-level charging NMOS are
* gated by the phases, which are low in an idle unit, so its tops float up to VG through
* their output switches' drain-well diodes and no device between VG and VIN has VGS > 0
* (leakage only). When the segment starts, the first rising top goes from ~VG towards
* VG + VIN and its output switch (now on) shares it into VG at once (pump bench: node max).
* Why not the cross-coupled down-level NMOS of the first plan: at the down level the
* falling top drops from VG to VG - VIN_dn ~1.5 V, which turns on the other side's
* cross-coupled NMOS (VGS ~0.95 V) and holds the rising top at VIN: the unit latches with
* its low side at VG and pumps nothing (pump bench, first run: q_net_dn ~0).
* P1/P2 overlap high (contract); inside, the bottoms get a short gap (see Q1/Q2).

.subckt rail_pump VDD VSS VIN VG P1 P2 SEG1 SEG2 SEG3
* ---- bottom phases: Q1 = P1 and not P2, Q2 = P2 and not P1 --------------------------
* The contract's phases overlap high; the pump turns the overlap into a gap with both
* bottoms low (~0.5 ns), in which every charging NMOS and every output PMOS is off, so no
* top is tied to VIN while its bottom rises (the overlap did that: shoot-through from VG
* to VIN in the first cuts). The output switches are phase-gated, so the gap returns no
* charge from VG (R3 holds without the overlap inside the pump).
* Each P input sees one inverter and one NOR input (Wn 1 um / Wp 2 um): within the
* contract's three inverter inputs.
XIP1 p1b P1 VDD VSS rail_pump_inv wn=1u wp=2u
XIP2 p2b P2 VDD VSS rail_pump_inv wn=1u wp=2u
XQ1 Q1 p1b P2 VDD VSS rail_pump_nor
XQ2 Q2 p2b P1 VDD VSS rail_pump_nor
* ---- segment gating: NAND(Q, SEG) -> inverter (a, active high) -> inverter (n) ------
* Each SEG input sees two NAND inputs (Wn 1 um / Wp 2 um): the contract.
* Segment 1 (1 unit) and 2 (1 unit): a-inverter 1/2 um, n-inverter 1/2 um (load ~15 fF).
XG1A n01A Q1 SEG1 VDD VSS rail_pump_nand
XG1B n01B Q2 SEG1 VDD VSS rail_pump_nand
XI1A a1A n01A VDD VSS rail_pump_inv wn=1u wp=2u
XI1B a1B n01B VDD VSS rail_pump_inv wn=1u wp=2u
XJ1A n1A a1A VDD VSS rail_pump_inv wn=1u wp=2u
XJ1B n1B a1B VDD VSS rail_pump_inv wn=1u wp=2u
XG2A n02A Q1 SEG2 VDD VSS rail_pump_nand
XG2B n02B Q2 SEG2 VDD VSS rail_pump_nand
XI2A a2A n02A VDD VSS rail_pump_inv wn=1u wp=2u
XI2B a2B n02B VDD VSS rail_pump_inv wn=1u wp=2u
XJ2A n2A a2A VDD VSS rail_pump_inv wn=1u wp=2u
XJ2B n2B a2B VDD VSS rail_pump_inv wn=1u wp=2u
* Segment 3 (6 units, ~90 fF on n, ~40 fF on a): a-inverter 2/4 um, n-inverter 4/8 um
* (fan-out ~3 each, edges ~0.3 ns).
XG3A n03A Q1 SEG3 VDD VSS rail_pump_nand
XG3B n03B Q2 SEG3 VDD VSS rail_pump_nand
XI3A a3A n03A VDD VSS rail_pump_inv wn=2u wp=4u
XI3B a3B n03B VDD VSS rail_pump_inv wn=2u wp=4u
XJ3A n3A a3A VDD VSS rail_pump_inv wn=4u wp=8u
XJ3B n3B a3B VDD VSS rail_pump_inv wn=4u wp=8u
* ---- units -------------------------------------------------------------------------
XU1 VIN VG VSS n1A a1A n1B a1B rail_pump_unit
XU2 VIN VG VSS n2A a2A n2B a2B rail_pump_unit
* Segment 3: six identical units in parallel on one phase pair (m = 6; they share one
* mismatch draw, which the pump's charge balance does not depend on).
XU3 VIN VG VSS n3A a3A n3B a3B rail_pump_unit m=6
* Estimated wire loads: VIN bus along the eight units, 20 fF; VG strap to C1, 10 fF;
* each segment's phase bus, 5 fF (segment 3: 15 fF).
CWVIN VIN VSS 20f
CWVG VG VSS 10f
CW1A n1A VSS 5f
CW1B n1B VSS 5f
CW2A n2A VSS 5f
CW2B n2B VSS 5f
CW3A n3A VSS 15f
CW3B n3B VSS 15f
.ends rail_pump

* One pump unit: sides A and B. NA/NB: active-low bottom drive (high = bottom at VSS);
* AA/AB: active-high copy (gates the NMOS pull-up from VIN).
.subckt rail_pump_unit VIN VG VSS NA AA NB AB
* Flying caps, 9 x 9 um cap_cmim (0.125 pF): two per unit give the 0.25 pF unit, so the
* high range (2 units) moves VG ~2.5 mV a cycle at C_G 150 pF. MIM bottom (MINUS) on
* the driven plate, top (PLUS) on the pumped node.
XCA TA BA cap_cmim w=9u l=9u
XCB TB BB cap_cmim w=9u l=9u
* Auxiliary caps, 6.8 x 6.8 um (~70 fF): against ~12 fF of gates and junctions on X, the
* auxiliary top swings ~0.85*VIN above VIN (2.5 V at VIN 1.35 V), enough for the up-level
* charging NMOS (VGS ~1.15 V against VT ~0.87-0.98 V at VSB 1.35 V). The size is a compromise
* between that margin at ss_cold and X's peak at ss_cold_hv (VIN_up 1.50 V plus VIN's
* swap bumps: ~3.05 V with 80 fF, pump bench).
XCXA XA BA cap_cmim w=6.8u l=6.8u
XCXB XB BB cap_cmim w=6.8u l=6.8u
* Up-level charging NMOS (gate = other side's auxiliary top): 2/0.6 um charges 0.125 pF
* in ~1 ns at VGS ~1.25 V; L 0.6 um since the top reaches ~3 V against the substrate.
XMNA1 TA XB VIN VSS sg13_hv_nmos w=2u l=0.6u
XMNB1 TB XA VIN VSS sg13_hv_nmos w=2u l=0.6u
* Down-level charging NMOS (gate = other side's phase at VDD): VGS = VDD - VIN_dn ~1.25 V
* (1.05 V at ss_cold); same size.
XMNA2 TA AB VIN VSS sg13_hv_nmos w=2u l=0.6u
XMNB2 TB AA VIN VSS sg13_hv_nmos w=2u l=0.6u
* Auxiliary charging NMOS: 0.5/0.6 um charges ~80 fF in ~2 ns; small to keep X's own
* parasitic (and so its swing loss) low. One gated by the other auxiliary top (up level),
* one by this side's own active-low phase NA (VDD while this bottom is low: down level, and
* in an idle unit it holds X at VIN, so X cannot float up and reach VG + VIN when the
* segment starts: 3.15 V at ss_cold_hv with the other side's phase as gate).
XMXA1 XA XB VIN VSS sg13_hv_nmos w=0.5u l=0.6u
XMXB1 XB XA VIN VSS sg13_hv_nmos w=0.5u l=0.6u
XMXA2 XA NA VIN VSS sg13_hv_nmos w=0.5u l=0.6u
XMXB2 XB NB VIN VSS sg13_hv_nmos w=0.5u l=0.6u
* Output switch, top -> VG: PMOS gated by this side's active-low phase NA (0/VDD), well
* at VG. On: VSG = VG (down level) or the top (up level), >= 2 V, so the top shares fully
* with VG (a gate at the other top, as in a cross-coupled pair, leaves VSG = VG - VIN_up
* ~0.55 V at the up level and strands ~0.15 V on the top: first cuts, pump bench).
* Off: VSG = VG - VDD <= 0.25 V at tt; ~0.1 V short of |VTp| at ss_hot (leakage ~0.1 uA a
* running side, counted in VG's load). 4/0.5 um: ~2 kOhm, shares 0.125 pF in ~0.3 ns;
* L 0.5 um since its gate (0 V) faces a top at up to ~3 V.
XMPLA TA NA VG VG sg13_hv_pmos w=4u l=0.5u
XMPLB TB NB VG VG sg13_hv_pmos w=4u l=0.5u
* Bottom-plate drivers (bottom <= VIN <= 1.55 V, gates <= VDD: L minimum).
* Pull-down: 2/0.45 um, VGS = VDD; ~1.5 kOhm into ~0.25 pF, fall ~0.5 ns.
XMDA BA NA VSS VSS sg13_hv_nmos w=2u l=0.45u
XMDB BB NB VSS VSS sg13_hv_nmos w=2u l=0.45u
* Pull-up PMOS from VIN, well at VIN: 4/0.4 um, VSG = VIN ~1.45 V at the up level.
XMUPA BA NA VIN VIN sg13_hv_pmos w=4u l=0.4u
XMUPB BB NB VIN VIN sg13_hv_pmos w=4u l=0.4u
* Pull-up NMOS from VIN, gate at VDD: 3/0.45 um, VGS = VDD - VIN ~1.2 V at the down level.
XMUNA VIN AA BA VSS sg13_hv_nmos w=3u l=0.45u
XMUNB VIN AB BB VSS sg13_hv_nmos w=3u l=0.45u
* Estimated parasitics not in the kit's cap_cmim model (wire loads): MIM bottom plate
* (Metal5, 81 um2) and its wire to substrate ~12 fF; pumped top (TopMetal1 and via
* stacks) ~4 fF; auxiliary bottom share in the 12 fF, auxiliary top ~3 fF.
CWBA BA VSS 12f
CWBB BB VSS 12f
CWTA TA VSS 4f
CWTB TB VSS 4f
CWXA XA VSS 3f
CWXB XB VSS 3f
.ends rail_pump_unit

* Two-input NAND on VDD, hv, each input Wn 1 um / Wp 2 um (the contract's inverter load).
.subckt rail_pump_nand Y A B VDD VSS
XMPA Y A VDD VDD sg13_hv_pmos w=2u l=0.4u
XMPB Y B VDD VDD sg13_hv_pmos w=2u l=0.4u
XMNA Y A NS VSS sg13_hv_nmos w=1u l=0.45u
XMNB NS B VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends rail_pump_nand

* Two-input NOR on VDD, hv: Wn 1 um, Wp 4 um (series PMOS), drives three NAND inputs.
.subckt rail_pump_nor Y A B VDD VSS
XMPA NP A VDD VDD sg13_hv_pmos w=4u l=0.4u
XMPB Y B NP VDD sg13_hv_pmos w=4u l=0.4u
XMNA Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XMNB Y B VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends rail_pump_nor

* Inverter on VDD, hv, minimum lengths (all nodes <= VDD).
.subckt rail_pump_inv Y A VDD VSS wn=1u wp=2u
XMP Y A VDD VDD sg13_hv_pmos w={wp} l=0.4u
XMN Y A VSS VSS sg13_hv_nmos w={wn} l=0.45u
.ends rail_pump_inv
