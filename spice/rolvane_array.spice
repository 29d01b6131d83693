* Rolvane output sink array

.subckt rolvane_array IM VBN_MASTER VBN VCASC OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VSS

* master sink, two units
* Every string is two 16/16 in series, because the models stop at L = 20 um.
* Two strings make a 32/32 unit, 1024 um2 for 1/f noise and matching.
Xmaster_sink_a_upper master_drain VBN_MASTER master_middle_a VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmaster_sink_a_lower master_middle_a VBN_MASTER VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmaster_sink_b_upper master_drain VBN_MASTER master_middle_b VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmaster_sink_b_lower master_middle_b VBN_MASTER VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmaster_sink_c_upper master_drain VBN_MASTER master_middle_c VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmaster_sink_c_lower master_middle_c VBN_MASTER VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmaster_sink_d_upper master_drain VBN_MASTER master_middle_d VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xmaster_sink_d_lower master_middle_d VBN_MASTER VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58

* master cascode, two units
* W/L 10 for a low saturation voltage, L = 4 for output resistance
Xmaster_cascode_a IM VCASC master_drain VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xmaster_cascode_b IM VCASC master_drain VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xmaster_cascode_c IM VCASC master_drain VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xmaster_cascode_d IM VCASC master_drain VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output 1
Xsink1a_upper drain1 VBN middle1a VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsink1a_lower middle1a VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsink1b_upper drain1 VBN middle1b VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsink1b_lower middle1b VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xcascode1a OUT1 VCASC drain1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcascode1b OUT1 VCASC drain1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output 2
Xsink2a_upper drain2 VBN middle2a VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsink2a_lower middle2a VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsink2b_upper drain2 VBN middle2b VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsink2b_lower middle2b VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xcascode2a OUT2 VCASC drain2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcascode2b OUT2 VCASC drain2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output 3
Xsink3a_upper drain3 VBN middle3a VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsink3a_lower middle3a VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsink3b_upper drain3 VBN middle3b VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsink3b_lower middle3b VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xcascode3a OUT3 VCASC drain3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcascode3b OUT3 VCASC drain3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output 4
Xsink4a_upper drain4 VBN middle4a VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsink4a_lower middle4a VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsink4b_upper drain4 VBN middle4b VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsink4b_lower middle4b VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xcascode4a OUT4 VCASC drain4 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcascode4b OUT4 VCASC drain4 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output 5
Xsink5a_upper drain5 VBN middle5a VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsink5a_lower middle5a VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsink5b_upper drain5 VBN middle5b VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsink5b_lower middle5b VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xcascode5a OUT5 VCASC drain5 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcascode5b OUT5 VCASC drain5 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output 6
Xsink6a_upper drain6 VBN middle6a VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsink6a_lower middle6a VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsink6b_upper drain6 VBN middle6b VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsink6b_lower middle6b VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xcascode6a OUT6 VCASC drain6 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcascode6b OUT6 VCASC drain6 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output 7
Xsink7a_upper drain7 VBN middle7a VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsink7a_lower middle7a VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsink7b_upper drain7 VBN middle7b VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsink7b_lower middle7b VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xcascode7a OUT7 VCASC drain7 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcascode7b OUT7 VCASC drain7 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output 8
Xsink8a_upper drain8 VBN middle8a VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsink8a_lower middle8a VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsink8b_upper drain8 VBN middle8b VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xsink8b_lower middle8b VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xcascode8a OUT8 VCASC drain8 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcascode8b OUT8 VCASC drain8 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* dummies at the row ends
* The 40 sink devices are placed in four rows of ten and the 20 cascode halves
* in one row. Every row gets one dummy of its own size at each end.
Xdummy_sink_row1_left VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xdummy_sink_row1_right VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xdummy_sink_row2_left VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xdummy_sink_row2_right VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xdummy_sink_row3_left VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xdummy_sink_row3_right VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xdummy_sink_row4_left VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xdummy_sink_row4_right VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xdummy_cascode_left VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xdummy_cascode_right VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends rolvane_array
