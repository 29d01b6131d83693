* Rolvane top level

.include rolvane_ref.spice
.include rolvane_startup.spice
.include rolvane_trim.spice
.include rolvane_casbias.spice
.include rolvane_filter.spice
.include rolvane_array.spice
.include rolvane_source.spice

.subckt rolvane OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 T0 T1 T2 T3 T4 VDD VSS SRC1 SRC2 SRC3 SRC4 RANGE

Xreference VDD VSS RS VBN_REF VBNC VBP VBN_MASTER VCASC rolvane_ref
Xstartup startup_vdd VSS VBN_REF VBNC VBP rolvane_startup
Xtrim RS VSS T0 T1 T2 T3 T4 rolvane_trim
Xcascode_bias VCASC VCASC VSS rolvane_casbias
Xfilter VBN_MASTER VBN VSS rolvane_filter
Xarray VBN_MASTER VBN_MASTER VBN VCASC OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 VSS rolvane_array
Xsource VDD VSS VBP VBN VCASC RANGE SRC1 SRC2 SRC3 SRC4 rolvane_source

* start-up supply sense
* The start-up is simulated from its extracted netlist, whose devices have
* no schematic names, so the startup bench reads its supply current here.
Vstartup_supply VDD startup_vdd 0

* wire loads between cells
* Every cell is extracted with its own wiring, so only the routes between
* cells, which no extraction carries, keep an estimate: 0.1 fF per um of
* metal2 on a floorplan with the start-up over the reference, the trim at
* its side, and the filter and cascode bias between the reference and the
* array. IM and VBN_MASTER, and IB and VCASC, are each one net joined here.
Cwire_rs RS VSS 5f
Cwire_vbn_ref VBN_REF VSS 10f
Cwire_vbnc VBNC VSS 10f
Cwire_vbp VBP VSS 10f
Cwire_vbn_master VBN_MASTER VSS 30f
Cwire_vcasc VCASC VSS 30f
Cwire_vbn VBN VSS 10f

* routes to the sourcing outputs
* rolvane_source sits beside the reference's PMOS row, so VBP takes about
* 200 um more and VBN and VCASC about 300 um each from the filter and the
* cascode bias.
Cwire_source_vbp VBP VSS 20f
Cwire_source_vbn VBN VSS 30f
Cwire_source_vcasc VCASC VSS 30f

.ends rolvane
