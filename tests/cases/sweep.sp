sweep: a nested dc sweep named as the model's stage table (written by the tests, not committed)
Vg vg 0 2.0
Vs vs 0 1.2
R1 vg x 100
Vout x vs 0
R2 vg y 10k
Vm2 y vs 0
Vrr vs z 0
R3 z 0 20k
R4 vs vfb 1k
R5 vfb 0 5k
.control
dc Vg 1.5 2.5 0.1 Vs 0.9 1.4 0.1
set filetype=binary
write sweep.raw v(vg) v(vs) i(vout) i(vm2) i(vrr) v(vfb)
.endc
.end
