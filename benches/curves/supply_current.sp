* Rolvane supply current against temperature, trimmed

.include ../harness.spice
.include ../trim_search.spice
.param vdd=1.8

Vdd vdd 0 dc {vdd}

.control
set wr_singlescale
set wr_vecnames

dc temp -20 85 7.5
let output_sum = -(i(vsense1)+i(vsense2)+i(vsense3)+i(vsense4)+i(vsense5)+i(vsense6)+i(vsense7)+i(vsense8))
if vecmin(output_sum) < 8u
  echo Error: a temperature point is the zero-current state
end
let total_ua = -i(vdd) * 1e6
let idd_ua = total_ua - output_sum * 1e6
wrdata supply_current idd_ua total_ua
let idd_hot_ua = idd_ua[length(idd_ua) - 1]
let idd_cold_ua = idd_ua[0]
print idd_cold_ua idd_hot_ua
.endc
.end
