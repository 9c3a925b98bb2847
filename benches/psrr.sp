psrr: supply rejection at 100 MHz, 10 mA, high range (stretch row)
* The loop and the pump also put 100 MHz on VOUT, so two runs with the same seed and window
* are made, with and without 10 mV of supply sine, and their complex components differ.
.param range_hi=1
.include benches/stim.inc
.param vrip=10m
.include spice/rail_reg.sp
xdut VDD 0 VOUT VREF CLK EN RANGE rail_reg
VENS ENS 0 {vdd}
REN ENS EN 1k
ILOAD VOUT 0 10m
.include benches/preset.inc

.control
* Pick this corner's presets
if $temp < 0
  alterparam cold=1
  reset
end

* Save after the reset, which clears the list
save v(vout) v(vdd) v(xdut.vg) v(xdut.xcore.up) v(xdut.xcore.boost) v(vpre)

echo "psrr: transient with supply sine"
tran 10p 2u 0 0.25n

* Stop if the preset was lost
if abs(v(xdut.vg)[0] - v(vpre)[0]) gt 0.02
  echo "psrr: preset lost"
  quit 1
end

* Check BOOST at t = 0 and the lock
let boost_t0 = v(xdut.xcore.boost)[0] gt 0.8
meas tran t_lock when v(xdut.xcore.up)=0.8 cross=2
let t_lock_us = 1e6*t_lock
print boost_t0 t_lock_us

* Take the 100 MHz components over 1 to 2 us, exactly 100 periods
linearize v(vout) v(vdd)
let win = time ge 1e-6
let w = 2*pi*100e6*time
let re_a = mean(v(vout)*cos(w)*win)/mean(win)
let im_a = mean(v(vout)*sin(w)*win)/mean(win)
let amp_sup = sqrt((mean(v(vdd)*cos(w)*win)/mean(win))^2 + (mean(v(vdd)*sin(w)*win)/mean(win))^2)
set re_a_s = $&re_a
set im_a_s = $&im_a
set amp_sup_s = $&amp_sup

* Repeat without the supply sine
alterparam vrip=0
reset
tran 10p 2u 0 0.25n
linearize v(vout)
let win = time ge 1e-6
let w = 2*pi*100e6*time
let d_re = $re_a_s - mean(v(vout)*cos(w)*win)/mean(win)
let d_im = $im_a_s - mean(v(vout)*sin(w)*win)/mean(win)
let psrr_db = 20*log10($amp_sup_s/sqrt(d_re^2 + d_im^2))
print psrr_db
.endc
.end
