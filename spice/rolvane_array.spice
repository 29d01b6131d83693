* Rolvane output sink array

.subckt rolvane_array IM VBN_MASTER VBN VCASC OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VSS

* master sink, two units
* Every string is three 22.5/15 in series, because the models stop at
* L = 20 um. Two strings make a 45/45 unit of 2025 um2, sized for the flicker
* noise in the 0.5 to 500 Hz band.
Xmaster_sink_a_upper master_drain VBN_MASTER master_upper_a VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xmaster_sink_a_centre master_upper_a VBN_MASTER master_lower_a VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xmaster_sink_a_lower master_lower_a VBN_MASTER VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xmaster_sink_b_upper master_drain VBN_MASTER master_upper_b VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xmaster_sink_b_centre master_upper_b VBN_MASTER master_lower_b VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xmaster_sink_b_lower master_lower_b VBN_MASTER VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xmaster_sink_c_upper master_drain VBN_MASTER master_upper_c VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xmaster_sink_c_centre master_upper_c VBN_MASTER master_lower_c VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xmaster_sink_c_lower master_lower_c VBN_MASTER VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xmaster_sink_d_upper master_drain VBN_MASTER master_upper_d VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xmaster_sink_d_centre master_upper_d VBN_MASTER master_lower_d VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xmaster_sink_d_lower master_lower_d VBN_MASTER VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72

* master cascode, two units
* W/L 10 for a low saturation voltage, L = 4 for output resistance
Xmaster_cascode_a IM VCASC master_drain VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xmaster_cascode_b IM VCASC master_drain VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xmaster_cascode_c IM VCASC master_drain VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xmaster_cascode_d IM VCASC master_drain VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72

* output 1
Xsink1a_upper drain1 VBN upper1a VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xsink1a_centre upper1a VBN lower1a VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xsink1a_lower lower1a VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xsink1b_upper drain1 VBN upper1b VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xsink1b_centre upper1b VBN lower1b VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xsink1b_lower lower1b VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xcascode1a OUT1 VCASC drain1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcascode1b OUT1 VCASC drain1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72

* output 2
Xsink2a_upper drain2 VBN upper2a VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xsink2a_centre upper2a VBN lower2a VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xsink2a_lower lower2a VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xsink2b_upper drain2 VBN upper2b VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xsink2b_centre upper2b VBN lower2b VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xsink2b_lower lower2b VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xcascode2a OUT2 VCASC drain2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcascode2b OUT2 VCASC drain2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72

* output 3
Xsink3a_upper drain3 VBN upper3a VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xsink3a_centre upper3a VBN lower3a VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xsink3a_lower lower3a VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xsink3b_upper drain3 VBN upper3b VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xsink3b_centre upper3b VBN lower3b VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xsink3b_lower lower3b VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xcascode3a OUT3 VCASC drain3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcascode3b OUT3 VCASC drain3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72

* output 4
Xsink4a_upper drain4 VBN upper4a VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xsink4a_centre upper4a VBN lower4a VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xsink4a_lower lower4a VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xsink4b_upper drain4 VBN upper4b VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xsink4b_centre upper4b VBN lower4b VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xsink4b_lower lower4b VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xcascode4a OUT4 VCASC drain4 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcascode4b OUT4 VCASC drain4 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72

* output 5
Xsink5a_upper drain5 VBN upper5a VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xsink5a_centre upper5a VBN lower5a VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xsink5a_lower lower5a VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xsink5b_upper drain5 VBN upper5b VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xsink5b_centre upper5b VBN lower5b VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xsink5b_lower lower5b VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xcascode5a OUT5 VCASC drain5 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcascode5b OUT5 VCASC drain5 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72

* output 6
Xsink6a_upper drain6 VBN upper6a VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xsink6a_centre upper6a VBN lower6a VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xsink6a_lower lower6a VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xsink6b_upper drain6 VBN upper6b VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xsink6b_centre upper6b VBN lower6b VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xsink6b_lower lower6b VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xcascode6a OUT6 VCASC drain6 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcascode6b OUT6 VCASC drain6 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72

