* Output array gate-source tracking

* Supply, gate drive and loads
Vdd vdd 0 {vdd}
Vgate gate 0 2.2
Rgate gate vg 1k $ source impedance of the gate drive
xdut vdd vg vout vrep 0 rail_array
Iout vout 0 10m $ mid-range load on M1
Irep vrep 0 {10m / 187.5} $ same current density in M2

.control
echo "track: operating point"
op
let dvgs_mv = 1000 * (v(vrep) - v(vout))
let vout_v = v(vout)
print dvgs_mv vout_v
.endc

.end
