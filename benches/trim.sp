* Rolvane eight-output mean after trim, at the corner's supply

.include harness.spice
.include trim_search.spice
.param vdd=1.8

Vdd vdd 0 dc {vdd}

.control
op
let mean = -(i(vsense1)+i(vsense2)+i(vsense3)+i(vsense4)+i(vsense5)+i(vsense6)+i(vsense7)+i(vsense8))/8
if mean < 1u
  echo Error: the operating point is the zero-current state
end
let mean_ua = mean * 1e6
let mean_err_pct = 100 * abs(mean - 5u) / 5u
print mean_ua mean_err_pct
.endc
.end
