* Loop presets near each corner's settled state

* Settled VG from the replica at VFB = VREF
* cold is set to 1 by the deck's control block below 0 C, since a .param cannot read the temperature.
.param cold=0
.param vg_hv={cold > 0.5 ? (range_hi > 0.5 ? 2.142 : 2.097) : (range_hi > 0.5 ? 1.928 : 1.865)}
.param vg_lv={cold > 0.5 ? (range_hi > 0.5 ? 2.152 : 2.107) : (range_hi > 0.5 ? 2.074 : 2.010)}
.param vg_tt={range_hi > 0.5 ? 2.045 : 1.992}
.param vg0={vdd < 1.7 ? vg_lv : (vdd < 1.9 ? vg_tt : vg_hv)}
.param vin0={min(0.5*vg0 + 0.35, vdd - 0.2)}
.param vx0={1.8*vin0}
.param vrun={range_hi > 0.5 ? 1 : 0}

* Reference for the check that the preset held
VPRE VPRE 0 {vg0}
RPRE VPRE 0 1meg

* VG and VIN
.ic v(xdut.vg)={vg0} v(xdut.xcore.vin)={vin0}

* Running units in phase 2: side B lifted and shared with VG, side A charged to VIN
.ic v(xdut.xcore.xpmp.xu1.ta)={vin0} v(xdut.xcore.xpmp.xu1.tb)={vg0}
.ic v(xdut.xcore.xpmp.xu1.xa)={vin0} v(xdut.xcore.xpmp.xu1.xb)={vx0}
.ic v(xdut.xcore.xpmp.xu2.ta)={vrun*vin0 + (1 - vrun)*vg0} v(xdut.xcore.xpmp.xu2.tb)={vg0}
.ic v(xdut.xcore.xpmp.xu2.xa)={vin0} v(xdut.xcore.xpmp.xu2.xb)={vrun*vx0 + (1 - vrun)*vin0}

* Idle units: tops at VG, where leakage through the output switches takes them
.ic v(xdut.xcore.xpmp.xu3.ta)={vg0} v(xdut.xcore.xpmp.xu3.tb)={vg0}
.ic v(xdut.xcore.xpmp.xu4.ta)={vg0} v(xdut.xcore.xpmp.xu4.tb)={vg0}

* BOOST and the UP counter cleared
.ic v(xdut.xcore.xseq.bq)=0 v(xdut.xcore.xseq.bqb)={vdd}
.ic v(xdut.xcore.xseq.xfb.m)=0 v(xdut.xcore.xseq.xfb.mb)={vdd} v(xdut.xcore.xseq.xfb.s)={vdd}
.ic v(xdut.xcore.xseq.j0)=0 v(xdut.xcore.xseq.j0b)={vdd} v(xdut.xcore.xseq.xf0.m)=0 v(xdut.xcore.xseq.xf0.s)={vdd}
.ic v(xdut.xcore.xseq.j1)=0 v(xdut.xcore.xseq.j1b)={vdd} v(xdut.xcore.xseq.xf1.m)=0 v(xdut.xcore.xseq.xf1.s)={vdd}
.ic v(xdut.xcore.xseq.j2)=0 v(xdut.xcore.xseq.j2b)={vdd} v(xdut.xcore.xseq.xf2.m)=0 v(xdut.xcore.xseq.xf2.s)={vdd}
.ic v(xdut.xcore.xseq.j3)=0 v(xdut.xcore.xseq.j3b)={vdd} v(xdut.xcore.xseq.xf3.m)=0 v(xdut.xcore.xseq.xf3.s)={vdd}
