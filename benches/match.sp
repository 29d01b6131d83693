* Rolvane output matching, one mismatch sample a run, trim code 16

.include harness.spice
.param vdd=1.8

Vdd vdd 0 dc {vdd}

.control
op
let iout = vector(8)
let iout[0] = -i(vsense1)
let iout[1] = -i(vsense2)
let iout[2] = -i(vsense3)
let iout[3] = -i(vsense4)
let iout[4] = -i(vsense5)
let iout[5] = -i(vsense6)
let iout[6] = -i(vsense7)
let iout[7] = -i(vsense8)
if vecmin(iout) < 1u
  echo Error: the operating point is the zero-current state
end
let deviation = 100 * (iout / mean(iout) - 1)
let dev1_pct = deviation[0]
let dev2_pct = deviation[1]
let dev3_pct = deviation[2]
let dev4_pct = deviation[3]
let dev5_pct = deviation[4]
let dev6_pct = deviation[5]
let dev7_pct = deviation[6]
let dev8_pct = deviation[7]
print dev1_pct dev2_pct dev3_pct dev4_pct dev5_pct dev6_pct dev7_pct dev8_pct
.endc
.end
