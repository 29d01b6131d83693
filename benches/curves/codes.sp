* Rolvane outputs at codes 0, 16 and 31 over supply and temperature

.include ../harness.spice
.param vdd=1.8

Vdd vdd 0 dc {vdd}

.control
set wr_singlescale
set wr_vecnames

foreach trim_code 0 16 31
  alterparam code = $trim_code
  reset
  dc vdd 1.62 1.98 0.045
  let mean_iout = -(i(vsense1)+i(vsense2)+i(vsense3)+i(vsense4)+i(vsense5)+i(vsense6)+i(vsense7)+i(vsense8))/8
  if vecmin(mean_iout) < 1u
    echo Error: a supply point at code $trim_code is the zero-current state
  end
  wrdata supply_code$trim_code mean_iout
  let supply_pct_code$trim_code = 100 * (vecmax(mean_iout) - vecmin(mean_iout)) / mean_iout[4]
  print supply_pct_code$trim_code

  reset
  dc temp -20 85 7.5
  let mean_iout = -(i(vsense1)+i(vsense2)+i(vsense3)+i(vsense4)+i(vsense5)+i(vsense6)+i(vsense7)+i(vsense8))/8
  if vecmin(mean_iout) < 1u
    echo Error: a temperature point at code $trim_code is the zero-current state
  end
  wrdata temperature_code$trim_code mean_iout
end
.endc
.end
