* Small reference, array and sourcing cell for the headroom tests, in the
* form of the benches' cell netlists: a reference with a series string, and
* an extracted-style array and sourcing cell with renumbered devices and
* wiring capacitance

.subckt rolvane_ref VDD VSS RS VBN_REF VBNC VBP IM IB
Xmirror1 mirror1_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20
Xmirror1_cascode VBN_REF VBPC mirror1_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2
Xcore1_a core1_drain VBN_REF core1_ab VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15
Xcore1_b core1_ab VBN_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15
Xcore2 core2_drain VBN_REF RS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15
Xnbias_diode VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=11
.ends rolvane_ref

.subckt rolvane_array IM VBN_MASTER VBN VCASC OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VSS
X0 master_drain VBN_MASTER net_1 VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15
X1 VSS VBN_MASTER net_1 VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15
X2 IM VCASC master_drain VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4
X3 net_2 VBN drain1 VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15
X4 net_2 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15
X5 OUT1 VCASC drain1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4
X6 OUT2 VCASC drain2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4
X7 drain2 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15
X8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15
C0 net_2 VSS 1f
C1 net_1 VSS 1f
.ends rolvane_array

.subckt rolvane_source VDD VSS VBP VBN VCASC RANGE SRC1 SRC2 SRC3 SRC4
X0 net_1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20
X1 leg_1 VBP net_1 VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20
X2 SRC1 VCASCP leg_1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X3 net_2 VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20
X4 net_2 VBP_SW leg_2 VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20
X5 leg_2 VCASCP SRC1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X6 leg_3 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.8 l=40
X7 SRC2 VCASCP leg_3 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X8 VCASCP VCASCP level VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1
X9 level VCASCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=40
X10 feed_drain VBN net_3 VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15
X11 net_3 VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15
X12 VCASCP VCASC feed_drain VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4
X13 VBP_SW RANGEB VBP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
X14 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20
C0 leg_1 VSS 1f
C1 VCASCP VSS 1f
.ends rolvane_source
