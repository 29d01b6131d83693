# Rolvane

Rolvane is a low-noise, constant-gm bias current generator on SKY130 for the
input pairs of ECG and EEG amplifiers. It sinks 5 uA into each of eight
cascoded outputs, and each output is meant to feed the tail of one amplifier
input pair. It runs from 1.62 to 1.98 V between -20 and 85 C on 1.8 V
devices, res_high_po resistors and cap_mim_m3_1 capacitors, and has no
logic: five static trim pins set the reference resistor. Four cascoded
sourcing outputs serve PMOS input pairs at 5 uA, and with the static RANGE
pin high they give 1 uA each to bias electrodes.

A beta-multiplier reference sets the current through the trimmed resistor RS.
A PMOS mirror copies it into a master branch, and the master's gate voltage
reaches the eight sinks through an RC filter. A wide-swing cascode bias holds
every sink's drain at the same voltage with about 2VON of headroom, so each
output keeps its current from 0.4 to 1.3 V. The sourcing outputs copy the
reference's PMOS gate directly, ten legs each, eight of which RANGE turns
off. The outputs' noise at 1 kHz, their main figure, is set by device area.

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

     rolvane_source
      feed at VBN and VCASC ──► PMOS wide-swing cascode bias ──► VCASCP
      4 x (10 PMOS legs at VBP, 8 of them on VBP_SW switched by RANGE,
           cascodes at VCASCP) ──► SRC1 .. SRC4