* output 7
Xsink7a_upper drain7 VBN upper7a VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xsink7a_centre upper7a VBN lower7a VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xsink7a_lower lower7a VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xsink7b_upper drain7 VBN upper7b VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xsink7b_centre upper7b VBN lower7b VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xsink7b_lower lower7b VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xcascode7a OUT7 VCASC drain7 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcascode7b OUT7 VCASC drain7 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72

* output 8
Xsink8a_upper drain8 VBN upper8a VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xsink8a_centre upper8a VBN lower8a VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xsink8a_lower lower8a VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xsink8b_upper drain8 VBN upper8b VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xsink8b_centre upper8b VBN lower8b VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xsink8b_lower lower8b VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xcascode8a OUT8 VCASC drain8 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcascode8b OUT8 VCASC drain8 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72

* dummies at the row ends
* The 20 sink strings are placed in four rows of five and the 20 cascode
* halves in one row. Every row gets a dummy of its own size at each end, a
* sink dummy being a whole string.
Xdummy_sink_row1_left_upper VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xdummy_sink_row1_left_centre VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xdummy_sink_row1_left_lower VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xdummy_sink_row1_right_upper VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xdummy_sink_row1_right_centre VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xdummy_sink_row1_right_lower VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xdummy_sink_row2_left_upper VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xdummy_sink_row2_left_centre VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xdummy_sink_row2_left_lower VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xdummy_sink_row2_right_upper VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xdummy_sink_row2_right_centre VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xdummy_sink_row2_right_lower VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xdummy_sink_row3_left_upper VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xdummy_sink_row3_left_centre VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xdummy_sink_row3_left_lower VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xdummy_sink_row3_right_upper VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xdummy_sink_row3_right_centre VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xdummy_sink_row3_right_lower VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xdummy_sink_row4_left_upper VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xdummy_sink_row4_left_centre VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xdummy_sink_row4_left_lower VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xdummy_sink_row4_right_upper VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xdummy_sink_row4_right_centre VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xdummy_sink_row4_right_lower VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
* dummy strips under and over the field
* Seven whole strings in each strip, left to right, the corners included.
Xdummy_sink_below1_upper VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xdummy_sink_below1_centre VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xdummy_sink_below1_lower VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xdummy_sink_below2_upper VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xdummy_sink_below2_centre VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xdummy_sink_below2_lower VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xdummy_sink_below3_upper VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xdummy_sink_below3_centre VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xdummy_sink_below3_lower VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xdummy_sink_below4_upper VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xdummy_sink_below4_centre VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xdummy_sink_below4_lower VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xdummy_sink_below5_upper VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xdummy_sink_below5_centre VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xdummy_sink_below5_lower VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xdummy_sink_below6_upper VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xdummy_sink_below6_centre VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xdummy_sink_below6_lower VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xdummy_sink_below7_upper VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xdummy_sink_below7_centre VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xdummy_sink_below7_lower VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xdummy_sink_above1_upper VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xdummy_sink_above1_centre VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xdummy_sink_above1_lower VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xdummy_sink_above2_upper VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xdummy_sink_above2_centre VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xdummy_sink_above2_lower VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xdummy_sink_above3_upper VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xdummy_sink_above3_centre VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xdummy_sink_above3_lower VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xdummy_sink_above4_upper VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xdummy_sink_above4_centre VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xdummy_sink_above4_lower VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xdummy_sink_above5_upper VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xdummy_sink_above5_centre VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xdummy_sink_above5_lower VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xdummy_sink_above6_upper VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xdummy_sink_above6_centre VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xdummy_sink_above6_lower VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xdummy_sink_above7_upper VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xdummy_sink_above7_centre VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xdummy_sink_above7_lower VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xdummy_cascode_left VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xdummy_cascode_right VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72

.ends rolvane_array
