* Rolvane output currents over the supply range, trimmed

.include harness.spice
.include trim_search.spice
.param vdd=1.8

Vdd vdd 0 dc {vdd}

.control
op
if -i(vsense1) < 1u
  echo Error: the operating point is the zero-current state
end

dc vdd 1.62 1.98 0.01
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
wrdata supply_sweep iout1 iout2 iout3 iout4 iout5 iout6 iout7 iout8
let isrc1 = i(vsource1)
let isrc2 = i(vsource2)
let isrc3 = i(vsource3)
let isrc4 = i(vsource4)
wrdata source_supply_sweep isrc1 isrc2 isrc3 isrc4
.endc
.end
