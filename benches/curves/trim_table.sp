* Rolvane eight-output mean at every trim code

.include ../harness.spice
.param vdd=1.8

Vdd vdd 0 dc {vdd}

.control
let mean_iout = vector(32) * 0
foreach trim_code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $trim_code
  reset
  op
  let mean_iout[$trim_code] = -(i(vsense1)+i(vsense2)+i(vsense3)+i(vsense4)+i(vsense5)+i(vsense6)+i(vsense7)+i(vsense8))/8
  if mean_iout[$trim_code] < 1u
    echo Error: the operating point at code $trim_code is the zero-current state
  end
end
print mean_iout > trim_table
let mean_code0_ua = mean_iout[0] * 1e6
let mean_code16_ua = mean_iout[16] * 1e6
let mean_code31_ua = mean_iout[31] * 1e6
print mean_code0_ua mean_code16_ua mean_code31_ua
.endc
.end
