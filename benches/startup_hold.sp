* Rolvane start-up cell alone, with a dead and with a running reference

.param vdd=1.8

Vdd vdd 0 dc {vdd}

* dead reference, core gates at ground
* VBP at VDD is a mirror with no current. Each cell has its own supply
* sense, and the injection is read from the source that holds VBN_REF.
Vdead_supply vdd dead_vdd 0
Xdead dead_vdd 0 dead_vbn_ref dead_vbnc vdd rolvane_startup
Vdead_vbn_ref dead_vbn_ref 0 0
Vdead_vbnc dead_vbnc 0 0

* dead reference, VBNC lifted
* Once the injection has lifted VBNC, the check sink conducts and the check
* branch no longer clears the hold node, so the pull-down alone must keep
* it low. With VBNC at ground the check branch hides a missing pull-down.
Vlifted_supply vdd lifted_vdd 0
Xlifted lifted_vdd 0 lifted_vbn_ref lifted_vbnc vdd rolvane_startup
Vlifted_vbn_ref lifted_vbn_ref 0 0
Vlifted_vbnc lifted_vbnc 0 0.96

* running reference
* VBP comes from one PMOS mirror unit at its 2.5 uA, so it tracks process
* and temperature. The core gates sit at their levels at tt.
Vrunning_supply vdd running_vdd 0
Xrunning running_vdd 0 running_vbn_ref running_vbnc running_vbp rolvane_startup
Xmirror_unit running_vbp running_vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=5.76 as=5.76 pd=32.72 ps=32.72
Imirror_unit running_vbp 0 2.5u
Vrunning_vbn_ref running_vbn_ref 0 0.79
Vrunning_vbnc running_vbnc 0 0.96

* We integrate with Gear because the trapezoidal rule rings on the sense
* currents once the time step has grown.
.option method=gear

.save v(vdd) i(vdead_vbn_ref) i(vlifted_vbn_ref) i(vrunning_supply)
.save v(xdead.hold) v(xlifted.hold) v(xrunning.hold)

.control
tran 0.5u 200u
meas tran supply avg v(vdd) from=100u to=200u
meas tran inject_ground avg i(vdead_vbn_ref) from=100u to=200u
meas tran inject_lifted avg i(vlifted_vbn_ref) from=100u to=200u
meas tran idle avg i(vrunning_supply) from=100u to=200u
meas tran dead_hold avg v(xdead.hold) from=100u to=200u
meas tran lifted_hold avg v(xlifted.hold) from=100u to=200u
meas tran running_hold avg v(xrunning.hold) from=100u to=200u
if running_hold < 0.5 * supply
  echo Error: the hold node is low with the reference running
end

* the smaller injection of the two dead states
let inject_ua = inject_ground * 1e6
if inject_lifted < inject_ground
  let inject_ua = inject_lifted * 1e6
end
let idle_na = idle * 1e9
let dead_hold_v = dead_hold
let lifted_hold_v = lifted_hold
let running_hold_v = running_hold
print inject_ua idle_na dead_hold_v lifted_hold_v running_hold_v
.endc
.end
