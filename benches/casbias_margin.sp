* Rolvane cascode bias: sink and cascode saturation margins over the trimmed current

.include amp_pair.spice
.param vdd=1.8 vcm=1.0
Vdd vdd 0 {vdd}

* current per output, swept from 4 to 6.5 uA
* The trimmed current per output runs from 4.1 uA (ss, -20 C) to 6.0 uA
* (ss, 85 C). One control voltage sets the cell, the master copy and the
* output copy's mirror together, as the reference scales them.
* The feeds stop at VDD as the reference's PMOS outputs do. An ideal source
* would drive a cell with its level string open to megavolts and hide it.
Vset set 0 5
Bbias vdd vcasc i = 1u * v(set) * tanh(v(vdd, vcasc) / 50m)
Bmaster vdd vbn i = 1u * v(set) * tanh(v(vdd, vbn) / 50m)

* the cell, IB and VCASC joined as at the top level
Xdut vcasc vcasc 0 rolvane_casbias

* master copy at the master's current per string, diode through its cascodes
Xmaster_a_upper master vbn master_a_upper 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xmaster_a_centre master_a_upper vbn master_a_lower 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xmaster_a_lower master_a_lower vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xmaster_b_upper master vbn master_b_upper 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xmaster_b_centre master_b_upper vbn master_b_lower 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xmaster_b_lower master_b_lower vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xmaster_cascode_a vbn vcasc master 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xmaster_cascode_b vbn vcasc master 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72

* output copy: two sink strings under two cascode halves
Xsink_a_upper drain vbn sink_a_upper 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xsink_a_centre sink_a_upper vbn sink_a_lower 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xsink_a_lower sink_a_lower vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xsink_b_upper drain vbn sink_b_upper 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xsink_b_centre sink_b_upper vbn sink_b_lower 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xsink_b_lower sink_b_lower vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xcascode_a out vcasc drain 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcascode_b out vcasc drain 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72

* amplifier pair on the output copy
Vsense out tail 0
Xload tail vcm vdd amp_pair
Vcm vcm 0 {vcm}

.control
save v(set) v(vcasc) v(drain) v(sink_a_upper) v(out) i(vsense)
save @m.xsink_a_upper.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xcascode_a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
op
if v(vcasc) < 0.3
  echo Error: the cascode bias is off
end
if -i(vsense) < 4u
  echo Error: the output copy does not follow the master
end

dc vset 4 6.5 0.05

* A string leaves saturation when its upper device does.
let sink_edge = v(sink_a_upper) + @m.xsink_a_upper.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sink_margin = (v(drain) - sink_edge) * 1000
let cascode_margin = (v(out) - v(drain) - @m.xcascode_a.msky130_fd_pr__nfet_01v8_lvt[vdsat]) * 1000
let margin_mv = vecmin(sink_margin)
let cascode_margin_mv = vecmin(cascode_margin)

* current at each least margin
let margin_at_ua = vecmax((sink_margin <= margin_mv) * v(set))
let cascode_at_ua = vecmax((cascode_margin <= cascode_margin_mv) * v(set))
let iout_low_ua = -i(vsense)[0] * 1e6
let iout_high_ua = -i(vsense)[length(v(set)) - 1] * 1e6
let out_high_v = v(out)[length(v(set)) - 1]
print iout_low_ua iout_high_ua out_high_v
print margin_mv margin_at_ua cascode_margin_mv cascode_at_ua
.endc
.end
