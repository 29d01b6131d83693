* Load of a sourcing output in the testbenches: a PMOS amplifier input pair
* in the 5 uA range, an electrode in the 1 uA range

* RANGE is static, so the load follows the harness's range parameter: ideal
* selector resistors of 1 mOhm and 1 TOhm join the output to one load or the
* other. Their noise is far under a femtoamp at either value.
.subckt src_load OUT VCMP VBODY VPAIR VSS range=0

* 5 uA range: the output feeds the tail of a PMOS input pair, bodies at the
* tail in their own n-well, gates at a low common mode through 10 kOhm and
* drains to VSS through 50 kOhm
Rselect_tail OUT tail {range > 0.5 ? 1e12 : 1e-3}
Xinput_a drain_a gate_a tail tail sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=18 as=18 pd=100.72 ps=100.72
Xinput_b drain_b gate_b tail tail sky130_fd_pr__pfet_01v8_lvt w=50 l=2 ad=18 as=18 pd=100.72 ps=100.72
Xgate_a VCMP gate_cm VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
Rselect_gate_cm gate_cm gate_a {range > 0.5 ? 1e12 : 1e-3}
Xgate_b VCMP gate_b VSS sky130_fd_pr__res_high_po w=1.41 l=42.2
Xload_a drain_a VSS VSS sky130_fd_pr__res_high_po w=1.41 l=215.9
Xload_b drain_b VSS VSS sky130_fd_pr__res_high_po w=1.41 l=215.9

* 1 uA range: the output drives an electrode, 100 kOhm to the body's
* potential, with the pair's gate on the output node; the pair's tail then
* comes from the amplifier's own supply
Rselect_electrode OUT electrode {range > 0.5 ? 1e-3 : 1e12}
Xelectrode electrode VBODY VSS sky130_fd_pr__res_high_po w=1.41 l=432
Rselect_gate OUT gate_a {range > 0.5 ? 1e-3 : 1e12}
Itail VPAIR tail {range > 0.5 ? 5u : 0}

.ends src_load
