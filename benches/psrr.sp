psrr: supply rejection at 100 MHz, 10 mA, high range (stretch row)
* Two runs from presets (R10): with 10 mV of 100 MHz sine on the supply, and without. The
* loop's limit cycle and the pump's packets also have 100 MHz content, so the rejection
* is taken from the difference of the complex 100 MHz components of VOUT in the two runs
* (same seed, same window of 1 us, so that the loop's own content cancels), against the
* 100 MHz component at the regulator's VDD pin.
.param range_hi=1
.include benches/stim.inc
.param vrip=10m
.include spice/rail_top.sp
xdut VDD 0 VOUT VREF CLK EN RANGE rail_top
VENS ENS 0 {vdd}
REN ENS EN 1k
ILOAD VOUT 0 10m
.ic v(xdut.vg)=1.85
.control
save v(vout) v(vdd) v(xdut.vg)
tran 10p 2u 0 0.25n
* The run must start from its preset: if the operating point failed, ngspice's transient
* fallback drops the .ic, and the run prints no figure (a failed run, never a wrong one).
if abs(v(xdut.vg)[0] - 1.85) gt 0.02
  echo "preset lost"
  quit 1
end
linearize v(vout) v(vdd)
* complex 100 MHz components over the window 1 to 2 us (exactly 100 periods)
let win = time ge 1e-6
let w = 2*pi*100e6*time
let re_a = mean(v(vout)*cos(w)*win)/mean(win)
let im_a = mean(v(vout)*sin(w)*win)/mean(win)
let amp_sup = sqrt((mean(v(vdd)*cos(w)*win)/mean(win))^2 + (mean(v(vdd)*sin(w)*win)/mean(win))^2)
set re_a_s = $&re_a
set im_a_s = $&im_a
set amp_sup_s = $&amp_sup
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
