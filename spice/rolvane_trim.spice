* Rolvane reference resistor with 5-bit trim

.subckt rolvane_trim RS VSS T0 T1 T2 T3 T4

* fixed part, 0.77 R_nom
Xfixed_a RS fixed_ab VSS sky130_fd_pr__res_high_po w=1.41 l=15.9
Xfixed_b fixed_ab fixed_bc VSS sky130_fd_pr__res_high_po w=1.41 l=15.9
Xfixed_c fixed_bc fixed_cd VSS sky130_fd_pr__res_high_po w=1.41 l=15.9
Xfixed_d fixed_cd tap4 VSS sky130_fd_pr__res_high_po w=1.41 l=15.9

* binary segments from 1.25 kOhm units
* One LSB is four units in parallel, 1.55% of R_nom. Equal units keep the
* head resistance in every segment in proportion.
Xbit4_a tap4 bit4_ab VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xbit4_b bit4_ab bit4_bc VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xbit4_c bit4_bc bit4_cd VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xbit4_d bit4_cd tap3 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xbit3_a tap3 bit3_ab VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xbit3_b bit3_ab tap2 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xbit2 tap2 tap1 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xbit1_a tap1 tap0 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xbit1_b tap1 tap0 VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xbit0_a tap0 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xbit0_b tap0 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xbit0_c tap0 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=4.22
Xbit0_d tap0 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=4.22

* shorting switches, a high pin shorts its segment
* W/L 890 keeps each switch near 2% of an LSB at ss, -20 C and 1.62 V, so
* the on-resistance moves the current by little over the supply range.
Xswitch4 tap4 T4 tap3 VSS sky130_fd_pr__nfet_01v8 w=160 l=0.18 ad=57.6 as=57.6 pd=320.72 ps=320.72
Xswitch3 tap3 T3 tap2 VSS sky130_fd_pr__nfet_01v8 w=160 l=0.18 ad=57.6 as=57.6 pd=320.72 ps=320.72
Xswitch2 tap2 T2 tap1 VSS sky130_fd_pr__nfet_01v8 w=160 l=0.18 ad=57.6 as=57.6 pd=320.72 ps=320.72
Xswitch1 tap1 T1 tap0 VSS sky130_fd_pr__nfet_01v8 w=160 l=0.18 ad=57.6 as=57.6 pd=320.72 ps=320.72
Xswitch0 tap0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.18 ad=57.6 as=57.6 pd=320.72 ps=320.72

.ends rolvane_trim
