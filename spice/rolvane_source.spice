* Rolvane sourcing outputs with the 1 uA range

.subckt rolvane_source VDD VSS VBP VBN VCASC RANGE SRC1 SRC2 SRC3 SRC4

* Each output is ten legs of 0.5 uA. A leg's source device is two 6.4/20
* pfet_01v8_lvt in series (W/L 0.16, 256 um2), at the current density of the
* reference's 16/20 units at 2.5 uA, so it copies VBP without an offset; its
* gate drive, and so its saturation voltage, is the mirror's whatever its
* size. Its 10/1 cascode (W/L 10) runs in weak inversion with a saturation
* voltage near 0.1 V, which with the leg's 0.30 to 0.39 V sets the ceiling at
* VDD - 0.5 V. Legs a and b of each output have their gates on VBP and stay on
* in both ranges; legs c to j are on VBP_SW, which RANGE pulls to VDD. The
* cascodes all stay on VCASCP, because an lvt cascode at VSG = 0 leaks about
* 6 nA at ff, 85 C, against an off 6.4/40 leg's far smaller leakage.
* Junctions follow the drawing: 0.36 um at a strip end, 0.42 um shared
* between the two series devices of a leg.

* output 1
Xleg1a_upper leg1a_middle VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg1a_lower leg1a_drain VBP leg1a_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode1a SRC1 VCASCP leg1a_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg1b_upper leg1b_middle VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg1b_lower leg1b_drain VBP leg1b_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode1b SRC1 VCASCP leg1b_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg1c_upper leg1c_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg1c_lower leg1c_drain VBP_SW leg1c_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode1c SRC1 VCASCP leg1c_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg1d_upper leg1d_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg1d_lower leg1d_drain VBP_SW leg1d_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode1d SRC1 VCASCP leg1d_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg1e_upper leg1e_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg1e_lower leg1e_drain VBP_SW leg1e_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode1e SRC1 VCASCP leg1e_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg1f_upper leg1f_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg1f_lower leg1f_drain VBP_SW leg1f_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode1f SRC1 VCASCP leg1f_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg1g_upper leg1g_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg1g_lower leg1g_drain VBP_SW leg1g_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode1g SRC1 VCASCP leg1g_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg1h_upper leg1h_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg1h_lower leg1h_drain VBP_SW leg1h_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode1h SRC1 VCASCP leg1h_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg1i_upper leg1i_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg1i_lower leg1i_drain VBP_SW leg1i_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode1i SRC1 VCASCP leg1i_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg1j_upper leg1j_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg1j_lower leg1j_drain VBP_SW leg1j_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode1j SRC1 VCASCP leg1j_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72

* output 2
Xleg2a_upper leg2a_middle VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg2a_lower leg2a_drain VBP leg2a_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode2a SRC2 VCASCP leg2a_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg2b_upper leg2b_middle VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg2b_lower leg2b_drain VBP leg2b_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode2b SRC2 VCASCP leg2b_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg2c_upper leg2c_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg2c_lower leg2c_drain VBP_SW leg2c_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode2c SRC2 VCASCP leg2c_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg2d_upper leg2d_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg2d_lower leg2d_drain VBP_SW leg2d_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode2d SRC2 VCASCP leg2d_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg2e_upper leg2e_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg2e_lower leg2e_drain VBP_SW leg2e_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode2e SRC2 VCASCP leg2e_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg2f_upper leg2f_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg2f_lower leg2f_drain VBP_SW leg2f_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode2f SRC2 VCASCP leg2f_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg2g_upper leg2g_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg2g_lower leg2g_drain VBP_SW leg2g_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode2g SRC2 VCASCP leg2g_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg2h_upper leg2h_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg2h_lower leg2h_drain VBP_SW leg2h_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode2h SRC2 VCASCP leg2h_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg2i_upper leg2i_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg2i_lower leg2i_drain VBP_SW leg2i_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode2i SRC2 VCASCP leg2i_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg2j_upper leg2j_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg2j_lower leg2j_drain VBP_SW leg2j_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode2j SRC2 VCASCP leg2j_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72

* output 3
Xleg3a_upper leg3a_middle VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg3a_lower leg3a_drain VBP leg3a_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode3a SRC3 VCASCP leg3a_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg3b_upper leg3b_middle VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg3b_lower leg3b_drain VBP leg3b_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode3b SRC3 VCASCP leg3b_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg3c_upper leg3c_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg3c_lower leg3c_drain VBP_SW leg3c_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode3c SRC3 VCASCP leg3c_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg3d_upper leg3d_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg3d_lower leg3d_drain VBP_SW leg3d_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode3d SRC3 VCASCP leg3d_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg3e_upper leg3e_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg3e_lower leg3e_drain VBP_SW leg3e_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode3e SRC3 VCASCP leg3e_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg3f_upper leg3f_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg3f_lower leg3f_drain VBP_SW leg3f_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode3f SRC3 VCASCP leg3f_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg3g_upper leg3g_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg3g_lower leg3g_drain VBP_SW leg3g_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode3g SRC3 VCASCP leg3g_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg3h_upper leg3h_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg3h_lower leg3h_drain VBP_SW leg3h_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode3h SRC3 VCASCP leg3h_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg3i_upper leg3i_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg3i_lower leg3i_drain VBP_SW leg3i_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode3i SRC3 VCASCP leg3i_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg3j_upper leg3j_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg3j_lower leg3j_drain VBP_SW leg3j_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode3j SRC3 VCASCP leg3j_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72

