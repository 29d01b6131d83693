* run at ff_hot, 1.98 V, 85 C
.temp 85
.param vdd=1.98
.include cells.spice
.include harness.spice
.param vdd=1.98
.end
