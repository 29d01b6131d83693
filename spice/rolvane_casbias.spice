* Rolvane wide-swing cascode bias

.subckt rolvane_casbias IB VCASC VSS

* level-matching diode
* A copy of one output cascode at the same 5 uA, so its source sits at the
* sinks' drain voltage. IB and VCASC are joined one level up.
Xmatch_a IB VCASC level VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xmatch_b IB VCASC level VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72

* level device
* One sink string at W = 20 instead of 11.25 (a quarter unit). The wider
* device lowers the sinks' drain by about 0.1 V, which the cascode needs at
* 0.4 V output in ff at 85 C.
Xlevel_upper level VCASC level_upper VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=4.2 pd=40.72 ps=20.42
Xlevel_centre level_upper VCASC level_lower VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=4.2 as=4.2 pd=20.42 ps=20.42
Xlevel_lower level_lower VCASC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=4.2 as=7.2 pd=20.42 ps=40.72

.ends rolvane_casbias
