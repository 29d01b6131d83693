* Rolvane start-up

* hold node pull-down, ten 0.45/20 in series on one strip
* The models stop at L = 20 um, so a long weak device is a string of short
* ones. Ten of these strings in series carry 55 nA at ff, -20 C and 1.98 V
* and still sink at least 16 times the sense device's off-leakage at 85 C.
* W is 0.45 because the kit's nfet_01v8 at W = 0.42 and L from 19.5 um up
* has no operating point at ss.
.subckt rolvane_startup_pulldown TOP BOTTOM VDD VSS
Xunit1 TOP VDD unit1 VSS sky130_fd_pr__nfet_01v8 w=0.45 l=20 ad=0.162 as=0.0945 pd=1.62 ps=0.87
Xunit2 unit1 VDD unit2 VSS sky130_fd_pr__nfet_01v8 w=0.45 l=20 ad=0.0945 as=0.0945 pd=0.87 ps=0.87
Xunit3 unit2 VDD unit3 VSS sky130_fd_pr__nfet_01v8 w=0.45 l=20 ad=0.0945 as=0.0945 pd=0.87 ps=0.87
Xunit4 unit3 VDD unit4 VSS sky130_fd_pr__nfet_01v8 w=0.45 l=20 ad=0.0945 as=0.0945 pd=0.87 ps=0.87
Xunit5 unit4 VDD unit5 VSS sky130_fd_pr__nfet_01v8 w=0.45 l=20 ad=0.0945 as=0.0945 pd=0.87 ps=0.87
Xunit6 unit5 VDD unit6 VSS sky130_fd_pr__nfet_01v8 w=0.45 l=20 ad=0.0945 as=0.0945 pd=0.87 ps=0.87
Xunit7 unit6 VDD unit7 VSS sky130_fd_pr__nfet_01v8 w=0.45 l=20 ad=0.0945 as=0.0945 pd=0.87 ps=0.87
Xunit8 unit7 VDD unit8 VSS sky130_fd_pr__nfet_01v8 w=0.45 l=20 ad=0.0945 as=0.0945 pd=0.87 ps=0.87
Xunit9 unit8 VDD unit9 VSS sky130_fd_pr__nfet_01v8 w=0.45 l=20 ad=0.0945 as=0.0945 pd=0.87 ps=0.87
Xunit10 unit9 VDD BOTTOM VSS sky130_fd_pr__nfet_01v8 w=0.45 l=20 ad=0.0945 as=0.162 pd=0.87 ps=1.62
.ends rolvane_startup_pulldown

.subckt rolvane_startup VDD VSS VBN_REF VBNC VBP

* hold node, low while the reference is off
* The capacitor holds it low on a fast ramp and the pull-down string at DC
* and on a slow one. The string is conducting, not leaking, so the hold node
* is low by design at every corner and not by a race of leakages.
Xhold_cap hold VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xpulldown1 hold pulldown1 VDD VSS rolvane_startup_pulldown
Xpulldown2 pulldown1 pulldown2 VDD VSS rolvane_startup_pulldown
Xpulldown3 pulldown2 pulldown3 VDD VSS rolvane_startup_pulldown
Xpulldown4 pulldown3 pulldown4 VDD VSS rolvane_startup_pulldown
Xpulldown5 pulldown4 pulldown5 VDD VSS rolvane_startup_pulldown
Xpulldown6 pulldown5 pulldown6 VDD VSS rolvane_startup_pulldown
Xpulldown7 pulldown6 pulldown7 VDD VSS rolvane_startup_pulldown
Xpulldown8 pulldown7 pulldown8 VDD VSS rolvane_startup_pulldown
Xpulldown9 pulldown8 pulldown9 VDD VSS rolvane_startup_pulldown
Xpulldown10 pulldown9 VSS VDD VSS rolvane_startup_pulldown

* sense, on only with current in the PMOS mirror
* VBP falls only once MN2 and its cascode conduct, so the injection stops on
* the whole core running and never on the injection itself.
Xsense hold VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1512 as=0.1512 pd=1.56 ps=1.56

* cascode check
* After a slow power cycle VBN_REF can keep some charge while VBPC stays near
* VDD. The PMOS cascodes are then off and VBP floats low with no current, which
* fools the sense. We clear the hold node while VBP is low and the check sinks
* are not both on. A dead core shows either as VBNC low or as VBP near ground,
* where nbias_source, which has no cascode, lifts VBNC to VDD. The VBP sink
* switches at 0.36 to 0.49 V, well under VBP's lowest running level of 0.69 V
* (ss, -20 C, 1.62 V) and well over its 0.05 V in that dead state.
Xcheck_source_upper check_upper VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.0882 as=0.1512 pd=0.84 ps=1.56
Xcheck_source_centre check_lower VBP check_upper VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.0882 as=0.0882 pd=0.84 ps=0.84
Xcheck_source_lower vbnc_low VBP check_lower VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1512 as=0.0882 pd=1.56 ps=0.84
Xcheck_sink vbnc_low VBNC check_sink_lower VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
Xcheck_sink_vbp check_sink_lower VBP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.72 as=0.72 pd=4.72 ps=4.72
Xhold_clear hold vbnc_low VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72

* injection into MN1's gate and the NMOS cascode gate
Xinject_gate VBN_REF hold VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.36 as=0.36 pd=2.72 ps=2.72
Xinject_cascode VBNC hold VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.36 as=0.36 pd=2.72 ps=2.72

.ends rolvane_startup
