* rail_out: the output stage's passives and its enable.
* Ports: VDD VG VOUT VSS RANGE EN.  (VDD is added to the plan's ports: the VG pull-down
* needs EN inverted, and the inverter needs a supply.)
.subckt rail_out VDD VG VOUT VSS RANGE EN
* C1, gate capacitor: 14 cap_cmim of 70 x 70 um (7.35 pF each, 103 pF). With M1's gate
* capacitance (~50 pF) C_G is ~150 pF: a pump packet of ~0.4 pC moves VG ~2.5 mV, and
* the Cgs coupling of a 15 mA, 200 ps step into VG stays under the 20 mV budget.
XC1 VG VSS cap_cmim w=70u l=70u m=14
* R1, output bias: rppd, 1 um wide. Low range: 120 kOhm always on (10 uA at 1.2 V);
* high range adds 40 kOhm in parallel (30 kOhm, 40 uA). Keeps M1 conducting at no load.
XR1L VOUT VSS VSS rppd w=1u l=460u b=0
XR1H VOUT R1H VSS rppd w=1u l=153u b=0
* RANGE switch at the ground end: Ron ~1 kOhm against 40 kOhm (2.5% of 30 uA).
XMR R1H RANGE VSS VSS sg13_hv_nmos w=2u l=0.45u
* VG pull-down while EN is low: discharges C_G (150 pF) from 2.2 V in ~1 us. Its drain
* sees up to 3.1 V with VSS on gate and source, so L = 0.6 um (the kit's 3.3 V rating).
XMPD VG ENB VSS VSS sg13_hv_nmos w=2u l=0.6u
* EN inverter on VDD: drives one small gate, minimum hv sizes.
XMIP ENB EN VDD VDD sg13_hv_pmos w=1u l=0.4u
XMIN ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ends rail_out
