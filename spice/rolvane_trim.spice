* Rolvane reference resistor with 5-bit trim

.subckt rolvane_trim RS VSS T0 T1 T2 T3 T4

* row ends
Xdummy_left VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xdummy_right VSS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=4.22

* fixed part, twelve units and a parallel pair
* Every piece of the resistor is the same 1.25 kOhm unit, so the heads stay
* in proportion. The designed 0.77 R_nom is 12.43 units against the
* segments' 7.75, and 12.5 units is the nearest that whole units give. It
* puts every R(code) 0.3 to 0.5% over the designed table.
Xfixed_1 RS fixed_1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xfixed_2 fixed_1 fixed_2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xfixed_3 fixed_2 fixed_3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xfixed_4 fixed_3 fixed_4 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xfixed_5 fixed_4 fixed_5 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xfixed_6 fixed_5 fixed_6 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xfixed_7 fixed_6 fixed_7 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xfixed_8 fixed_7 fixed_8 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xfixed_9 fixed_8 fixed_9 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xfixed_10 fixed_9 fixed_10 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xfixed_11 fixed_10 fixed_11 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xfixed_12 fixed_11 fixed_12 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xfixed_13a fixed_12 tap4 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xfixed_13b fixed_12 tap4 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22

* binary segments
* One LSB is four units in parallel, 1.55% of R_nom.
Xbit4_1 tap4 bit4_1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xbit4_2 bit4_1 bit4_2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xbit4_3 bit4_2 bit4_3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xbit4_4 bit4_3 tap3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xbit3_1 tap3 bit3_1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xbit3_2 bit3_1 tap2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xbit2 tap2 tap1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xbit1_a tap1 tap0 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xbit1_b tap1 tap0 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xbit0_a tap0 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xbit0_b tap0 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xbit0_c tap0 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xbit0_d tap0 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=4.22

* shorting switches, a high pin shorts its segment
* W/L 890 keeps each switch near 2% of an LSB at ss, -20 C and 1.62 V, so
* the on-resistance moves the current by little over the supply range. Each
* switch is one strip of sixteen 10 um fingers whose two ends are on the
* lower tap.
Xswitch4_1 tap4 T4 tap3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=3.6 pd=10.42 ps=20.72
Xswitch4_2 tap4 T4 tap3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch4_3 tap4 T4 tap3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch4_4 tap4 T4 tap3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch4_5 tap4 T4 tap3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch4_6 tap4 T4 tap3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch4_7 tap4 T4 tap3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch4_8 tap4 T4 tap3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch4_9 tap4 T4 tap3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch4_10 tap4 T4 tap3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch4_11 tap4 T4 tap3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch4_12 tap4 T4 tap3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch4_13 tap4 T4 tap3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch4_14 tap4 T4 tap3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch4_15 tap4 T4 tap3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch4_16 tap4 T4 tap3 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=3.6 pd=10.42 ps=20.72

Xswitch3_1 tap3 T3 tap2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=3.6 pd=10.42 ps=20.72
Xswitch3_2 tap3 T3 tap2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch3_3 tap3 T3 tap2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch3_4 tap3 T3 tap2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch3_5 tap3 T3 tap2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch3_6 tap3 T3 tap2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch3_7 tap3 T3 tap2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch3_8 tap3 T3 tap2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch3_9 tap3 T3 tap2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch3_10 tap3 T3 tap2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch3_11 tap3 T3 tap2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch3_12 tap3 T3 tap2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch3_13 tap3 T3 tap2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch3_14 tap3 T3 tap2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch3_15 tap3 T3 tap2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch3_16 tap3 T3 tap2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=3.6 pd=10.42 ps=20.72

Xswitch2_1 tap2 T2 tap1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=3.6 pd=10.42 ps=20.72
Xswitch2_2 tap2 T2 tap1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch2_3 tap2 T2 tap1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch2_4 tap2 T2 tap1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch2_5 tap2 T2 tap1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch2_6 tap2 T2 tap1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch2_7 tap2 T2 tap1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch2_8 tap2 T2 tap1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch2_9 tap2 T2 tap1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch2_10 tap2 T2 tap1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch2_11 tap2 T2 tap1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch2_12 tap2 T2 tap1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch2_13 tap2 T2 tap1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch2_14 tap2 T2 tap1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch2_15 tap2 T2 tap1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch2_16 tap2 T2 tap1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=3.6 pd=10.42 ps=20.72

Xswitch1_1 tap1 T1 tap0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=3.6 pd=10.42 ps=20.72
Xswitch1_2 tap1 T1 tap0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch1_3 tap1 T1 tap0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch1_4 tap1 T1 tap0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch1_5 tap1 T1 tap0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch1_6 tap1 T1 tap0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch1_7 tap1 T1 tap0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch1_8 tap1 T1 tap0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch1_9 tap1 T1 tap0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch1_10 tap1 T1 tap0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch1_11 tap1 T1 tap0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch1_12 tap1 T1 tap0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch1_13 tap1 T1 tap0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch1_14 tap1 T1 tap0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch1_15 tap1 T1 tap0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch1_16 tap1 T1 tap0 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=3.6 pd=10.42 ps=20.72

Xswitch0_1 tap0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=3.6 pd=10.42 ps=20.72
Xswitch0_2 tap0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch0_3 tap0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch0_4 tap0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch0_5 tap0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch0_6 tap0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch0_7 tap0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch0_8 tap0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch0_9 tap0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch0_10 tap0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch0_11 tap0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch0_12 tap0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch0_13 tap0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch0_14 tap0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch0_15 tap0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=2.1 pd=10.42 ps=10.42
Xswitch0_16 tap0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.18 ad=2.1 as=3.6 pd=10.42 ps=20.72

.ends rolvane_trim
