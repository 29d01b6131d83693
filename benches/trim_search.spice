* Production trim search: the code whose eight-output mean is closest to
* 5 uA at 27 C and 1.8 V, left set for the rest of the deck

.control
op
let corner_temp = @rtie0[temp]
set corner_temp = $&corner_temp
set best_code = 0
set best_error = 1
foreach trial 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $trial
  reset
  option temp=27
  alter vdd dc = 1.8
  op
  let error = abs(-(i(vsense1)+i(vsense2)+i(vsense3)+i(vsense4)+i(vsense5)+i(vsense6)+i(vsense7)+i(vsense8))/8 - 5u)
  if error < $best_error
    set best_error = $&error
    set best_code = $trial
  end
end
alterparam code = $best_code
reset
option temp=$corner_temp
echo trim_code = $best_code
.endc
