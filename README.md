# Rolvane

Rolvane is a low-noise, constant-gm bias current generator on SKY130 for the
ECG and EEG amplifiers of a wearable patch. It sinks 5 uA into each of eight
cascoded outputs, and each output feeds the tail of an amplifier input pair.
A beta-multiplier reference sets the current through a trimmed res_high_po
resistor, a PMOS mirror copies it into a master branch, and the master's gate
voltage reaches the eight sinks through an RC filter. A wide-swing cascode
bias keeps every sink at the same drain voltage with 2VON of headroom. The
generator runs from 1.62 to 1.98 V between -20 and 85 C on 1.8 V devices,
res_high_po and cap_mim_m3_1, and has no logic: five static trim pins drive
the switches of the reference resistor directly.

```
 VDD ──┬─────────────────────────────────────────────────────────────┐
       │ rolvane_ref                                                  │
       │  PMOS low-voltage cascode mirror (pfet_01v8_lvt) ◄── rolvane_startup
       │  cascoded nfet_01v8_lvt pair, MN1 and MN2 = 20 x MN1   (injects into VBN_REF
       │  RS ──► rolvane_trim ◄── T0..T4                         and VBNC, lets go on VBP)
       └───┬───────────────────────┬───────────────────────────────────┘
           │ IM = 10 uA            │ IB = 5 uA
           ▼                       ▼
     rolvane_array            rolvane_casbias
      master, 2 units          level-matching diode over a
      VBN_MASTER ──► rolvane_filter ──► VBN      widened level device ──► VCASC
      8 x (sink at VBN, cascode at VCASC) ──► OUT1 .. OUT8
```

Matched devices share one unit so they can be drawn together. MN1 is three
strings of five nfet_01v8_lvt 20/15 units and MN2 twelve of them in
parallel, every PMOS device on the mirror's gate is a pfet_01v8_lvt 16/20
unit, and the sinks are strings of three 22.5/15 devices. The start-up's
hold node is pulled low by a conducting string of a hundred nfet_01v8
0.45/20 devices, so it injects whenever the PMOS mirror carries no current,
and the RC filter, whose corner is near 0.6 MHz, isolates the outputs from
each other but does nothing for the noise at 1 kHz or in the 0.5 to 500 Hz
band, which device area sets.

## Results

The figures below come from `.ci/run` on a fresh clone of commit 3615bf1
(signoff 1.6c, ngspice 45), which ran `signoff run` on every configuration
in `signoff/` in 16 minutes, side by side with a second clone run without
`../shared`, which was green too. Every bench of `signoff/rolvane.toml`
simulates the six cells from their extracted netlists (Magic, capacitance
only), so signoff marks every row "met" and names no cell as simulated from
its schematic. What stays estimated is the wiring between the cells: the
seven routes of `spice/rolvane.spice` carry 5 to 30 fF each, at 0.1 fF per
um of metal2 on a floorplan that is not drawn yet. Rows marked trimmed use
the code that the bench's own search finds at 27 C and 1.8 V (15 at tt, 23
at ss_cold and 5 at ff_hot).

