cmp_offset: input-referred offset by binary search

Vdd VDD 0 {vdd}

* Feed both inputs through 1 kOhm
* The kick's share of the threshold is measured apart, on the cmp bench.
Vfb vfbs 0 1.0
Rfb vfbs VFB 1k
Vrf vrfs 0 1.0
Rrf vrfs VREF 1k

* Clock at 50 MHz with 100 ps edges, EN high from the start
Vck cks 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
Rck cks CKC 50
Ven ens 0 {vdd}
Ren ens EN 1k

xc VDD 0 CKC VFB VREF EN UP UPB rail_cmp

* Load UP with three inverters and UPB with two, plus their wires
xu1 VDD UP u1 inv1
xu2 VDD UP u2 inv1
xu3 VDD UP u3 inv1
xb1 VDD UPB b1 inv1
xb2 VDD UPB b2 inv1
CWUP UP 0 25f
CWUPB UPB 0 25f
.subckt inv1 VDD A Y
XP Y A VDD VDD sg13_hv_pmos w=2u l=0.4u
XN Y A 0 0 sg13_hv_nmos w=1u l=0.45u
C1 Y 0 5f
.ends inv1

.control
save v(up) v(vdd)
echo "cmp_offset: binary search over VFB - VREF, -8 to +8 mV, two decisions a step"

* Halve the bracket on each step
* UP after the second decision (25 ns) means VFB is still below the threshold. The bracket
* is kept in shell variables because every transient opens a new plot.
set low = -0.008
set high = 0.008
let step = 0
while step < 11
  let middle = 1.0 + ($low + $high)/2
  set middle_s = $&middle
  alter Vfb dc = $middle_s
  tran 0.1n 29n
  meas tran vddv find v(vdd) at=1n
  meas tran upv find v(up) at=28.9n
  let middle = middle - 1.0
  set middle_s = $&middle
  if upv > vddv/2
    set low = $middle_s
  else
    set high = $middle_s
  end
  setplot const
  let step = step + 1
end
let threshold = ($low + $high)/2
set threshold_s = $&threshold

* Check the decision on both sides of the threshold
* A run whose decisions do not bracket the threshold is stopped, so it reports no offset.
let test_high = 1.0 + $threshold_s + 0.1m
set test_s = $&test_high
alter Vfb dc = $test_s
tran 0.1n 29n
meas tran vddv find v(vdd) at=1n
meas tran up_above find v(up) at=28.9n
if up_above > vddv/2
  echo "cmp_offset: UP still high above the threshold, search failed"
  quit 1
end
let test_low = 1.0 + $threshold_s - 0.1m
set test_s = $&test_low
alter Vfb dc = $test_s
tran 0.1n 29n
meas tran vddv find v(vdd) at=1n
meas tran up_below find v(up) at=28.9n
if up_below < vddv/2
  echo "cmp_offset: UP low below the threshold, search failed"
  quit 1
end

let offset_mv = $threshold_s*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
