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

The figures below come from `.ci/run` on a fresh clone of commit ffe1ed9
(signoff 1.6c, ngspice 45), which ran `signoff run` on every configuration
in `signoff/` in 10 minutes. Every bench of `signoff/rolvane.toml` simulates
the output array and the cascode bias from their extracted netlists (Magic,
capacitance only) and the reference, start-up, trim and filter from their
schematics, with estimated loads on the wires between those four. Because
four blocks have no layout, signoff marks each of these rows "met on the
schematic". Rows 1, 2 and 5 are set by the drawn array and cascode bias,
whose extracted netlists they simulate. Rows marked trimmed use the code that
the bench's own search finds at 27 C and 1.8 V (16 at tt, 23 at ss_cold and
6 at ff_hot).

| row | limit | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|
| 1. noise_1k, output current noise at 1 kHz, worst output (trimmed) | at most 3.0 | 1.946 | 1.726 | 2.202 | pA/rtHz |
| 2. compliance, current change for 0.4 to 1.3 V out at 1.62 V (trimmed) | at most 1.0 | 0.037 | 0.051 | 0.069 | % |
| 3. supply, current change for 1.62 to 1.98 V (trimmed) | at most 0.5 | 0.064 | 0.090 | 0.092 | % |
| 4. trim_mean, mean error after trim at 27 C | at most 3.0 | 0.33 | 0.74 | 1.07 | % |
| 5. match_1 to match_8, deviation from the mean, sigma of 50 samples | at most 0.5 | 0.095 to 0.111 | | | % |
| 6. settle, 10 us ramp, worst of -20, 27 and 85 C (trimmed) | at most 5 | 0.035 | 0.034 | 0.037 | ms |
| 7. idd, supply current less the outputs | at most 50 | 43.9 | | | uA |
| function_tt_low and function_tt_high, outputs at code 16 | 4.75 to 5.25 | 5.016 | | | uA |
| function_low and function_high, outputs at code 16 | 2.5 to 10 | 5.016 | 3.425 | 7.894 | uA |
| startup_slow, least output 5 ms after a 10 ms ramp, worst of three temperatures | at least 2.5 | 4.17 | 4.12 | 4.20 | uA |
| startup_idle, start-up supply current once running | at most 100 | 53.0 | 39.2 | 68.7 | nA |
| supply_ss_hot, row 3 at ss and 85 C (own row) | at most 0.5 | | 0.100 | | % |
| headroom, least VDS - VDSAT of the saturated devices (trimmed, own row) | at least 50 | 72.5 | 63.6 | 66.7 | mV |
| headroom_ss_hot, headroom at ss and 85 C (own row) | at least 50 | | 63.3 | | mV |
| startup_inject, start-up cell's injection with VBP at VDD, least of -20, 27 and 85 C (own row) | at least 1.0 | 26.9 | 16.9 | 39.3 | uA |
| startup_hold_idle, start-up cell's supply current with VBP running, most of -20, 27 and 85 C (own row) | at most 100 | 59.2 | 41.9 | 80.5 | nA |
| trim_mean_samples, row 4 in each of 30 mismatch samples (own row) | at most 3.0 | 1.22 | | | % |
| startup_slow_samples, startup_slow at -20 C in each of 30 mismatch samples (own row) | at least 2.5 | 4.12 | | | uA |
| model_agreement, Verilog-A model fitted at the corner against the transistors over all 32 codes at 27 C and 1.8 V (worst at code 0) | at most 1.0 | 0.051 | | | % |
| model_defaults, the model's shipped defaults against the transistors, the same 32 codes (own row) | at most 1.0 | 0.051 | | | % |
| noise_integrated, 0.5 to 500 Hz, worst output (stretch) | at most 0.15 | 0.118 | 0.100 | 0.138 | nA rms |

The headroom bench prints the least margin of each group too. At ss and 85 C
the least is the PMOS cascode bias's NMOS string (63.3 mV), at ss_cold the
sink strings of output 1 (63.6 mV), and at tt and ff_hot the PMOS mirror
devices (72.5 and 66.7 mV).

The verdict of that run for `signoff/rolvane.toml` is SIGNOFF PASS, with both
of its planted faults caught: the start-up injector with its gate on VSS
draws 15.8 to 27.8 uA against startup_idle's 100 nA, and the slip in a trim
segment moves model_agreement to 10.2%. The same run signed off each drawn
cell alone from its extracted netlist, with SIGNOFF PASS for both. In the
array's configuration LVS caught the string wired to its neighbour's drain
track, and the GDS test caught the swapped rows.

