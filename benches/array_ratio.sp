* Rolvane output array: each output's current against half the master's

.param vdd=1.8
Vdd vdd 0 {vdd}

* master fed from VDD through a resistor, about 10 uA at tt
* IM and VBN_MASTER are one net, as at the top level, and VBN follows it
* without the filter, because the bench is DC.
Rim vdd im_feed 117k
Vim im_feed im 0
Xdut im im im vcasc out1 out2 out3 out4 out5 out6 out7 out8 0 rolvane_array

* cascode bias
* The cascode bias cell is not part of this configuration, so its topology
* is rebuilt here from kit devices: two 20/4 in a diode over three 20/15
* whose gates are at VCASC, fed about 5 uA through a resistor from VDD.
Rbias vdd vcasc 208k
Xmatch_a vcasc vcasc level 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xmatch_b vcasc vcasc level 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xlevel_upper level vcasc level_upper 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=4.2 pd=40.72 ps=20.42
Xlevel_centre level_upper vcasc level_lower 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=4.2 as=4.2 pd=20.42 ps=20.42
Xlevel_lower level_lower vcasc 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=4.2 as=7.2 pd=20.42 ps=40.72

* outputs on one swept source, each through its own sense source
Vout out 0 0.85
Vsense1 out out1 0
Vsense2 out out2 0
Vsense3 out out3 0
Vsense4 out out4 0
Vsense5 out out5 0
Vsense6 out out6 0
Vsense7 out out7 0
Vsense8 out out8 0

.save i(vim) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7) i(vsense8) v(vcasc)

.control
op
if i(vim) < 1u
  echo Error: the master carries no current
end
let im_ua = i(vim) * 1e6
let vcasc_v = v(vcasc)
print im_ua vcasc_v

dc vout 0.4 1.3 0.01
let half = i(vim) / 2
let worst = 0
foreach sense vsense1 vsense2 vsense3 vsense4 vsense5 vsense6 vsense7 vsense8
  let deviation = vecmax(abs(i($sense) / half - 1)) * 100
  if deviation > worst
    let worst = deviation
  end
end
let ratio_dev_pct = worst
print ratio_dev_pct
.endc
.end
