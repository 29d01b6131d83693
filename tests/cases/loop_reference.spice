* Small reference in the extraction's form for the loop tests: renumbered
* devices, a diode-side unit written source for drain, a cascode on VBP
* written the same way, a dummy, a resistor and wiring capacitance

.subckt rolvane_ref VDD VSS RS VBN_REF VBNC VBP IM IB
X0 mirror1_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5.76 pd=32.72 as=5.76 ps=32.72 w=16 l=20
X1 VDD VBP mirror1_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20
X2 mirror2_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20
X3 VDD VBP mirror2_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20
X4 VBN_REF vbpc mirror1_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4
X5 mirror2_drain vbpc VBP VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4
X6 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20
X7 im_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20
X8 IM vbpc im_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4
X9 VBN_REF VBN_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15
X10 core2_drain VBNC VBP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4
X11 core2_drain VBN_REF RS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15
X12 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20
X13 VBNC VBNC nbias_level VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4
X14 nbias_level VSS VSS sky130_fd_pr__res_high_po_0p69 l=40
Cw0 VBP VDD 2.2e-13
Cw1 IM VBP 1.4e-14
.ends rolvane_ref