| row | limit | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|
| 1. noise_1k, output current noise at 1 kHz, worst output (trimmed) | at most 3.0 | 1.929 | 1.736 | 2.188 | pA/rtHz |
| 2. compliance, current change for 0.4 to 1.3 V out at 1.62 V (trimmed) | at most 1.0 | 0.037 | 0.050 | 0.067 | % |
| 3. supply, current change for 1.62 to 1.98 V (trimmed) | at most 0.5 | 0.089 | 0.091 | 0.091 | % |
| 4. trim_mean, mean error after trim at 27 C | at most 3.0 | 1.28 | 0.76 | 0.59 | % |
| 5. match_1 to match_8, deviation from the mean, sigma of 50 samples | at most 0.5 | 0.093 to 0.118 | | | % |
| 6. settle, 10 us ramp, worst of -20, 27 and 85 C (trimmed) | at most 5 | 0.035 | 0.034 | 0.037 | ms |
| 7. idd, supply current less the outputs | at most 50 | 44.4 | | | uA |
| function_tt_low and function_tt_high, outputs at code 16 | 4.75 to 5.25 | 5.075 | | | uA |
| function_low and function_high, outputs at code 16 | 2.5 to 10 | 5.075 | 3.457 | 8.005 | uA |
| startup_slow, least output 5 ms after a 10 ms ramp, worst of three temperatures | at least 2.5 | 4.09 | 4.16 | 4.12 | uA |
| startup_idle, start-up supply current once running | at most 100 | 52.7 | 39.3 | 68.4 | nA |
| supply_ss_hot, row 3 at ss and 85 C (own row) | at most 0.5 | | 0.103 | | % |
| headroom, least VDS - VDSAT of the saturated devices (trimmed, own row) | at least 50 | 72.0 | 63.9 | 66.4 | mV |
| headroom_ss_hot, headroom at ss and 85 C (own row) | at least 50 | | 52.1 | | mV |
| trim_mean_samples, row 4 in each of 30 mismatch samples (own row) | at most 3.0 | 1.55 | | | % |
| startup_slow_samples, startup_slow at -20 C in each of 30 mismatch samples (own row) | at least 2.5 | 4.07 | | | uA |
| model_agreement, Verilog-A model fitted at the corner against the transistors over all 32 codes at 27 C and 1.8 V (worst at code 0) | at most 1.0 | 0.040 | | | % |
| model_defaults, the model's shipped defaults against the transistors, the same 32 codes (own row) | at most 1.0 | 0.040 | | | % |
| noise_integrated, 0.5 to 500 Hz, worst output (stretch) | at most 0.15 | 0.116 | 0.101 | 0.137 | nA rms |

Every cell is now made of whole units, the trim of 1.41/4.22 res_high_po
units throughout, and its fixed part of 12.5 units lies between the designed
12.43 and the next whole count. Code 16 now gives 5.075 uA at tt, 1.5% over
the design centre, so tt trims to code 15, whose 1.28% error is under half a
step. The least headroom is now the PMOS cascode bias's NMOS string at ss and
85 C, 52.1 mV, against 63.3 mV in the previous CI run (commit ffe1ed9).
Headroom runs at ss_cold with the reference, or the trim, simulated from its
schematic give the same 52.05 mV, so the drop came with the trim's new
units and not with the drawing. At the two slow crossings at 85 C it is
52.1 mV (ss_hot) and 51.7 mV (ss_cold_res_low). At ss_cold (-20 C) the
least is output 1's sink string (63.9 mV), and at tt and ff_hot the PMOS
mirror devices (72.0 and 66.4 mV).

The verdict of that run for `signoff/rolvane.toml` is SIGNOFF PASS, with both
of its planted faults caught, each on the drawn cell: the start-up injector
with its gate on VSS draws 15.8 to 27.8 uA against startup_idle's 100 nA, and
the slip in a trim segment moves model_agreement to 10.26%. The same run
signed off each drawn cell alone, with SIGNOFF PASS for all six and every
layout slip caught: LVS caught the sink string wired to its neighbour's drain
track, and the GDS test caught the swapped sink rows, the swapped PMOS units
of the reference and the exchanged trim segments.

| configuration | row | limit | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| signoff/rolvane_ref.toml | ref_ratio, IM against twice IB, RS a kit res_high_po of the trim's code-16 resistance | at most 0.1 | 0.009 | 0.014 | 0.007 | % |
| signoff/rolvane_ref.toml | ref_im, IM into 0.63 V with that RS | 6.5 to 16.5 | 10.03 | 6.86 | 15.77 | uA |
| signoff/rolvane_trim.toml | trim_table, R(code) / R(0) against the designed ratio, all 32 codes | at most 0.5 | 0.174 | 0.157 | 0.211 | % |
| signoff/rolvane_filter.toml | filter_corner, corner with 50 pF of sink gates against kit devices in the same run | at most 1.0 | 0.754 | 0.739 | 0.769 | % |
| signoff/rolvane_filter.toml | filter_drop, DC drop with 10 nA drawn from VBN | at most 100 | 39.6 | 43.8 | 35.2 | uV |
| signoff/rolvane_startup.toml | startup_inject, injection with VBP at VDD, least of -20, 27 and 85 C | at least 1.0 | 26.9 | 16.9 | 39.3 | uA |
| signoff/rolvane_startup.toml | startup_hold_idle, supply current with VBP running, most of -20, 27 and 85 C | at most 100 | 59.2 | 41.9 | 80.5 | nA |
| signoff/rolvane_array.toml | array_ratio, each output against half the master's current, 0.4 to 1.3 V out | at most 1.0 | 0.055 | 0.077 | 0.041 | % |
| signoff/rolvane_casbias.toml | sink_margin, sink drain voltage over its saturation edge, least over 4 to 6.5 uA | 50 to 100 | 69.6 | 62.9 | 76.1 | mV |

