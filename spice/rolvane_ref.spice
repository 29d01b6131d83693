* Rolvane constant-gm reference

.subckt rolvane_ref VDD VSS RS VBN_REF VBNC VBP IM IB

* The PMOS devices on VBP are 16/20 pfet_01v8_lvt units and their cascodes
* 16/2 units, at 2.5 uA a unit, so the group can be drawn matched. The
* cascodes are short so that their low VSG leaves the mirror devices room
* at ss and 1.62 V two codes above the production code.
* Junctions follow the drawing: 0.36 um at a strip end, 0.42 um shared
* between series devices on one strip.

* PMOS mirror, 12.5 uA a side
* Five units a side give 1600 um2 at W/L 4, which keeps 1/f noise low with
* gm/ID near 6. Wider would cut thermal noise less than it costs in headroom
* at ss and 1.62 V.
Xmirror1_a mirror1_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xmirror1_b mirror1_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xmirror1_c mirror1_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xmirror1_d mirror1_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xmirror1_e mirror1_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xmirror1_cascode_a VBN_REF VBPC mirror1_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xmirror1_cascode_b VBN_REF VBPC mirror1_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xmirror1_cascode_c VBN_REF VBPC mirror1_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xmirror1_cascode_d VBN_REF VBPC mirror1_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xmirror1_cascode_e VBN_REF VBPC mirror1_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xmirror2_a mirror2_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xmirror2_b mirror2_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xmirror2_c mirror2_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xmirror2_d mirror2_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xmirror2_e mirror2_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xmirror2_cascode_a VBP VBPC mirror2_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xmirror2_cascode_b VBP VBPC mirror2_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xmirror2_cascode_c VBP VBPC mirror2_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xmirror2_cascode_d VBP VBPC mirror2_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xmirror2_cascode_e VBP VBPC mirror2_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=5.76 as=5.76 pd=32.72 ps=32.72

* MN1, diode through its cascode
* Three strings of five 20/15 units in series give W/L 0.8. Its 4500 um2
* keeps MN1's flicker noise, which reaches the outputs doubled, under the
* sinks' own in the 0.5 to 500 Hz band. Every unit of MN1 and MN2 is drawn
* as its own strip, so MN1's series nodes are joined in metal and every
* junction is a strip end.
Xcascode1_a VBN_REF VBNC core1_drain VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcascode1_b VBN_REF VBNC core1_drain VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcascode1_c VBN_REF VBNC core1_drain VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcascode1_d VBN_REF VBNC core1_drain VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcascode1_e VBN_REF VBNC core1_drain VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcascode1_f VBN_REF VBNC core1_drain VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore1_a1 core1_drain VBN_REF core1_a1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore1_a2 core1_a1 VBN_REF core1_a2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore1_a3 core1_a2 VBN_REF core1_a3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore1_a4 core1_a3 VBN_REF core1_a4 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore1_a5 core1_a4 VBN_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore1_b1 core1_drain VBN_REF core1_b1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore1_b2 core1_b1 VBN_REF core1_b2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore1_b3 core1_b2 VBN_REF core1_b3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore1_b4 core1_b3 VBN_REF core1_b4 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore1_b5 core1_b4 VBN_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore1_c1 core1_drain VBN_REF core1_c1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore1_c2 core1_c1 VBN_REF core1_c2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore1_c3 core1_c2 VBN_REF core1_c3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore1_c4 core1_c3 VBN_REF core1_c4 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore1_c5 core1_c4 VBN_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72

* MN2, K = 20, source to RS
* Twelve 20/15 units in parallel, W/L 16. About 0.25 V across RS at 12.5 uA
* with MN2 in weak inversion.
Xcascode2_a VBP VBNC core2_drain VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcascode2_b VBP VBNC core2_drain VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcascode2_c VBP VBNC core2_drain VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcascode2_d VBP VBNC core2_drain VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcascode2_e VBP VBNC core2_drain VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcascode2_f VBP VBNC core2_drain VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore2_a core2_drain VBN_REF RS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore2_b core2_drain VBN_REF RS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore2_c core2_drain VBN_REF RS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore2_d core2_drain VBN_REF RS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore2_e core2_drain VBN_REF RS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore2_f core2_drain VBN_REF RS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore2_g core2_drain VBN_REF RS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore2_h core2_drain VBN_REF RS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore2_i core2_drain VBN_REF RS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore2_j core2_drain VBN_REF RS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore2_k core2_drain VBN_REF RS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xcore2_l core2_drain VBN_REF RS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=15 ad=7.2 as=7.2 pd=40.72 ps=40.72

* PMOS cascode bias, 1.25 uA
* A tenth of MN1 sinks from a long diode that puts the mirror drains about
* 0.4 V under VDD at tt. The diode's width splits the room at 1.62 V between
* the mirror devices and the sink's top device, whose drain is VBPC. At
* W = 1.9 the mirror devices keep 60 mV over saturation at ss and -20 C, and
* the sink 55 mV at sf, 85 C and 1.62 V two codes above the production code.
Xpbias_diode VBPC VBPC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.9 l=12 ad=0.684 as=0.684 pd=4.52 ps=4.52
Xpbias_upper VBPC VBN_REF pbias_middle VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=15 ad=1.296 as=0.756 pd=7.92 ps=4.02
Xpbias_centre pbias_middle VBN_REF pbias_lower VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=15 ad=0.756 as=0.756 pd=4.02 ps=4.02
Xpbias_bottom pbias_lower VBN_REF VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.6 l=15 ad=0.756 as=1.296 pd=4.02 ps=7.92

* NMOS cascode bias, 2.5 uA
* VBNC must stay between MN2's need, VGS of its cascode over the drop across
* RS, and its cascode's, which falls with VBP at 1.62 V and hot. A series
* resistor under the diode made VBNC rise by 13 mV a code with the current
* and follow the res corner, which pairs high with ss, so no value held
* both ends two codes from the production code. The diode alone, dense
* enough to sit in strong inversion, tracks the core's own VGS and leaves
* both cascodes 68 mV over saturation at every corner and crossing.
* The source device has no cascode, because at ss, 85 C and 1.62 V only
* 0.54 V is left between VDD and VBNC.
Xnbias_source VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xnbias_diode VBNC VBNC VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=11 ad=0.36 as=0.36 pd=2.72 ps=2.72

* IM, 10 uA to the master
Xim_source_a im_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xim_source_b im_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xim_source_c im_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xim_source_d im_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xim_cascode_a IM VBPC im_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xim_cascode_b IM VBPC im_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xim_cascode_c IM VBPC im_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xim_cascode_d IM VBPC im_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=5.76 as=5.76 pd=32.72 ps=32.72

* IB, 5 uA to the cascode bias
Xib_source_a ib_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xib_source_b ib_drain VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xib_cascode_a IB VBPC ib_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=5.76 as=5.76 pd=32.72 ps=32.72
Xib_cascode_b IB VBPC ib_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=5.76 as=5.76 pd=32.72 ps=32.72

.ends rolvane_ref
