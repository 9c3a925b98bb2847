* rail_replica: the load of the replica transistor M2 (in rail_array) and the divider
* that makes VFB.  Ports: VREP VFB VSS RANGE EN.  All devices sg13_hv / kit resistors.
*
* M2 is N = 187.5 times smaller than M1, so at VREP = 1.200 V the branch draws
* I_M2 = (I_mid + I_R1)/N:  high (10 mA + 40 uA)/187.5 = 53.55 uA,
*                           low  (2.5 mA + 10 uA)/187.5 = 13.39 uA.
* The current is set by VREP across resistors, since the loop holds VREP at 1.200 V:
*   divider (rhigh, 6 x 100 kOhm)            1.99 uA both ranges
*   RL  (rppd, always on while EN)          11.40 uA           -> low total 13.39 uA
*   RH  (rppd, on while RANGE and EN)       40.16 uA           -> high total 53.55 uA
* The rppd loads set ~85-96% of I_M2, so I_M2 follows rppd's +-10% spread and +170 ppm/K
* against the fixed load current; the rhigh divider carries 3.7% (high) and 14.9% (low)
* of I_M2 at tt, and its +-25% spread and -2300 ppm/K move that share to 11.6-20% (low
* range, ss_cold to ff_hot).  Replica bench: VOUT at VFB = 1.000 V is -0.17/-0.11 mV at
* tt and -5.4 to +5.6 mV over ss_cold, ss_hot and ff_hot (budget 8 mV).
* VFB = 5/6 VREP (1.000 V at 1.200 V); Thevenin 100k || 500k = 83.3 kOhm (<= 85 kOhm).
* EN low opens all three paths (no current; VFB rises to VREP, VREP floats down with
* M2 off since rail_out pulls VG to VSS).  VREP <= VDD (M2's drain), so no device
* sees more than 2 V: minimum L everywhere.
.subckt rail_replica VREP VFB VSS RANGE EN
* ---- Divider: six matched rhigh units of 0.8 x 53 um (100 kOhm, 42 um2 each, 254 um2
* in all: Pelgrom area for <= 5 mV output-referred x1.2 mismatch). Separate instances
* so that each draws its own mismatch; drawn interdigitated, common centroid.
XRD1 VREP VFB  VSS rhigh w=0.8u l=53u b=0
XRD2 VFB  D2   VSS rhigh w=0.8u l=53u b=0
XRD3 D2   D3   VSS rhigh w=0.8u l=53u b=0
XRD4 D3   D4   VSS rhigh w=0.8u l=53u b=0
XRD5 D4   D5   VSS rhigh w=0.8u l=53u b=0
XRD6 D5   DB   VSS rhigh w=0.8u l=53u b=0
* Divider EN switch, its own device so that the load current's drop does not enter VFB:
* 2 uA through ~0.25 kOhm = 0.5 mV at the bottom, < 0.1 mV at VFB.
XMSD DB EN VSS VSS sg13_hv_nmos w=8u l=0.45u
* ---- Current-setting rppd loads, 1 um wide like R1 so they track it.
* RL: low-range current 11.40 uA at 1.2 V less the switch drop (~105.3 kOhm).
XRL VREP NL VSS rppd w=1u l=409u b=0
* RH: high-range addition 40.16 uA (~29.5 kOhm with its two switches' drop; length
* trimmed on the replica bench at tt to I_M2 = I_M1/187.5 within 0.01%).
XRH VREP NH VSS rppd w=1u l=114.7u b=0
* RANGE switch for RH: 40 uA through ~250 Ohm = 10 mV (0.8% of RH's drop, trimmed in its
* length; the corner spread of that drop is ~0.3% of I_M2, < 0.1 mV of VGS).
XMSR NH RANGE NL VSS sg13_hv_nmos w=12u l=0.45u
* EN switch for both rppd loads: 53.5 uA through ~120 Ohm = 6 mV at ss_cold.
XMSE NL EN VSS VSS sg13_hv_nmos w=24u l=0.45u
* ---- Estimated wire loads (not drawn yet).  The divider is drawn beside rail_cmp (its
* VREF network is a copy of XRD1-XRD6), so VFB's run to the input gate is local, ~10 fF,
* equal to VREFI's in rail_cmp; VREP (low impedance, 1/gm of M2) makes the long run
* and carries only the divider's 2 uA there (~30 Ohm of Metal2: 60 uV, negligible).
CWFB VFB VSS 10f
.ends rail_replica