Magic counts the filter's metal4 top plates over the metal3 bottom plate as
0.46 pF of wiring besides the MIM devices, which is why the drawn filter's
corner sits 0.75% under the kit devices'. Every row at the corner crossings
in [doc/crossings.rst](doc/crossings.rst) is met on the drawn cells (`make
crossings` on commit e945b26). The trimmed figures over 200 mismatch samples
in [doc/mismatch.rst](doc/mismatch.rst) were run before the reference,
start-up, trim and filter were repaired and drawn, and have not been run
again.

### Noise by block

The noise bench also prints each block's share of the worst output, at 1 kHz
(`share_BLOCK_1k_pa`) and over 0.5 to 500 Hz (`share_BLOCK_band_na`). The
blocks add up in power to the output's total. The trim resistor is RS, so it
counts with the reference core, and the PMOS pair that feeds IB counts with
the cascode bias. The master holds its four sink strings and four cascodes,
and the output holds the worst output's own two strings and two cascode
halves. The figures below are those of the CI run above. The eight outputs
agree to many digits, so which one counts as the worst (output 7 here) is a
matter of rounding.

| block | 1 kHz, tt | ss_cold | ff_hot | band, tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| reference core and trim resistor | 1.337 | 1.188 | 1.544 | 0.0673 | 0.0576 | 0.0817 |
| PMOS mirror output to IM | 0.478 | 0.447 | 0.521 | 0.0168 | 0.0162 | 0.0179 |
| master | 0.724 | 0.650 | 0.815 | 0.0536 | 0.0468 | 0.0622 |
| output sink and cascode | 1.024 | 0.920 | 1.152 | 0.0758 | 0.0662 | 0.0880 |
| filter | 0.368 | 0.363 | 0.373 | 0.0082 | 0.0081 | 0.0083 |
| cascode bias | 0.001 | 0.001 | 0.001 | below 0.0001 | below 0.0001 | below 0.0001 |
| start-up | below 0.001 | below 0.001 | 0.007 | below 0.0001 | below 0.0001 | 0.0002 |
| rest (other outputs, dummies, load pairs) | 0.001 | 0.001 | 0.001 | below 0.0001 | below 0.0001 | below 0.0001 |
| total | 1.929 | 1.736 | 2.188 | 0.1162 | 0.1011 | 0.1367 |
| shared by every output (all but the output and the rest) | 1.635 | 1.472 | 1.860 | 0.0880 | 0.0764 | 0.1046 |
| the output's own | 1.024 | 0.920 | 1.152 | 0.0758 | 0.0662 | 0.0880 |

The 1 kHz columns are in pA/rtHz and the band columns in nA rms. The
reference core leads at 1 kHz, and over the band the output's own sinks lead
just ahead of the reference core. The filter's share is its resistor's own
noise, passed undivided because its corner is near 0.6 MHz.

The shared part reaches every output fully correlated, while each output's
own part is independent of the others. A matched input pair rejects its tail
current's noise as common mode, because the tail splits equally between the
two sides, so only the pair's mismatch turns a tail's noise into input noise.
Where two outputs bias the two sides of a differential stage, the shared
part moves both sides together and cancels, and only the two own parts add,
1.45 pA/rtHz at 1 kHz at tt (1.024 times the square root of two). The split,
not the total, is the figure to budget.

## Drawn generator

