* Rolvane top level

.include rolvane_ref.spice
.include rolvane_startup.spice
.include rolvane_trim.spice
.include rolvane_casbias.spice
.include rolvane_filter.spice
.include rolvane_array.spice

.subckt rolvane OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 T0 T1 T2 T3 T4 VDD VSS

Xreference VDD VSS RS VBN_REF VBNC VBP VBN_MASTER VCASC rolvane_ref
Xstartup startup_vdd VSS VBN_REF VBNC VBP rolvane_startup
Xtrim RS VSS T0 T1 T2 T3 T4 rolvane_trim
Xcascode_bias VCASC VCASC VSS rolvane_casbias
Xfilter VBN_MASTER VBN VSS rolvane_filter
Xarray VBN_MASTER VBN_MASTER VBN VCASC OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VSS rolvane_array

* start-up supply sense
* The start-up is simulated from its extracted netlist, whose devices have
* no schematic names, so the startup bench reads its supply current here.
Vstartup_supply VDD startup_vdd 0

* estimated wire loads
* IM and VBN_MASTER, and IB and VCASC, are each one net joined here. Only
* nets between undrawn blocks keep an estimate. VBN and VCASC run inside the
* drawn array and cascode bias, whose extracted netlists carry them, and
* VBN_MASTER keeps only its route from the reference to the filter.
Cwire_rs RS VSS 30f
Cwire_vbn_ref VBN_REF VSS 20f
Cwire_vbnc VBNC VSS 20f
Cwire_vbp VBP VSS 20f
Cwire_vbn_master VBN_MASTER VSS 30f

.ends rolvane
