* Rolvane output 1 current noise spectrum, trimmed

.include ../harness.spice
.include ../trim_search.spice
.param vdd=1.8

Vdd vdd 0 dc {vdd} ac 1
Hnoise1 noise1 0 vsense1 1

.control
op
if -i(vsense1) < 1u
  echo Error: the operating point is the zero-current state
end

noise v(noise1) vdd dec 10 0.1 100k
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum onoise_spectrum
.endc
.end
