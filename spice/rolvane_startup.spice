* Rolvane start-up

.subckt rolvane_startup VDD VSS VBN_REF VBNC VBP

* hold node, low while the reference is off
* The capacitor holds it low on a fast ramp and the leaky device at DC and on
* a slow one. Its leakage must beat the sense device's, hence the short L.
Xhold_cap hold VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Xhold_leak hold VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* sense, on only with current in the PMOS mirror
* VBP falls only once MN2 and its cascode conduct, so the injection stops on
* the whole core running and never on the injection itself.
Xsense hold VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cascode check
* After a slow power cycle VBN_REF can keep some charge while VBPC stays near
* VDD. The PMOS cascodes are then off and VBP floats low with no current, which
* fools the sense. We clear the hold node while VBP is low and VBNC is not, and
* watch VBNC because its diode always drains it.
Xcheck_source_upper check_upper VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcheck_source_centre check_lower VBP check_upper VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcheck_source_lower vbnc_low VBP check_lower VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xcheck_sink vbnc_low VBNC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xhold_clear hold vbnc_low VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* injection into MN1's gate and the NMOS cascode gate
Xinject_gate VBN_REF hold VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinject_cascode VBNC hold VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends rolvane_startup
