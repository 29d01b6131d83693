* Rolvane RANGE switched while running, both directions, trimmed

.include ../../spice/rolvane.spice
.include ../amp_pair.spice
.include ../src_load.spice

.param code=16 vcm=1.0 vcmp=0.15 vdd=1.8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)}

Vdd vdd 0 dc {vdd}
Xdut out1 out2 out3 out4 out5 out6 out7 out8 trim0 trim1 trim2 trim3 trim4 vdd 0 src1 src2 src3 src4 range_pin rolvane

* trim pins
Etie0 tie0 0 vdd 0 {bit0}
Etie1 tie1 0 vdd 0 {bit1}
Etie2 tie2 0 vdd 0 {bit2}
Etie3 tie3 0 vdd 0 {bit3}
Etie4 tie4 0 vdd 0 {bit4}
Rtie0 tie0 trim0 1k
Rtie1 tie1 trim1 1k
Rtie2 tie2 trim2 1k
Rtie3 tie3 trim3 1k
Rtie4 tie4 trim4 1k

* RANGE drive, 1 ns edges through 1 kOhm
* It rises at 10 us and falls at 210 us, and the run stops at 410 us. It is
* low through the trim search and the operating point, which sit at time zero.
Vrange range_drive 0 dc 0 pwl(0 0 10u 0 10.001u {vdd} 210u {vdd} 210.001u 0)
Rrange range_drive range_pin 1k

* sinks on their load pairs
Vsense1 out1 tail1 0
Vsense2 out2 tail2 0
Vsense3 out3 tail3 0
Vsense4 out4 tail4 0
Vsense5 out5 tail5 0
Vsense6 out6 tail6 0
Vsense7 out7 tail7 0
Vsense8 out8 tail8 0
Xload1 tail1 vcm vdd amp_pair
Xload2 tail2 vcm vdd amp_pair
Xload3 tail3 vcm vdd amp_pair
Xload4 tail4 vcm vdd amp_pair
Xload5 tail5 vcm vdd amp_pair
Xload6 tail6 vcm vdd amp_pair
Xload7 tail7 vcm vdd amp_pair
Xload8 tail8 vcm vdd amp_pair
Vcm vcm 0 {vcm}

* sourcing outputs on their PMOS input pairs
* The loads keep their 5 uA-range form (range=0) in both ranges, because a
* load cannot change with the pin during a run. In the 1 uA range each pair
* then runs on a 1 uA tail, and the outputs stay near 0.6 V.
Vsource1 src1 srcload1 0
Vsource2 src2 srcload2 0
Vsource3 src3 srcload3 0
Vsource4 src4 srcload4 0
Xsrc_load1 srcload1 vcmp vbody vpair 0 src_load range=0
Xsrc_load2 srcload2 vcmp vbody vpair 0 src_load range=0
Xsrc_load3 srcload3 vcmp vbody vpair 0 src_load range=0
Xsrc_load4 srcload4 vcmp vbody vpair 0 src_load range=0
Vcmp vcmp vcm {vcmp - vcm}
Ebody vbody 0 vdd 0 0.5
Epair vpair 0 vdd 0 1

.include ../trim_search.spice

.save i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7) i(vsense8)
.save i(vsource1) i(vsource2) i(vsource3) i(vsource4) v(xdut.vbp) v(range_pin)

* The trapezoidal rule rings on the sense currents once the step grows
* after an edge, so the run uses gear. A 5 ns maximum step at tt moved the
* sinks' kick by 0.03% of its peak and every settling time by under 0.03 us
* against this 20 ns.
.option method=gear

.control
op
if -i(vsense1) < 1u
  echo Error: the operating point is the zero-current state
end
if i(vsource1) < 1u
  echo Error: the sourcing outputs are off at the operating point
end

tran 20n 410u 0 20n
let iout1 = -i(vsense1)
let isrc1 = i(vsource1)
let isrc2 = i(vsource2)
let isrc3 = i(vsource3)
let isrc4 = i(vsource4)
let vbp = v(xdut.vbp)
let vrange = v(range_pin)
if vecmin(iout1) < 1u
  echo Error: output 1 falls to the zero-current state during the run
end
set wr_singlescale
set wr_vecnames
wrdata range_switch iout1 isrc1 isrc2 isrc3 isrc4 vbp vrange
.endc
.end
