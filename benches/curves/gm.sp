* Load pair transconductance over temperature, on Rolvane's trimmed output and on an ideal 5 uA tail

.include ../harness.spice
.include ../trim_search.spice
.param vdd=1.8

Vdd vdd 0 dc {vdd}

* reference pair on an ideal tail
Xideal_load tail_ideal vcm vdd amp_pair
Iideal tail_ideal 0 dc 5u

.save i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7) i(vsense8)
.save @m.xload1.xinput_a.msky130_fd_pr__nfet_01v8_lvt[gm]
.save @m.xideal_load.xinput_a.msky130_fd_pr__nfet_01v8_lvt[gm]

.control
dc temp -20 85 7.5
let iout1 = -i(vsense1)
if vecmin(iout1) < 1u
  echo Error: a temperature point is the zero-current state
end
let gm_rolvane = @m.xload1.xinput_a.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm_ideal = @m.xideal_load.xinput_a.msky130_fd_pr__nfet_01v8_lvt[gm]
set wr_singlescale
set wr_vecnames
wrdata load_gm iout1 gm_rolvane gm_ideal
.endc
.end