```

## Ports

The top subcircuit is `rolvane` in `spice/rolvane.spice`, with its pins in
this order:

    .subckt rolvane OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 OUT8 T0 T1 T2 T3 T4 VDD VSS SRC1 SRC2 SRC3 SRC4 RANGE

| port | kind | function |
|---|---|---|
| OUT1 to OUT8 | analog sink | 5 uA each after trim, 0.4 to 1.3 V |
| T0 to T4 | static input | trim code, T4 the MSB; tie a high pin to VDD and a low one to VSS |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate tie |
| SRC1 to SRC4 | analog source | 5 uA each after trim (1 uA with RANGE high), 0.2 V to VDD - 0.5 V |
| RANGE | static input | low (VSS) for 5 uA, high (VDD) for 1 uA on every SRC output; set with the trim pins |

RANGE is static like the trim pins. Changing it while the generator runs
disturbs every output: the fall back to the 5 uA range moves the sinks by
about 40% for 25 us (datasheet). The sinks have no range.

A higher code shorts more of RS and gives more current. Code 16 is the
design centre, and one code moves the current by 2.0 to 3.7%. A part is
trimmed once at 27 C and 1.8 V to the code whose eight-output mean is
nearest 5 uA. The current is not constant over temperature: a part trimmed
at 27 C gives about 4.1 uA at -20 C and 6.0 uA at 85 C at tt (datasheet,
`make datasheet` on commit cc13f37).

## Results

The figures come from `.ci/run` on a fresh clone of commit 651f12b (signoff
1.6c, ngspice 45), whose `signoff run` gave SIGNOFF PASS for the generator
and for each of the seven drawn cells. Every bench simulates the seven cells
from their extracted netlists (Magic, capacitance only). Only the routes between
the cells carry estimated loads, in `spice/rolvane.spice`, until the top
cell is drawn. Trimmed rows use the code that the bench's own search finds at
27 C and 1.8 V (15 at tt, 23 at ss_cold and 5 at ff_hot). The corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high resistors and capacitors)
and ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors).

| row | limit | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|---|
| 1. noise_1k, output current noise at 1 kHz, worst output (trimmed) | at most 3.0 | 1.927 | 1.731 | 2.185 | pA/rtHz |
| 2. compliance, current change for 0.4 to 1.3 V out at 1.62 V (trimmed) | at most 1.0 | 0.037 | 0.050 | 0.067 | % |
| 3. supply, current change for 1.62 to 1.98 V (trimmed) | at most 0.5 | 0.135 | 0.157 | 0.113 | % |
| 4. trim_mean, mean error after trim at 27 C | at most 3.0 | 1.37 | 0.61 | 0.57 | % |
| 5. match_1 to match_8, deviation from the mean, sigma of 50 samples | at most 0.5 | 0.097 to 0.126 | | | % |
| 6. settle, 10 us ramp, worst of -20, 27 and 85 C (trimmed) | at most 5 | 0.033 | 0.063 | 0.033 | ms |
| 7. idd, supply current less the twelve outputs | at most 50 | 46.9 | | | uA |
| function_tt_low and function_tt_high, outputs at code 16 | 4.75 to 5.25 | 5.070 | | | uA |
| function_low and function_high, outputs at code 16 | 2.5 to 10 | 5.070 | 3.452 | 7.997 | uA |
| startup_slow, least output 5 ms after a 10 ms ramp, worst of three temperatures | at least 2.5 | 4.08 | 4.16 | 4.12 | uA |
| startup_idle, start-up supply current once running | at most 100 | 52.7 | 39.3 | 68.4 | nA |
| headroom, least VDS - VDSAT, production code and two codes either side | at least 50 | 65.5 | 60.5 | 65.9 | mV |
| headroom_ss_hot, the same at ss and 85 C, and its least over 30 mismatch samples | at least 50 | | 74.5, 70.4 | | mV |
| loop_gain, the reference's largest loop gain over 1 Hz to 1 GHz | at most 0.8 | 0.494 | 0.476 | 0.514 | V/V |
| model_agreement and model_defaults, model against transistors over all 32 codes at 27 C and 1.8 V | at most 1.0 | 0.038 | | | % |
| model_noise_codes, model's noise at 1 kHz against transistors at codes 0, 15 and 31 | at most 10 | 3.76 | | | % |
| noise_integrated, 0.5 to 500 Hz, worst output (stretch) | at most 0.15 | 0.116 | 0.101 | 0.137 | nA rms |
| src_function_tt_low and src_function_tt_high, sources at code 16 | 4.75 to 5.25 | 5.004 | | | uA |
| src_function_low and src_function_high, sources at code 16 | 2.5 to 10 | 5.004 | 3.423 | 7.824 | uA |
| range_ratio, 5 I(1 uA range) against I(5 uA range), worst source, code 16 | at most 1.0 | 0.024 | 0.010 | 0.013 | % |
| src_noise_1k, source noise at 1 kHz, worst source (trimmed) | at most 3.0 | 1.455 | 1.295 | 1.653 | pA/rtHz |
| src1ua_noise_1k, the same in the 1 uA range | at most 1.4 | 0.374 | 0.341 | 0.417 | pA/rtHz |
| src_compliance, current change for 0.2 V to VDD - 0.5 V at 1.62 V (trimmed) | at most 1.0 | 0.127 | 0.106 | 0.453 | % |
| src_supply, current change for 1.62 to 1.98 V (trimmed) | at most 0.5 | 0.091 | 0.103 | 0.076 | % |
| src_settle and src1ua_settle, 10 us ramp, worst of -20 and 85 C, both ranges (trimmed) | at most 5 | 0.032 | 0.061 | 0.032 | ms |
| src_match and src1ua_match, deviation from the four-source mean, sigma of 50 samples | at most 0.5 and 1.0 | 0.066 to 0.088, 0.177 to 0.215 | | | % |
| model_src_agreement, model against transistors, every source, 32 codes and the 1 uA range | at most 1.0 | 0.046 | | | % |

Rows 1 to 7 are the specification's, and the src and range rows are the
project's own for the sourcing outputs. The model rows compare the Verilog-A
model with the extracted transistors, and every other figure is the
extracted layout's. The noise at 1 kHz has a part that every output shares
(the reference, the PMOS mirror, the master and the filter) and a part of
each output's own. Where two outputs bias the two sides of one differential
stage, the shared part cancels and only the two own parts add. The split,
each cell's own rows, the drawn cells and the curves are in the datasheet.

## Simulating it

Load the kit's combined model library, which sign-off uses, and the top
level. A deck that holds every output at 0.85 V at code 16:

    * Rolvane at code 16, every sink into 0.85 V and every source into 0.6 V
    .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
    .include spice/rolvane.spice

    Xbias out1 out2 out3 out4 out5 out6 out7 out8 0 0 0 0 vdd vdd 0 src1 src2 src3 src4 0 rolvane
    Vdd vdd 0 1.8
    Vout1 out1 0 0.85
    ...
    Vsrc1 src1 0 0.6
    ...

With ngspice 45 on the schematics of commit 7f4237b this deck gives
5.071 uA on each sink, 5.004 uA from each source and 46.9 uA of supply
current less the outputs. The kit's other model library,
`libs.tech/ngspice/sky130.lib.spice`, gives 5.240 and 5.169 uA in the same
deck, 3.3% more before trim. The model's defaults and every figure here come
from the combined library.

Set `num_threads=1` in `.spiceinit` for .noise, and give every output a
real load: the benches in `benches/` put an amplifier input pair
(`benches/amp_pair.spice`) on each one. The cells in `spice/` are the
schematics. Sign-off simulates the drawn cells from their extracted netlists
instead, which `make layout` and `signoff extract` produce.

## The model

`model/rolvane.va` is a Verilog-A model of the whole generator for system
simulations: the eight sink currents and the four sourcing currents against
the trim pins, RANGE, temperature, supply and each output's voltage, and the
noise of each output as a shared and an own part. Compile it with `make
model` (OpenVAF), and place it in ngspice 45 with the top level's pin order:

    * in .spiceinit: osdi build/rolvane.osdi
    .model rolvane_model rolvane
    Nbias out1 out2 out3 out4 out5 out6 out7 out8 t0 t1 t2 t3 t4 vdd vss src1 src2 src3 src4 range rolvane_model

Its defaults are fitted at tt on the combined library. It leaves out the
start-up, the capacitances, mismatch and the noise below about 1 Hz;
[doc/model.rst](doc/model.rst) gives its equations, its agreement with the
transistors and how to refit it.

## Building and testing

Two commands cover the usual use. `make typical` runs the generator at tt
and prints its eight currents, supply current and noise, each with the trim
code it was taken at. `make test` runs the project's tests, some of which
read and extract the drawn cells:

    make typical
    make test

Both draw the cells into `build/gds/` first (GDS is built, never
committed), and `make typical` compiles the model too. The whole sign-off, as CI runs it, is `make
signoff` for the generator and `signoff run signoff/CELL.toml` for each
drawn cell. The runs outside CI (crossings, mismatch, datasheet curves,
model refit) are make targets described in the documents that record them.

## Tools

The project needs ngspice 45, OpenVAF, the SKY130 PDK under `$PDK_ROOT`,
Python 3 with numpy, scipy and pytest, the klayout Python module (`make
layout` runs `$PYTHON_EXE`, or `python3` where none is named), matplotlib for
the datasheet's plots, and `signoff`, the sign-off command of this
workplace, which runs Magic, netgen and KLayout for the drawn cells and
ngspice for the benches. `signoff run` holds every figure to its row at every
corner. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which also lists the work not built yet.

## Documents

- [doc/datasheet.rst](doc/datasheet.rst): the design, every result with its
  source, the noise split, the drawn cells and the main curves.
- [doc/model.rst](doc/model.rst): the Verilog-A model.
- [doc/crossings.rst](doc/crossings.rst): every row at the corner crossings
  that the specification's ranges allow, and the trim on an RC extraction.
- [doc/mismatch.rst](doc/mismatch.rst): the trimmed figures over mismatch
  samples at tt.
- [doc/design_review.rst](doc/design_review.rst): the faults found in the
  plan and the test or run that covers each.
- [doc/failures.rst](doc/failures.rst): the design failures met so far, with
  their causes and fixes.
