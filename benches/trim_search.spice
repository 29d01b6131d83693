* Production trim search: the code whose eight-output mean is closest to
* 5 uA at 27 C and 1.8 V, left set for the rest of the deck

* The successive approximation relies on the mean rising monotonically with
* the code. It settles on the highest code at or under 5 uA, and then the code
* above it is weighed against it. The final reset also restores the corner's
* supply and temperature.

.control
let trim_means = vector(32) * 0
let trim_found = 0

* five bits, MSB first
foreach trim_weight 16 8 4 2 1
  let trim_trial = trim_found + $trim_weight
  alterparam code = $&trim_trial
  reset
  option temp=27
  alter vdd dc = 1.8
  op
  let trim_means[trim_trial] = -(i(vsense1)+i(vsense2)+i(vsense3)+i(vsense4)+i(vsense5)+i(vsense6)+i(vsense7)+i(vsense8))/8
  if trim_means[trim_trial] < 1u
    echo Error: a trim search operating point is the zero-current state
  end
  if trim_means[trim_trial] <= 5u
    let trim_found = trim_trial
  end
end

* neighbours not met during the search
foreach trim_offset 0 1
  let trim_trial = trim_found + $trim_offset
  if trim_trial < 32
    if trim_means[trim_trial] = 0
      alterparam code = $&trim_trial
      reset
      option temp=27
      alter vdd dc = 1.8
      op
      let trim_means[trim_trial] = -(i(vsense1)+i(vsense2)+i(vsense3)+i(vsense4)+i(vsense5)+i(vsense6)+i(vsense7)+i(vsense8))/8
      if trim_means[trim_trial] < 1u
        echo Error: a trim search operating point is the zero-current state
      end
    end
  end
end

* closer of the two
let trim_code = trim_found
let trim_above = trim_found + 1
if trim_above < 32
  if abs(trim_means[trim_above] - 5u) < abs(trim_means[trim_found] - 5u)
    let trim_code = trim_above
  end
end

alterparam code = $&trim_code
reset
echo trim_code = $&trim_code
.endc
