* Rolvane reference alone: IM against twice IB, and IM at the nominal trim resistance

.param vdd=1.8
Vdd vdd 0 {vdd}

Xdut vdd 0 rs vbn_ref vbnc vbp im ib rolvane_ref

* RS at code 16
* One res_high_po of 1.41 x 87.6 um has the trim's resistance at code 16,
* 20.45 kOhm at tt, and follows it within 0.1% at ss_cold and ff_hot.
Xrs rs 0 0 sky130_fd_pr__res_high_po w=1.41 l=87.6

* outputs into their levels at the top level: IM on the master's diode, IB on the cascode bias
Vim im 0 0.63
Vib ib 0 0.8

* The cell has no start-up of its own, so the operating point is steered
* towards the running state and refused if it lands in the zero-current one.
.nodeset v(vbp)=1.1 v(vbn_ref)=0.75 v(vbnc)=0.9

.save i(vim) i(vib) v(vbp) v(vbn_ref) v(vbnc) v(rs)

.control
op
let im_ua = i(vim) * 1e6
let ib_ua = i(vib) * 1e6
let vrs_mv = v(rs) * 1000
if im_ua < 1
  echo Error: the reference sits in its zero-current state
end
let ratio_dev_pct = abs(im_ua / (2 * ib_ua) - 1) * 100
print im_ua ib_ua vrs_mv ratio_dev_pct
.endc
.end
