* Rolvane output 1 against its own voltage, trimmed, outputs 2 to 8 on their load pairs

.include ../../spice/rolvane.spice
.include ../amp_pair.spice

.param code=16 vcm=1.0 vdd=1.8
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)}

Vdd vdd 0 dc {vdd}
Xdut out1 out2 out3 out4 out5 out6 out7 out8 trim0 trim1 trim2 trim3 trim4 vdd 0 src1 src2 src3 src4 0 rolvane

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

* sourcing outputs held at 0.6 V, in the 5 uA range
Vsrc1 src1 0 dc 0.6
Vsrc2 src2 0 dc 0.6
Vsrc3 src3 0 dc 0.6
Vsrc4 src4 0 dc 0.6

* output 1 held by a source, the others on their load pairs
* Output 1 sits at 0.85 V, the middle of the compliance range, while the trim
* search runs.
Vsense1 out1 tail1 0
Vout1 tail1 0 dc 0.85
Vsense2 out2 tail2 0
Vsense3 out3 tail3 0
Vsense4 out4 tail4 0
Vsense5 out5 tail5 0
Vsense6 out6 tail6 0
Vsense7 out7 tail7 0
Vsense8 out8 tail8 0
Xload2 tail2 vcm vdd amp_pair
Xload3 tail3 vcm vdd amp_pair
Xload4 tail4 vcm vdd amp_pair
Xload5 tail5 vcm vdd amp_pair
Xload6 tail6 vcm vdd amp_pair
Xload7 tail7 vcm vdd amp_pair
Xload8 tail8 vcm vdd amp_pair
Vcm vcm 0 {vcm}

.include ../trim_search.spice

.control
dc vout1 0.2 1.5 0.02
let iout1 = -i(vsense1)
let iout2 = -i(vsense2)
set wr_singlescale
set wr_vecnames
wrdata output_curve v(out1) iout1 iout2
.endc
.end
