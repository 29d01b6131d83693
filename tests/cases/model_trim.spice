* Trim resistor written for the tests, sizes unlike the design's

.subckt rolvane_trim RS VSS T0 T1 T2 T3 T4

* fixed part
Xfixed_a RS fixed_ab VSS sky130_fd_pr__res_high_po w=2 l=20
Xfixed_b fixed_ab tap1 VSS sky130_fd_pr__res_high_po w=2 l=20

* segments
Xbit1_a tap1 bit1_ab VSS sky130_fd_pr__res_high_po w=2 l=5
Xbit1_b bit1_ab tap0 VSS sky130_fd_pr__res_high_po w=2 l=5
Xbit0 tap0 VSS VSS sky130_fd_pr__res_high_po w=2 l=5

* switches, one parameter list continued
Xswitch1 tap1 T1 tap0 VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29
+ pd=200.58 ps=200.58
Xswitch0 tap0 T0 VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58

.ends rolvane_trim
