* Rolvane sink gate filter

.subckt rolvane_filter VBN_MASTER VBN VSS

* series resistor
* 3.96 kOhm keeps its noise near 0.4 pA/rtHz per output
Xresistor VBN_MASTER VBN VSS sky130_fd_pr__res_high_po w=1.41 l=16

* shunt capacitor
* Six 29 x 29 um pieces give 10.2 pF. With about 50 pF of sink gates the
* corner is near 0.67 MHz.
Xcap1 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Xcap2 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Xcap3 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Xcap4 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Xcap5 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29
Xcap6 VBN VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29

.ends rolvane_filter
