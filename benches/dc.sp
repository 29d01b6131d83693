* Rolvane supply current, output currents and the 1 uA range at trim code 16

.include harness.spice
.param vdd=1.8

Vdd vdd 0 {vdd}

.save i(vdd) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7) i(vsense8)
.save i(vsource1) i(vsource2) i(vsource3) i(vsource4)

.control
op
if -i(vsense1) < 1u
  echo Error: the operating point is the zero-current state
end

* currents from a transient, not the operating point
tran 1u 100u
meas tran supply avg i(vdd) from=50u to=100u
let iout = vector(8)
let k = 0
foreach sense vsense1 vsense2 vsense3 vsense4 vsense5 vsense6 vsense7 vsense8
  meas tran sink avg i($sense) from=50u to=100u
  let iout[k] = -sink
  let k = k + 1
end
let isrc = vector(4)
let k = 0
foreach sense vsource1 vsource2 vsource3 vsource4
  meas tran source avg i($sense) from=50u to=100u
  let isrc[k] = source
  let k = k + 1
end

* The sinks draw through their loads from VDD and the sources' loads
* return to ground, so both are in the supply current.
let idd_ua = (-supply - 8 * mean(iout) - 4 * mean(isrc)) * 1e6
let iout_min_ua = vecmin(iout) * 1e6
let iout_max_ua = vecmax(iout) * 1e6
print idd_ua iout_min_ua iout_max_ua
let iout1_ua = iout[0] * 1e6
let iout2_ua = iout[1] * 1e6
let iout3_ua = iout[2] * 1e6
let iout4_ua = iout[3] * 1e6
let iout5_ua = iout[4] * 1e6
let iout6_ua = iout[5] * 1e6
let iout7_ua = iout[6] * 1e6
let iout8_ua = iout[7] * 1e6
print iout1_ua iout2_ua iout3_ua iout4_ua iout5_ua iout6_ua iout7_ua iout8_ua
let src_min_ua = vecmin(isrc) * 1e6
let src_max_ua = vecmax(isrc) * 1e6
let src1_ua = isrc[0] * 1e6
let src2_ua = isrc[1] * 1e6
let src3_ua = isrc[2] * 1e6
let src4_ua = isrc[3] * 1e6
print src_min_ua src_max_ua src1_ua src2_ua src3_ua src4_ua
if src_min_ua < 1
  echo Error: a sourcing output gives under 1 uA in the 5 uA range
end

* A new plot drops the vectors of the last, so the 5 uA currents are kept
* as variables.
set src1 = $&src1_ua
set src2 = $&src2_ua
set src3 = $&src3_ua
set src4 = $&src4_ua

* 1 uA range
alterparam range = 1
reset
op
if i(vsource1) < 0.1u
  echo Error: the 1 uA range's operating point is the zero-current state
end
tran 1u 100u
let ratio = vector(4)
let isrc1u = vector(4)
let k = 0
foreach sense vsource1 vsource2 vsource3 vsource4
  meas tran source avg i($sense) from=50u to=100u
  let isrc1u[k] = source
  let k = k + 1
end
let ratio[0] = 5e6 * isrc1u[0] / $src1 - 1
let ratio[1] = 5e6 * isrc1u[1] / $src2 - 1
let ratio[2] = 5e6 * isrc1u[2] / $src3 - 1
let ratio[3] = 5e6 * isrc1u[3] / $src4 - 1
let range_err_pct = vecmax(abs(ratio)) * 100
let src1ua_min_ua = vecmin(isrc1u) * 1e6
let src1ua_max_ua = vecmax(isrc1u) * 1e6
print range_err_pct src1ua_min_ua src1ua_max_ua
.endc
.end
