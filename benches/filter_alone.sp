* Rolvane sink gate filter alone: corner frequency and DC drop

.param vdd=1.8
Vdd vdd 0 {vdd}

* master gate at its running level
Vmaster vbn_master 0 dc 0.6 ac 1
Xdut vbn_master vbn 0 rolvane_filter

* The sink gates are about 50 pF. The kit's models give them no gate
* leakage, so 10 nA stands in for it, well above what thin oxide leaks at
* 0.6 V over their area.
Cgates vbn 0 50p
Ileak vbn 0 10n

* the design at this corner, from kit devices in the same run
Xref_resistor vbn_master ref 0 sky130_fd_pr__res_high_po w=1.41 l=16
Xref_cap1 ref 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Xref_cap2 ref 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Xref_cap3 ref 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Xref_cap4 ref 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Xref_cap5 ref 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Xref_cap6 ref 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Cref_gates ref 0 50p

.control
op
let drop_uv = (v(vbn_master) - v(vbn)) * 1e6
print drop_uv

ac dec 200 10k 100meg
meas ac corner_hz when vm(vbn)=0.7071068 fall=1
meas ac design_hz when vm(ref)=0.7071068 fall=1
let corner_khz = corner_hz / 1000
let corner_dev_pct = 100 * abs(corner_hz / design_hz - 1)
print corner_khz corner_dev_pct
.endc
.end