| configuration | row | limit | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|---|
| signoff/rolvane_array.toml | array_ratio, each output against half the master's current, 0.4 to 1.3 V out | at most 1.0 | 0.055 | 0.077 | 0.041 | % |
| signoff/rolvane_casbias.toml | sink_margin, sink drain voltage over its saturation edge, least over 4 to 6.5 uA | 50 to 100 | 69.6 | 62.9 | 76.1 | mV |

The rows and their reasons at the corner crossings are in
[doc/crossings.rst](doc/crossings.rst). The trimmed figures over 200
mismatch samples in [doc/mismatch.rst](doc/mismatch.rst) were run on the
circuit before the repairs of the reference and start-up and have not been
run again.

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
| reference core and trim resistor | 1.349 | 1.181 | 1.554 | 0.0683 | 0.0570 | 0.0827 |
| PMOS mirror output to IM | 0.481 | 0.445 | 0.523 | 0.0170 | 0.0161 | 0.0180 |
| master | 0.730 | 0.646 | 0.820 | 0.0545 | 0.0464 | 0.0630 |
| output sink and cascode | 1.032 | 0.914 | 1.160 | 0.0770 | 0.0656 | 0.0891 |
| filter | 0.371 | 0.361 | 0.376 | 0.0083 | 0.0081 | 0.0084 |
| cascode bias | 0.001 | 0.001 | 0.001 | below 0.0001 | below 0.0001 | below 0.0001 |
| start-up | below 0.001 | below 0.001 | 0.007 | below 0.0001 | below 0.0001 | 0.0002 |
| rest (other outputs, dummies, load pairs) | 0.001 | 0.001 | 0.001 | below 0.0001 | below 0.0001 | below 0.0001 |
| total | 1.946 | 1.726 | 2.202 | 0.1180 | 0.1001 | 0.1383 |
| shared by every output (all but the output and the rest) | 1.650 | 1.464 | 1.872 | 0.0894 | 0.0757 | 0.1058 |
| the output's own | 1.032 | 0.914 | 1.160 | 0.0770 | 0.0656 | 0.0891 |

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
1.46 pA/rtHz at 1 kHz at tt (1.032 times the square root of two). The split,
not the total, is the figure to budget.

## Drawn core

The output array and the cascode bias are drawn by `layout/core.py` with
the klayout module, from one placement table in `layout/placement.py`. The
array is a 4 x 5 field of sink strings with a column of dummies at each end
and a strip of dummies under and over it, so every output string has a
neighbour on each side. The master's four strings take the centre column, and
each output's two strings sit point-symmetrically about the field's centre,
so every output shares the master's centroid. The cascode row above holds
twenty halves in the same order, with a dummy at each end. One p+ guard ring
surrounds the field, and tap strips under every row join it. The cascode bias
is a separate cell with its own p+ tap, and its level device is one string of
three 15/15 devices drawn under the diode's gate bar. The master's diode and
the cascode bias's diode are joined at the top level, so each cell extracts
on its own.

![drawn array](doc/layout/rolvane_array.png)

| cell | size | area |
|---|---|---|
| rolvane_array | 368.4 x 207.5 um | 76,418 um2 |
| rolvane_casbias | 76.0 x 27.6 um | 2,095 um2 |

`signoff/rolvane_array.toml` and `signoff/rolvane_casbias.toml` sign off each
cell alone: DRC in KLayout and Magic, LVS, extraction with capacitance, and
one row on the cell's own bench (each output against half the master's
current, and the sink drain's margin over its saturation voltage from 4 to
6.5 uA). Every bench of `signoff/rolvane.toml` simulates the two extracted
cells, with the reference, start-up, trim and filter from their schematics.
No sign-off check sees placement, so `tests/test_gds.py` builds the array,
extracts its devices and nets from the GDS with the klayout module, and
checks each output's centroid against the master's, the master's column and
every dummy's place and terminals. A planted patch that swaps two drawn rows
passes DRC and LVS and must fail that test. The picture is generated by
`$PYTHON_EXE doc/render_layout.py`.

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
wires between undrawn blocks. The
benches are plain ngspice decks in `benches/`, each loading every output with
the amplifier input pair of `benches/amp_pair.spice`. The measurement code
that reads the files the benches write is the Python package `rolvane/`.

Run the generator at typical and print its eight currents, supply current
and noise:

    make typical

Draw the output array and the cascode bias into `build/gds/` (the GDS is
built, never committed):

    make layout

Compile the Verilog-A model into `build/rolvane.osdi` with OpenVAF:

    make model

Run the tests:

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
