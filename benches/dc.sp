* Rolvane supply current and output currents at trim code 16

.include harness.spice
.param vdd=1.8

Vdd vdd 0 {vdd}

.save i(vdd) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7) i(vsense8)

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
let idd_ua = (-supply - 8 * mean(iout)) * 1e6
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
.endc
.end
