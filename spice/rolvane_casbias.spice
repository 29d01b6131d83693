* Rolvane wide-swing cascode bias

.subckt rolvane_casbias IB VCASC VSS

* level-matching diode
* A copy of one output cascode at the same 5 uA, so its source sits at the
* sinks' drain voltage. IB and VCASC are joined one level up.
Xmatch_a IB VCASC level VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xmatch_b IB VCASC level VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72

* level device
* One sink string at W = 15, a third over the quarter unit (11.25). It puts
* the sinks' drain 62 to 84 mV over the sink string's saturation edge from
* 4 to 6.5 uA at every corner. At W = 20 the margin was only 31 to 40 mV, and
* narrower than 15 leaves the output cascode no room at 0.4 V when hot.
Xlevel_upper level VCASC level_upper VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=15 ad=5.4 as=3.15 pd=30.72 ps=15.42
Xlevel_centre level_upper VCASC level_lower VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=15 ad=3.15 as=3.15 pd=15.42 ps=15.42
Xlevel_lower level_lower VCASC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=15 ad=3.15 as=5.4 pd=15.42 ps=30.72

.ends rolvane_casbias
