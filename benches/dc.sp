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
print iout
.endc
.end
