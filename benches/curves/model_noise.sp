* Rolvane output 1 current noise spectrum on the Verilog-A model, trimmed

* The model's subcircuit comes before the harness, which brings the
* transistor top level again, and ngspice keeps the first definition.
.model rolvane_model rolvane
.subckt rolvane OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 T0 T1 T2 T3 T4 VDD VSS SRC1 SRC2 SRC3 SRC4 RANGE
Nmodel OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 T0 T1 T2 T3 T4 VDD VSS SRC1 SRC2 SRC3 SRC4 RANGE rolvane_model
.ends rolvane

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
