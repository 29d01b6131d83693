* Rolvane eight-output mean at trim codes 0, 16 and 31, at the run's temperature

.include harness.spice
.param vdd=1.8

Vdd vdd 0 {vdd}

.control
let means = vector(3)
let k = 0
foreach trial 0 16 31
  alterparam code = $trial
  reset
  op
  let means[k] = -(i(vsense1)+i(vsense2)+i(vsense3)+i(vsense4)+i(vsense5)+i(vsense6)+i(vsense7)+i(vsense8))/8
  if means[k] < 1u
    echo Error: the operating point is the zero-current state
  end
  let k = k + 1
end

let mean_code0_ua = means[0] * 1e6
let mean_code16_ua = means[1] * 1e6
let mean_code31_ua = means[2] * 1e6
print mean_code0_ua mean_code16_ua mean_code31_ua
.endc
.end
