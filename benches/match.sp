* Rolvane output matching in both ranges, one mismatch sample a run, trim code 16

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

* sourcing outputs, each against the four-output mean
let isrc = vector(4)
let isrc[0] = i(vsource1)
let isrc[1] = i(vsource2)
let isrc[2] = i(vsource3)
let isrc[3] = i(vsource4)
let deviation = 100 * (isrc / mean(isrc) - 1)
let src_dev1_pct = deviation[0]
let src_dev2_pct = deviation[1]
let src_dev3_pct = deviation[2]
let src_dev4_pct = deviation[3]
print src_dev1_pct src_dev2_pct src_dev3_pct src_dev4_pct

* A reset keeps the sample's mismatch draw.
alterparam range = 1
reset
op
let isrc = vector(4)
let isrc[0] = i(vsource1)
let isrc[1] = i(vsource2)
let isrc[2] = i(vsource3)
let isrc[3] = i(vsource4)
if vecmin(isrc) < 0.1u
  echo Error: the 1 uA range's operating point is the zero-current state
end
let deviation = 100 * (isrc / mean(isrc) - 1)
let src1ua_dev1_pct = deviation[0]
let src1ua_dev2_pct = deviation[1]
let src1ua_dev3_pct = deviation[2]
let src1ua_dev4_pct = deviation[3]
print src1ua_dev1_pct src1ua_dev2_pct src1ua_dev3_pct src1ua_dev4_pct
.endc
.end
