* Rolvane cascode bias: sink saturation margin that VCASC leaves

.param vdd=1.8
Vdd vdd 0 {vdd}

* the cell at 5 uA, IB and VCASC joined as at the top level
Ibias vdd vcasc 5u
Xdut vcasc vcasc 0 rolvane_casbias

* master copy at the master's current per string, diode through its cascodes
Imaster vdd vbn 5u
Xmaster_a_upper master vbn master_a_upper 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=6.525 as=6.525 pd=45.58 ps=45.58
Xmaster_a_centre master_a_upper vbn master_a_lower 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=6.525 as=6.525 pd=45.58 ps=45.58
Xmaster_a_lower master_a_lower vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=6.525 as=6.525 pd=45.58 ps=45.58
Xmaster_b_upper master vbn master_b_upper 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=6.525 as=6.525 pd=45.58 ps=45.58
Xmaster_b_centre master_b_upper vbn master_b_lower 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=6.525 as=6.525 pd=45.58 ps=45.58
Xmaster_b_lower master_b_lower vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=6.525 as=6.525 pd=45.58 ps=45.58
Xmaster_cascode_a vbn vcasc master 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xmaster_cascode_b vbn vcasc master 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output copy: two sink strings under two cascode halves, 5 uA at 0.85 V
Vout out 0 0.85
Xsink_a_upper drain vbn sink_a_upper 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=6.525 as=6.525 pd=45.58 ps=45.58
Xsink_a_centre sink_a_upper vbn sink_a_lower 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=6.525 as=6.525 pd=45.58 ps=45.58
Xsink_a_lower sink_a_lower vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=6.525 as=6.525 pd=45.58 ps=45.58
Xsink_b_upper drain vbn sink_b_upper 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=6.525 as=6.525 pd=45.58 ps=45.58
Xsink_b_centre sink_b_upper vbn sink_b_lower 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=6.525 as=6.525 pd=45.58 ps=45.58
Xsink_b_lower sink_b_lower vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=6.525 as=6.525 pd=45.58 ps=45.58
Xcascode_a out vcasc drain 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcascode_b out vcasc drain 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
op
if v(vcasc) < 0.3
  echo Error: the cascode bias is off
end

* a string leaves saturation when its upper device does
let vdsat = @m.xsink_a_upper.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let drain_v = v(drain)
let edge_v = v(sink_a_upper) + vdsat
let margin_mv = (drain_v - edge_v) * 1000
let vcasc_v = v(vcasc)
let iout_ua = -i(vout) * 1e6
print vcasc_v drain_v edge_v iout_ua margin_mv
.endc
.end
