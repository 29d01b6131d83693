* Rolvane sourcing outputs in the 1 uA range on a fast supply ramp, at the
* production trim code

.include harness.spice
.param vdd=1.8

Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

.include trim_search.spice

.option method=gear

* The trim search reads the sinks.
.save i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7) i(vsense8)
.save i(vsource1) i(vsource2) i(vsource3) i(vsource4)

.control
set wr_singlescale
set wr_vecnames

alterparam range = 1
reset
op
if i(vsource1) < 0.1u
  echo Error: the operating point without any nodeset is the zero-current state
end

tran 20u 10m
let isrc1 = i(vsource1)
let isrc2 = i(vsource2)
let isrc3 = i(vsource3)
let isrc4 = i(vsource4)
wrdata range_ramp.txt isrc1 isrc2 isrc3 isrc4
let last = length(time) - 1
if isrc1[last] < 0.1u
  echo Error: the fast ramp ends in the zero-current state
end
.endc
.end
