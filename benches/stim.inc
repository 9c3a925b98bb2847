* Bench stimulus shared by the whole-circuit decks (not part of the IP).
* The SoC side as the regulator sees it: the 1.62-1.98 V supply through 0.2 ohm of grid,
* the 1.000 V reference through 1 kOhm, the 50 MHz clock through 50 ohm with 100 ps
* edges, RANGE as a logic level through 1 kOhm with a 200 ps edge. The deck adds EN and
* the load, and instantiates the regulator as xdut (VDD VSS VOUT VREF CLK EN RANGE).
* vrip, zero unless a deck sets it, adds a 100 MHz sine to the supply (psrr).
VSUP VDDS 0 DC {vdd} SIN({vdd} {vrip} 100meg)
.param vrip=0
RSUP VDDS VDD 0.2
VREFS VREFS 0 1.000
RREF VREFS VREF 1k
VCLK CLKS 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
RCLK CLKS CLK 50
VRNG RNGS 0 {range_hi*vdd}
RRNG RNGS RANGE 1k