Every cell is drawn by a short klayout.db script in `layout/`: shared
primitives in `layout/primitives.py`, one function a cell, and one field
function (`layout/field.py`) that draws a table of matched units with their
dummies, gate bars and tap rails. The sink field, the reference's core pair
and its PMOS row are all drawn by it from the tables in `layout/placement.py`.
`make layout` writes the six GDS files under `build/gds/`, and
`make pictures` renders them into `doc/layout/`.

| cell | drawn as | size | area |
|---|---|---|---|
| rolvane_ref | MN1 and MN2 in a 3 x 9 field of 20/15 units in common centroid, dummy columns at the ends; the core cascodes beside; the seventeen 16/20 PMOS units in one row in one n-well, each group centred on the row, with their cascodes above in the same order | 453.1 x 139.8 um | 63,322 um2 |
| rolvane_trim | one row of 27 equal res_high_po units and two end dummies over the five switches, each sixteen 10/0.18 fingers | 69.5 x 31.1 um | 2,158 um2 |
| rolvane_filter | six 29 x 29 um MIM pieces in a 2 x 3 block on one bottom plate, the series resistor beside | 98.9 x 63.7 um | 6,303 um2 |
| rolvane_startup | the ten pull-down strings of ten gates in pairs under shared gate bars, the PMOS devices in one n-well, the hold capacitor beside | 209.1 x 34.4 um | 7,181 um2 |
| rolvane_casbias | the level string under the diode's gate bar | 76.0 x 27.6 um | 2,095 um2 |
| rolvane_array | a 4 x 5 field of sink strings with dummies all round, the cascode row above | 368.4 x 207.5 um | 76,418 um2 |
| total | | | 157,477 um2 |

The reference is larger than the plan's 40,000 um2 because the PMOS row of
nineteen units sets its width and three core rows, the fewest that give MN1
and MN2 one centroid, set its height. The start-up's hundred 0.45/20
pull-down devices make it nine times the plan's figure, which predates them.

In the array, the master's four strings take the centre column and each
output's two strings sit point-symmetrically about the field's centre, so
every output shares the master's centroid. In the reference, MN1's three
strings are five neighbouring units in a row, the outer two mirrored through
the field's centre and the third on the centre row, and MN2's twelve units
fill the rest. The PMOS row puts nbias_source in the centre, mirror2 as the
mirror image of mirror1, and IM's and IB's units symmetric about the centre.
The trim's units run in the order of its table, fixed part first, and every
piece of it is the same 1.41/4.22 unit, the fixed part twelve in series with
a parallel pair. The master's diode and the cascode bias's diode are joined
at the top level, so each cell extracts on its own.

![drawn reference](doc/layout/rolvane_ref.png)
![drawn array](doc/layout/rolvane_array.png)

The pictures of the other cells are in `doc/layout/`.

Each cell has its own configuration of kind analog in `signoff/` (tt,
ss_cold and ff_hot): DRC in KLayout and Magic, LVS, extraction with
capacitance, and rows on the cell alone. No sign-off check sees placement or
junctions, so two tests of our own read the drawing. `tests/test_gds.py`
extracts devices and nets from the GDS with the klayout module, and checks
every output's centroid against the master's, MN1's against MN2's, each PMOS
group's against its row's centre, the trim row's order and every dummy.
`tests/test_junctions.py` extracts every cell with `signoff extract` and
compares each MOS size's drain and source junctions with the schematic's,
which netgen drops before it compares. Two planted layout slips that keep
every net (two sink rows swapped, two PMOS units of the reference swapped)
pass DRC and LVS and must fail the GDS test. Two trim segments exchanged in
the row must fail it too (LVS also sees that one), and a sink string wired to
its neighbour's drain track must fail LVS.

## Ports

| port | kind | function |
|---|---|---|
| OUT1 to OUT8 | analog sink | 5 uA each, compliance 0.4 to 1.3 V |
| T0 to T4 | static input | trim code, T4 is the MSB; a high pin is tied to VDD; code 16 is the design centre |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate tie |

A higher code shorts more of the reference resistor and gives more current.
One LSB is 1.55% of the nominal resistor, about 2.8% of the current.

