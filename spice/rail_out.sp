* Output stage passives and enable

.subckt rail_out VDD VG VOUT VSS RANGE EN

* Gate capacitor
XC1 VG VSS cap_cmim w=70u l=70u m=14    $ 103 pF; with M1's ~50 pF, a 0.4 pC packet moves VG ~2.5 mV

* Output bias
XR1L VOUT VSS VSS rppd w=1u l=460u b=0    $ 120 kOhm, 10 uA at 1.2 V keeps M1 on at no load
XR1H VOUT R1H VSS rppd w=1u l=153u b=0    $ 40 kOhm more in the high range, 40 uA in all
XMR R1H RANGE VSS VSS sg13_hv_nmos w=2u l=0.45u    $ ~1 kOhm on, 2.5% of R1H

* Pull VG down while EN is low
XMPD VG ENB VSS VSS sg13_hv_nmos w=2u l=0.6u    $ discharges C_G in ~1 us; L 0.6 um, drain sees up to 3.1 V
XMIP ENB EN VDD VDD sg13_hv_pmos w=1u l=0.4u
XMIN ENB EN VSS VSS sg13_hv_nmos w=0.5u l=0.45u
.ends rail_out
