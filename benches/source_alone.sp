* Rolvane sourcing outputs alone: each SRC output against the feed current, in both ranges

.param vdd=1.8
.param ifeed=2.5u
.param range_high=0
Vdd vdd 0 {vdd}

Xdut vdd 0 vbp vbn vcasc range src1 src2 src3 src4 rolvane_source

* VBP from one of the reference's PMOS units, a 16/20 diode at 2.5 uA
Xvbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=20 ad=5.76 as=5.76 pd=32.72 ps=32.72
Ivbp vbp 0 {ifeed}

* VBN from a copy of the cell's feed: three 22.5/15 in series under a 20/4
* cascode at VCASC, diode-connected at the cascode's drain, at 2.5 uA
Ivbn vdd vbn {ifeed}
Xvbn_cascode vbn vcasc vbn_upper 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=4 ad=7.2 as=7.2 pd=40.72 ps=40.72
Xvbn_upper vbn_upper vbn vbn_centre 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=8.1 as=4.725 pd=45.72 ps=22.92
Xvbn_centre vbn_centre vbn vbn_lower 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=4.725 pd=22.92 ps=22.92
Xvbn_lower vbn_lower vbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=22.5 l=15 ad=4.725 as=8.1 pd=22.92 ps=45.72

* VCASC an ideal 0.8 V, the cascode bias's level at tt
Vvcasc vcasc 0 0.8

* RANGE tied to VSS (5 uA range) or VDD (1 uA range) through 1 kOhm
Vrange range_pin 0 {range_high * vdd}
Rrange range_pin range 1k

* every output into 0.6 V through a 0 V sense
Vsense1 src1 out1 0
Vsense2 src2 out2 0
Vsense3 src3 out3 0
Vsense4 src4 out4 0
Vout1 out1 0 0.6
Vout2 out2 0 0.6
Vout3 out3 0 0.6
Vout4 out4 0 0.6

.save i(vsense1) i(vsense2) i(vsense3) i(vsense4) v(vbp) v(vbn) v(xdut.vcascp) v(xdut.vbp_sw)

.control
let src5 = vector(4)
let src1 = vector(4)
let levels = vector(2)
op
let src5[0] = i(vsense1)
let src5[1] = i(vsense2)
let src5[2] = i(vsense3)
let src5[3] = i(vsense4)
let levels[0] = v(xdut.vcascp)
alterparam range_high = 1
reset
op
let src1[0] = i(vsense1)
let src1[1] = i(vsense2)
let src1[2] = i(vsense3)
let src1[3] = i(vsense4)
let levels[1] = v(xdut.vbp_sw)
let vcascp_5ua_v = levels[0]
let vbp_sw_1ua_v = levels[1]
if vecmin(src5) < 1u
  echo Error: an output carries no current in the 5 uA range
end
let ifeed = 2.5u
let dev5_pct = vecmax(abs(src5 / (2 * ifeed) - 1)) * 100
let dev1_pct = vecmax(abs(src1 / (0.4 * ifeed) - 1)) * 100
let ratio_dev_pct = max(dev5_pct, dev1_pct)
let src1_5ua_ua = src5[0] * 1e6
let src4_5ua_ua = src5[3] * 1e6
let src1_1ua_ua = src1[0] * 1e6
let src4_1ua_ua = src1[3] * 1e6
print ratio_dev_pct dev5_pct dev1_pct src1_5ua_ua src4_5ua_ua src1_1ua_ua src4_1ua_ua vcascp_5ua_v vbp_sw_1ua_v
.endc
.end
