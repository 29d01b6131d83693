* Rolvane constant-gm reference

.subckt rolvane_ref VDD VSS RS VBN_REF VBNC VBP IM IB

* PMOS mirror, 12.5 uA a side
* 1600 um2 and W/L 4 keep 1/f noise low with gm/ID near 6. Wider would cut
* thermal noise less than it costs in headroom at ss and 1.62 V.
Xmirror1 mirror1_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xmirror1_cascode VBN_REF VBPC mirror1_drain VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xmirror2 mirror2_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xmirror2_cascode VBP VBPC mirror2_drain VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58

* MN1, one unit, diode through its cascode
* W/L 0.8 from five 60/15 in series. Its 4500 um2 keeps MN1's flicker noise,
* which reaches the outputs doubled, under the sinks' own in the 0.5 to 500 Hz
* band.
Xcascode1 VBN_REF VBNC core1_drain VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=4 ad=34.8 as=34.8 pd=240.58 ps=240.58
Xcore1_a core1_drain VBN_REF core1_ab VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=15 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xcore1_b core1_ab VBN_REF core1_bc VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=15 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xcore1_c core1_bc VBN_REF core1_cd VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=15 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xcore1_d core1_cd VBN_REF core1_de VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=15 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xcore1_e core1_de VBN_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=15 ad=17.4 as=17.4 pd=120.58 ps=120.58

* MN2, K = 20 times the W/L of MN1, source to RS
* About 0.25 V across RS at 12.5 uA with MN2 in weak inversion
Xcascode2 VBP VBNC core2_drain VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=4 ad=34.8 as=34.8 pd=240.58 ps=240.58
Xcore2_a core2_drain VBN_REF RS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xcore2_b core2_drain VBN_REF RS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xcore2_c core2_drain VBN_REF RS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58
Xcore2_d core2_drain VBN_REF RS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58

* PMOS cascode bias, 1.25 uA
* A tenth of MN1 sinks from a long diode that puts the mirror drains about
* 0.4 V under VDD.
Xpbias_diode VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.2 l=12 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xpbias_upper VBPC VBN_REF pbias_middle VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xpbias_centre pbias_middle VBN_REF pbias_lower VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=15 ad=1.044 as=1.044 pd=7.78 ps=7.78
Xpbias_bottom pbias_lower VBN_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=15 ad=1.044 as=1.044 pd=7.78 ps=7.78

* NMOS cascode bias, 2.5 uA
* The diode copies the core cascodes at their current density and sits on
* RB, so the core drains follow the drop across RS from corner to corner.
Xnbias_source nbias_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xnbias_cascode VBNC VBPC nbias_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xnbias_diode VBNC VBNC nbias_level VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
Xnbias_ra nbias_level nbias_rb VSS sky130_fd_pr__res_high_po w=0.69 l=90
Xnbias_rb nbias_rb nbias_rc VSS sky130_fd_pr__res_high_po w=0.69 l=90
Xnbias_rc nbias_rc nbias_rd VSS sky130_fd_pr__res_high_po w=0.69 l=90
Xnbias_rd nbias_rd VSS VSS sky130_fd_pr__res_high_po w=0.69 l=90

* IM, 10 uA to the master
Xim_source im_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=20 ad=18.56 as=18.56 pd=128.58 ps=128.58
Xim_cascode IM VBPC im_drain VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58

* IB, 5 uA to the cascode bias
Xib_source ib_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=20 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xib_cascode IB VBPC ib_drain VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

.ends rolvane_ref
