model stage_ac: gate capacitance, its coupling from VOUT, and output noise
Vdd VDD 0 {vdd}

* RANGE and EN high through 1 kOhm
Vrg rgs 0 {vdd}
Rrg rgs RANGE 1k
Ven ens 0 {vdd}
Ren ens EN 1k

* Capacitances: VG and VOUT driven in turn
Vga VGA 0 dc @VG0@ ac 1
Voa VOA 0 dc @VOUT_LOW@ ac 0
Vra VRA 0 dc @VREP0@
xa1 VDD VGA VOA VRA 0 rail_array
xo1 VDD VGA VOA 0 RANGE EN rail_out

* Noise: VG held through a noiseless 1 MOhm, the load a current source
* The pump's sampled noise on VG is not in .noise, so the resistor is kept silent too. At
* 1 GOhm the gate leakage of M1 pulled VG down by a volt.
Vgn VGN0 0 dc @VG0@ ac 1
Rgn VGN0 VGN 1meg noisy=0
Iln VON 0 @I_MID@
Irn VRN 0 @I_REP@
xa2 VDD VGN VON VRN 0 rail_array
xo2 VDD VGN VON 0 RANGE EN rail_out

.control
* Keep each result in a variable, since every analysis opens a new plot
echo "model stage_ac: VG capacitance and its coupling from VOUT at 10 MHz, low and high load"
ac lin 1 10meg 10meg
let c = -imag(i(vga))/(2*pi*10e6)
set c_gg_low = $&c
alter Vga ac = 0
alter Voa ac = 1
ac lin 1 10meg 10meg
let c = -imag(i(vga))/(2*pi*10e6)
set c_go_low = $&c
alter Voa dc = @VOUT_HIGH@
ac lin 1 10meg 10meg
let c = -imag(i(vga))/(2*pi*10e6)
set c_go_high = $&c
alter Vga ac = 1
alter Voa ac = 0
ac lin 1 10meg 10meg
let c = -imag(i(vga))/(2*pi*10e6)
set c_gg_high = $&c
echo "cap_low $c_gg_low $c_go_low"
echo "cap_high $c_gg_high $c_go_high"

echo "model stage_ac: output noise, 1 kHz to 10 GHz"
op
let vg_noise = v(vgn)
echo "noise_gate $&vg_noise"
noise v(von) Vgn dec 10 1k 10g
echo "noise_total $&onoise_total"
.endc
.end
