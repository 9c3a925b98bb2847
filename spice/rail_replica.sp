* Replica load and feedback divider

.subckt rail_replica VREP VFB VSS RANGE EN

* Divide VREP by 6/5
* Six matched 100 kOhm units, 254 um2 in all for <= 5 mV of output-referred mismatch.
* Each is its own instance so that it draws its own mismatch; they are drawn
* interdigitated in common centroid.
XRD1 VREP VFB  VSS rhigh w=0.8u l=53u b=0    $ VFB Thevenin 100k || 500k = 83 kOhm
XRD2 VFB  D2   VSS rhigh w=0.8u l=53u b=0
XRD3 D2   D3   VSS rhigh w=0.8u l=53u b=0
XRD4 D3   D4   VSS rhigh w=0.8u l=53u b=0
XRD5 D4   D5   VSS rhigh w=0.8u l=53u b=0
XRD6 D5   DB   VSS rhigh w=0.8u l=53u b=0
XMSD DB EN VSS VSS sg13_hv_nmos w=8u l=0.45u    $ own switch keeps the load's drop out of VFB, < 0.1 mV

* Set M2's current
* The rppd loads set 85-96% of I_M2 = (I_mid + I_R1)/187.5, 53.55 uA high and 13.39 uA
* low at VREP = 1.2 V, so I_M2 tracks R1, which is the same 1 um rppd.
XRL VREP NL VSS rppd w=1u l=409u b=0      $ 11.40 uA, the low-range remainder after the divider
XRH VREP NH VSS rppd w=1u l=114.7u b=0    $ 40.16 uA more in the high range; length trimmed at tt
XMSR NH RANGE NL VSS sg13_hv_nmos w=12u l=0.45u    $ 10 mV at 40 uA, trimmed into RH's length
XMSE NL EN VSS VSS sg13_hv_nmos w=24u l=0.45u      $ 6 mV at 53.5 uA, ss_cold

* Estimated wire load
CWFB VFB VSS 10f    $ local run to the comparator's input
.ends rail_replica
