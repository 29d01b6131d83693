* Rolvane output currents over the output voltage range, trimmed
* The load pairs' common mode is swept, so each output moves as it would
* under a real amplifier. The sourcing outputs' pairs follow 0.85 V under it.

.include harness.spice
.include trim_search.spice
.param vdd=1.8

Vdd vdd 0 dc {vdd}

.control
op
if -i(vsense1) < 1u
  echo Error: the operating point is the zero-current state
end

* 20 mV steps. Under the HSPICE compatibility mode that signoff sets, every
* sweep point of this circuit falls back to gmin stepping, about a second a
* point. The script interpolates linearly between points: at tt the 20 mV
* steps moved dev_pct by 3e-5 of a percentage point against 5 mV steps.
dc vcm 0.3 1.96 0.02
let vout1 = v(out1)
let vout2 = v(out2)
let vout3 = v(out3)
let vout4 = v(out4)
let vout5 = v(out5)
let vout6 = v(out6)
let vout7 = v(out7)
let vout8 = v(out8)
let iout1 = -i(vsense1)
let iout2 = -i(vsense2)
let iout3 = -i(vsense3)
let iout4 = -i(vsense4)
let iout5 = -i(vsense5)
let iout6 = -i(vsense6)
let iout7 = -i(vsense7)
let iout8 = -i(vsense8)
set wr_singlescale
set wr_vecnames
wrdata output_sweep vout1 vout2 vout3 vout4 vout5 vout6 vout7 vout8 iout1 iout2 iout3 iout4 iout5 iout6 iout7 iout8
let vsrc1 = v(src1)
let vsrc2 = v(src2)
let vsrc3 = v(src3)
let vsrc4 = v(src4)
let isrc1 = i(vsource1)
let isrc2 = i(vsource2)
let isrc3 = i(vsource3)
let isrc4 = i(vsource4)
let vdd_v = v(vdd)
wrdata source_sweep vsrc1 vsrc2 vsrc3 vsrc4 isrc1 isrc2 isrc3 isrc4 vdd_v
.endc
.end
