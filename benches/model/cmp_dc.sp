model cmp_dc: preamplifier gain with the StrongARM in reset
Vdd VDD 0 {vdd}

* Inputs through 1 kOhm, clock low, EN high
Vfb vfbs 0 1.0
Rfb vfbs VFB 1k
Vrf vrfs 0 1.0
Rrf vrfs VREF 1k
Vck cks 0 0
Rck cks CKC 50
Ven ens 0 {vdd}
Ren ens EN 1k

xc VDD 0 CKC VFB VREF EN UP UPB rail_cmp
CWUP UP 0 25f
CWUPB UPB 0 25f

.control
save v(vfb) v(xc.pl) v(xc.pr) v(vdd)
echo "model cmp_dc: VFB swept 150 mV about VREF"
dc Vfb 0.85 1.15 0.5m
set filetype=binary
write cmp_dc.raw v(vfb) v(xc.pl) v(xc.pr) v(vdd)
.endc
.end
