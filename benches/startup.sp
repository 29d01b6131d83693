* Rolvane start-up on a fast and a slow supply ramp at the production trim code

.include harness.spice
.param vdd=1.8 ramp=10u

Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})

.include trim_search.spice

* We integrate with Gear because the trapezoidal rule rings on the sense
* currents by about 4% once the time step has grown.
.option method=gear

.save i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7) i(vsense8)
.save i(vsource1) i(vsource2) i(vsource3) i(vsource4)

* start-up supply, sensed at the top level
.save i(v.xdut.vstartup_supply)

.control
set wr_singlescale
set wr_vecnames

* running state without any nodeset
op
let iout = vector(8)
let k = 0
foreach sense vsense1 vsense2 vsense3 vsense4 vsense5 vsense6 vsense7 vsense8
  let iout[k] = -i($sense)
  let k = k + 1
end
if vecmin(iout) < 1u
  echo Error: the operating point without any nodeset is the zero-current state
end
let op_iout_ua = vecmin(iout) * 1e6
print op_iout_ua

* fast ramp
tran 20u 10m
let iout1 = -i(vsense1)
let iout2 = -i(vsense2)
let iout3 = -i(vsense3)
let iout4 = -i(vsense4)
let iout5 = -i(vsense5)
let iout6 = -i(vsense6)
let iout7 = -i(vsense7)
let iout8 = -i(vsense8)
wrdata fast_ramp.txt iout1 iout2 iout3 iout4 iout5 iout6 iout7 iout8
let isrc1 = i(vsource1)
let isrc2 = i(vsource2)
let isrc3 = i(vsource3)
let isrc4 = i(vsource4)
wrdata source_ramp.txt isrc1 isrc2 isrc3 isrc4
let startup_supply = i(v.xdut.vstartup_supply)
meas tran idle avg startup_supply from=9m to=10m
let idle_na = idle * 1e9
print idle_na
let last = length(time) - 1
let iout = vector(8)
let k = 0
foreach sense vsense1 vsense2 vsense3 vsense4 vsense5 vsense6 vsense7 vsense8
  let iout[k] = -i($sense)[last]
  let k = k + 1
end
if vecmin(iout) < 1u
  echo Error: the fast ramp ends in the zero-current state
end

* slow ramp
alterparam ramp = 10m
reset
tran 50u 15m
let last = length(time) - 1
let iout = vector(8)
let k = 0
foreach sense vsense1 vsense2 vsense3 vsense4 vsense5 vsense6 vsense7 vsense8
  let iout[k] = -i($sense)[last]
  let k = k + 1
end
if vecmin(iout) < 1u
  echo Error: the slow ramp ends in the zero-current state
end
let slow_iout_ua = vecmin(iout) * 1e6
print slow_iout_ua
.endc
.end
