* Amplifier input pair, the load of every output in the testbenches

.subckt amp_pair TAIL VCM VDD

* input pair, bodies at the tail
Xinput_a drain_a gate_a TAIL TAIL sky130_fd_pr__nfet_01v8_lvt w=50 l=2 ad=18 as=18 pd=100.72 ps=100.72
Xinput_b drain_b gate_b TAIL TAIL sky130_fd_pr__nfet_01v8_lvt w=50 l=2 ad=18 as=18 pd=100.72 ps=100.72

* gate resistors, 10 kOhm
* There is no ground pin, so the resistor bodies go to TAIL (gate resistors)
* and VDD (drain resistors).
Xgate_a VCM gate_a TAIL sky130_fd_pr__res_high_po w=1.41 l=42.2
Xgate_b VCM gate_b TAIL sky130_fd_pr__res_high_po w=1.41 l=42.2

* drain resistors, 50 kOhm
Xload_a VDD drain_a VDD sky130_fd_pr__res_high_po w=1.41 l=215.9
Xload_b VDD drain_b VDD sky130_fd_pr__res_high_po w=1.41 l=215.9

.ends amp_pair