## Using it

The circuit is hand-written SPICE in `spice/`, one subcircuit a file, with
`spice/rolvane.spice` holding the top level and the estimated loads of the
routes between the cells. The
benches are plain ngspice decks in `benches/`, each loading every output with
the amplifier input pair of `benches/amp_pair.spice`. The measurement code
that reads the files the benches write is the Python package `rolvane/`.

Run the generator at typical and print its eight currents, supply current
and noise:

    make typical

Draw the six cells into `build/gds/` (the GDS is built, never committed),
and render their pictures into `doc/layout/`:

    make layout
    make pictures

Compile the Verilog-A model into `build/rolvane.osdi` with OpenVAF:

    make model

Run the tests (the junction test extracts every drawn cell, so it needs the
GDS and `signoff`):

    make test

The whole sign-off, as CI runs it, is `make signoff`.

Six runs stay outside CI. `make crossings` runs every bench that judges a
row once at each corner crossing of `crossings/rolvane_crossings.toml`, and
the start-up benches at sf and fs at 85 C. `make mismatch` runs the trimmed
benches over 200 mismatch samples at tt with seed 1, then prints each
figure's mean, sigma and worst sample. `make datasheet` runs the datasheet's
curves and redraws its plots in `doc/plots/` (it needs matplotlib), and
`make trim-temperature` sweeps every trim code over temperature on the model
fitted at each corner. `make model-defaults` rewrites the model's defaults
from one tt run, and `make model-noise` compares the model's noise with the
transistors' at the three corners. All write under `build/` unless `OUT` is
given, and `JOBS` sets the simulations each bench runs at once.

## The model in a top-level simulation

`model/rolvane.va` is a Verilog-A model of the whole generator for system
simulations: eight sinks set by the trim pins, the temperature, the supply
and each output's voltage, with the generator's noise (one source shared by
the eight outputs and one of each output's own, both scaled with the current
so the relative noise holds). Build it with `make model`,
load `build/rolvane.osdi` in ngspice 45 and place it with the top level's
port order:

    * in .spiceinit: osdi build/rolvane.osdi
    .model rolvane_model rolvane
    Nbias out1 out2 out3 out4 out5 out6 out7 out8 t0 t1 t2 t3 t4 vdd vss rolvane_model

Tie a high trim pin to VDD and a low one to VSS. The defaults are the fit at
tt, and the model bench simulates them as shipped (row model_defaults).
After a change to the circuit, `make model-defaults` rewrites them from one
tt run of the model and noise benches, and `make model-noise` compares the
model's noise with the transistors' at tt, ss_cold and ff_hot.
[doc/model.rst](doc/model.rst) gives the equations, every parameter, how to
refit, the agreement figures and what the model leaves out (start-up,
capacitance, mismatch and the noise spectrum below about 1 Hz).

## Tools

The project needs ngspice 45, OpenVAF for the Verilog-A model, the SKY130 PDK
under `$PDK_ROOT`, Python 3 with numpy, scipy and pytest, the klayout Python module (`make layout` runs
`$PYTHON_EXE`, or `python3` where none is named), and `signoff`, the sign-off
command of this workplace, which runs Magic, netgen and KLayout for the drawn
cells. `signoff run` simulates every bench at the corners of
`signoff/rolvane.limits.toml` and holds each figure to its row. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

## Documents

- [doc/datasheet.rst](doc/datasheet.rst): the datasheet, with the results
  table, the main curves and the trim against temperature.
- [doc/design_review.rst](doc/design_review.rst): the faults found in the plan
  and the test or run that covers each.
- [doc/crossings.rst](doc/crossings.rst): every row at the corner crossings
  that the specification's ranges allow.
- [doc/mismatch.rst](doc/mismatch.rst): the trimmed figures over 200 mismatch
  samples at tt, on the circuit before the current repairs.
- [doc/failures.rst](doc/failures.rst): the design failures met so far, with
  their causes and fixes.
- [doc/model.rst](doc/model.rst): the Verilog-A model, how it is fitted,
  its agreement with the transistors and how to place it in a top-level
  simulation.