* output 4
Xleg4a_upper leg4a_middle VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg4a_lower leg4a_drain VBP leg4a_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode4a SRC4 VCASCP leg4a_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg4b_upper leg4b_middle VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg4b_lower leg4b_drain VBP leg4b_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode4b SRC4 VCASCP leg4b_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg4c_upper leg4c_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg4c_lower leg4c_drain VBP_SW leg4c_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode4c SRC4 VCASCP leg4c_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg4d_upper leg4d_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg4d_lower leg4d_drain VBP_SW leg4d_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode4d SRC4 VCASCP leg4d_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg4e_upper leg4e_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg4e_lower leg4e_drain VBP_SW leg4e_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode4e SRC4 VCASCP leg4e_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg4f_upper leg4f_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg4f_lower leg4f_drain VBP_SW leg4f_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode4f SRC4 VCASCP leg4f_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg4g_upper leg4g_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg4g_lower leg4g_drain VBP_SW leg4g_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode4g SRC4 VCASCP leg4g_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg4h_upper leg4h_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg4h_lower leg4h_drain VBP_SW leg4h_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode4h SRC4 VCASCP leg4h_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg4i_upper leg4i_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg4i_lower leg4i_drain VBP_SW leg4i_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode4i SRC4 VCASCP leg4i_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xleg4j_upper leg4j_middle VBP_SW VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=1.344 as=2.304 pd=6.82 ps=13.52
Xleg4j_lower leg4j_drain VBP_SW leg4j_middle VDD sky130_fd_pr__pfet_01v8_lvt w=6.4 l=20 ad=2.304 as=1.344 pd=13.52 ps=6.82
Xcascode4j SRC4 VCASCP leg4j_drain VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72

* PMOS wide-swing cascode bias, 2.5 uA
* The mirror image of rolvane_casbias. The level-matching diode is five leg
* cascodes in parallel, so at five legs' current its source sits where the
* legs' drains do. The level device, gate on VCASCP, sets the legs' drop:
* wider gives the legs less room and the feed's cascode, whose drain is
* VCASCP, more. Two 16/20 in series (W/L 0.4, twice a quarter of five legs)
* leave the feed's cascode 130 mV over saturation at ff, 85 C and 1.62 V,
* where VCASCP is lowest, and the legs 120 mV at ss, -20 C, both at code 16;
* at W = 12 the feed's cascode kept only 38 mV there.
Xmatch_a VCASCP VCASCP level VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xmatch_b VCASCP VCASCP level VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xmatch_c VCASCP VCASCP level VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xmatch_d VCASCP VCASCP level VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xmatch_e VCASCP VCASCP level VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=3.6 as=3.6 pd=20.72 ps=20.72
Xlevel_upper level_middle VCASCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=3.36 as=5.76 pd=16.42 ps=32.72
Xlevel_lower level VCASCP level_middle VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=5.76 as=3.36 pd=32.72 ps=16.42

* NMOS feed, 2.5 uA
* A copy of one half of an output sink: one string of three 22.5/15 at VBN
* under one 20/4 cascode half at VCASC.
Xfeed_upper feed_drain VBN feed_upper VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xfeed_centre feed_upper VBN feed_lower VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xfeed_lower feed_lower VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72
Xfeed_cascode VCASCP VCASC feed_drain VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72

* range switches
* No switch carries DC current. RANGEB is RANGE's complement from a
* two-device inverter. With RANGE low the transmission gate joins VBP_SW to
* VBP; its 2/0.15 NMOS, which alone conducts at ss and 1.62 V where VBP sits
* near 0.8 V, keeps its thermal noise on the legs' gates near 0.15 pA of an
* output's. With RANGE high the 0.42/1 pull-up holds VBP_SW at VDD. The
* transmission gate's PMOS and the pull-up are long so that, off, they leak
* far less than 1 nA into VBP and VBP_SW at ff, 85 C.
Xinverter_p RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.36 as=0.36 pd=2.72 ps=2.72
Xinverter_n RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
Xpass_n VBP_SW RANGEB VBP VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.72 as=0.72 pd=4.72 ps=4.72
Xpass_p VBP_SW RANGE VBP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.36 as=0.36 pd=2.72 ps=2.72
Xpullup VBP_SW RANGEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1512 as=0.1512 pd=1.56 ps=1.56

.ends rolvane_source
