* Rolvane start-up after a 10 us supply ramp, trimmed

.include ../harness.spice
.param vdd=1.8 ramp=10u

Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

.include ../trim_search.spice

.option method=gear

.save v(vdd) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7) i(vsense8)

.control
tran 0.2u 150u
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
wrdata startup_wave v(vdd) iout1 iout2 iout3 iout4 iout5 iout6 iout7 iout8
.endc
.end
