* Rolvane sourcing output 1 against its own voltage in both ranges, trimmed,
* outputs 2 to 4 on their loads

.include ../../spice/rolvane.spice
.include ../amp_pair.spice
.include ../src_load.spice

.param code=16 vcm=1.0 vcmp=0.15 range=0 vdd=1.8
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

* RANGE, tied like a trim pin
Etie_range tie_range 0 vdd 0 {range}
Rtie_range tie_range range_pin 1k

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

* sourcing output 1 held by a source, the others on their range's load
* Output 1 sits at 0.6 V, the middle of its compliance range, while the
* trim search runs.
Vsrc1 src1 0 dc 0.6
Vsource2 src2 srcload2 0
Vsource3 src3 srcload3 0
Vsource4 src4 srcload4 0
Xsrc_load2 srcload2 vcmp vbody vpair 0 src_load range={range}
Xsrc_load3 srcload3 vcmp vbody vpair 0 src_load range={range}
Xsrc_load4 srcload4 vcmp vbody vpair 0 src_load range={range}
Vcmp vcmp vcm {vcmp - vcm}
Ebody vbody 0 vdd 0 0.5
Epair vpair 0 vdd 0 1

.include ../trim_search.spice

.control
set wr_singlescale
set wr_vecnames

* 5 uA range, then 1 uA
foreach range_value 0 1
  alterparam range = $range_value
  reset
  op
  if -i(vsense1) < 1u
    echo Error: the operating point is the zero-current state
  end
  if i(vsrc1) < 0.5u
    echo Error: sourcing output 1 is off at the operating point
  end
  let supply = v(vdd)
  dc vsrc1 0 $&supply 0.02
  let isrc1 = i(vsrc1)
  let iout1 = -i(vsense1)
  let vdd_v = v(vdd)
  if vecmin(iout1) < 1u
    echo Error: a sweep point is the zero-current state
  end
  if $range_value = 0
    wrdata source_output_5ua isrc1 iout1 vdd_v
  else
    wrdata source_output_1ua isrc1 iout1 vdd_v
  end
end
.endc
.end
