Design failures
===============

Each note gives what failed, its cause and the fix. Figures are from scratch
runs of the block on its own at the kit's corners unless a bench is named.

Core cascode bias
-----------------

The first core took its NMOS cascode gate (VBNC) from a single long diode.
At 85 C the drop across RS grows with the current while the diode's voltage
falls, so MN2 and its cascode left saturation. Supply sensitivity of IM
reached 2.3% at ff and 85 C and 4.7% at ss, 85 C and 1.62 V, and the small
diode's flicker noise reached the output through MN2's low output resistance.
The diode is now a copy of the core cascodes at their current density and
sits on a res_high_po resistor (RB) carrying a copy of the core current, so
the core drains follow the drop across RS. MN2's margin over its saturation
voltage is 50 to 80 mV at every corner.

Core noise
----------

With 10 uA a side, a 400 um2 PMOS mirror and an 800 um2 MN1, the reference
alone gave 2.1 pA/rtHz at each output (4.2 pA/rtHz on the 10 uA IM), above
its 1.5 pA share. The loop gain near 0.5 doubles the noise of the diode-side
PMOS, which was the largest part, mostly thermal. The core now runs at
12.5 uA a side with a 1600 um2 PMOS mirror at W/L 4 and a 1620 um2 MN1. The
reference and IM give 1.6 pA/rtHz at each output at tt.

Supply sensitivity of the reference
-----------------------------------

With L = 2 cascodes the core current still moved 0.22 to 0.36% over the
supply range. The PMOS mirror devices sat within 30 mV of saturation and the
cascode over MN1's diode side saw the whole supply change, which moved the
mirror's drain voltages apart by 2 mV. Both mirrors' cascodes are now
L = 4 and the PMOS cascode bias diode is longer, which puts the mirror drains
0.4 V under VDD. The change is now 0.03 to 0.06% at every corner.

Compliance at ff and 85 C
-------------------------

With the level device ML at a quarter of the sink's width, the sinks' drain
sat at 0.40 V at ff and 85 C with the hot current, and the output cascode was
in triode at 0.4 V out. ML is now 14 um wide instead of 8 um, which lowers the
sinks' drain by about 0.1 V and keeps both the sink and its cascode saturated.

Trim switch resistance
----------------------

The first switches (W = 90 um) measured 14 Ohm at ss, -20 C and 1.62 V with
their source 0.3 V up, over 4% of an LSB. At that share the switches' change
over the supply range moves the current by a few tenths of a percent. They
are now W = 160 um, about 2% of an LSB.

Start-up after a slow power cycle
---------------------------------

After the supply was taken slowly to 0 V and back at ss and -20 C, the first
start-up left the core dead (38 pA at the outputs). VBN_REF kept 0.28 V of
charge while VBPC stayed near VDD, so the PMOS cascodes were off and VBP
floated 0.64 V under VDD with no current. The sense device took that for a
running core and held the injection off. The same dead state held for over
50 ms when the core was started with the hold node already high. A check
branch now clears the hold node while VBP is low and VBNC is not: three long
pfet_01v8_lvt in series from VBP feed a node that VBNC's own NMOS pulls low
once the core runs. It cost 15 to 32 nA of idle current before the hold
node got its pull-down. The core now
returns to the running state after dips to 0, 0.4 and 0.8 V of 1 us to
100 ms and after slow power cycles, at every corner and at -20, 27 and 85 C.

Trapezoidal ringing in the start-up bench
-----------------------------------------

With the trapezoidal rule the output currents rang by 4.4% once the time step
grew after the ramp, so the 1% settling band was never met. The start-up
bench uses Gear integration, which agrees with a 50 ns step run within 0.02%.

Flicker noise in the 0.5 to 500 Hz band
---------------------------------------

With 1024 um2 sink units (two strings of two 16/16) and a 1620 um2 MN1, the
noise integrated from 0.5 to 500 Hz was 0.164 nA rms at tt and 0.194 nA rms
at ff_hot against the stretch row's 0.15 (CI run of affde42). The band is
flicker noise, so it goes with the inverse of the gate area of the sinks, the
master and MN1. Each sink string is now three 22.5/15 devices, so a unit of
two strings is 45/45 (2025 um2), MN1 is five 60/15 in series (4500 um2), and
the casbias level device is one string of three 20/15. The noise bench gives
0.118 nA rms at tt, 0.100 at ss_cold and 0.138 at ff_hot, and 1.95 to
2.23 pA/rtHz at 1 kHz (signoff sim of the noise bench at each corner, commit
00f4201).

Substrate taps in the drawn array
---------------------------------

With the p+ guard ring as the array's only substrate tie, Magic's full rules
flagged LU.2, because n-diffusion in the middle of the field was more than
15 um from a p-tap. A p+ tap strip now runs under the VSS rail of every sink
row, with one more above the field and one on each side of the cascode row.
They and the ring are one VSS net, so there is still one substrate node.

Metal2 drops at the cascode row
-------------------------------

At a 17 um cascode pitch the metal2 drops from the cascode halves to the
drain tracks shorted onto the field's risers. The pitch is 13.3 um (12.65
to 13.9 um works), and layout/core.py stops the build when two metal2 wires
of different nets come closer than 0.3 um.

Ring corners
------------

Where two sides of the guard ring met, both placed cuts in the corner, and
the overlapping cuts broke licon.1 and ct.1. Only the bottom and top sides
put cuts in the corners now. The dummy metal plates first ran across the
ring and made it large metal (met1.3a). They now stop at the devices.

Cascode bias row with a floor only
----------------------------------

The first sink_margin row of the cascode bias had only a lower limit. A cell
with its level string open raised VCASC, gave 410 to 475 mV of margin and
passed. The row got an upper limit of 100 mV, and a level string cut to two
devices gave -7 to -17 mV and failed (both at 5 uA with the output held at
0.85 V, the bench of that time).

Ideal feed in the cascode bias bench
------------------------------------

Once the cascode bias bench swept 4 to 6.5 uA with the amplifier pair on the
output copy, its feeds were ideal current sources. With the level string
open, the feed drove VCASC to about 1e7 V, the sink margin read 78 to 118 mV
and the broken cell passed at tt and ss_cold. Both feeds now stop at VDD, as
the reference's PMOS outputs do. An open level string then gives 342 to
397 mV and fails at every corner.

Sink margin under 50 mV
-----------------------

The headroom bench found the sink strings of the master and every output
only 31 to 42 mV over their saturation edge in the whole generator (31 mV at
ss_cold), although every saturated device must keep 50 mV. The level device
of the cascode bias was 20 um wide, widened from the quarter unit (11.25 um)
for the output cascode's room at 0.4 V when hot, and that had taken the
sinks' drain too low. It is now 15 um wide. The cascode bias bench gives
62.9, 69.6 and 76.1 mV at ss_cold, tt and ff_hot over 4 to 6.5 uA, and the
compliance row at ff_hot moved from 0.084 to 0.070%, because at 0.4 V out the
cascode now leaves saturation first while the sinks stay saturated. With the
narrower device, a level string cut to two devices gives 18.6 to 19.8 mV, so
the row's floor was raised from 20 to the 50 mV that every saturated device
keeps.

Compliance sweep time under mismatch
------------------------------------

The first mismatch run of the compliance bench took about five minutes a
sample, too long for 200 samples. Under the HSPICE compatibility mode that
signoff sets, every point of the common-mode sweep fails plain Newton steps
from the previous point and falls back to gmin stepping, about a second a
point, where the same deck without that mode runs the whole sweep in 4 s.
Which device or option causes it was not found (the loads, the start-up, the
trim and the array are each ruled out). The sweep now takes 20 mV steps
instead of 5 mV, and the script's linear interpolation moves dev_pct at tt by
3e-5 of a percentage point.

Model noise below 1 Hz
----------------------

The model's two noise sources are white plus 1/f, solved from the noise
bench's 1 kHz and band figures. The transistors' flicker noise falls about
as f^-1.2, so the model reads 34% low at 0.1 Hz and 16% high at 100 Hz while
it meets both figures it was solved from. This is not fixed yet. A flicker
exponent fitted from the spectrum would close most of it.

Reverse output current at power-up
----------------------------------

At ss_cold, about 8 us after the 10 us supply ramp and just before the sinks
conduct, every output sources current for about 0.1 us (0.18 uA at most in
the datasheet's start-up curve). The drains of the sink strings (drain1 to
drain8, and the master's) sit between sinks that are still off and cascodes
whose gate VCASC is rising, so nothing but junction and wiring capacitance
holds them. In a scratch run of the start-up curve's deck at ss_cold with
those nodes saved, they rose together to about 1.6 V, above the outputs, and
as the sinks turned on the cascodes briefly conducted from drain to output
(0.17 uA at most in that run). What first lifts the master's
drain was not traced, and the swing may be partly numerical. The charge is
about 20 fC an output, and every output is within 1% of its final value by
27 us.

Cascode biases out of saturation at ss and 85 C
-----------------------------------------------

At ss, 85 C and 1.62 V (trimmed code 23) the PMOS cascode of the NMOS cascode
bias, nbias_cascode, had 0.067 V across it against a VDSAT of 0.25 V, and the
top device of the PMOS cascode bias's NMOS string, pbias_upper, 0.226 V
against 0.235 V. VDD - VBNC is only 0.49 V there, and nbias_source alone
needs 0.35 V whatever its width, so nbias_cascode was removed. VBPC sat
under the string's pinch-off because only the long diode sets it, so the
diode was widened from 1.2 to 1.5 um, which raises VBPC more hot than cold.
pbias_upper now keeps 63 mV and the mirror devices at least 65 mV there.

MN2 and its cascode across the trim range
-----------------------------------------

With nbias_cascode gone, MN2 kept only 10 to 17 mV over VDSAT at ss, -20 C
with low resistors (code 4) and 41 to 47 mV at ff and 85 C, and MN1's top
device 30 to 36 mV. RB does not follow the trim, so its drop varies 2:1
across the corners against 1.5:1 for RS, and no one RB fits both ends. The
nbias diode now runs at 24 times the core cascodes' current density (1/4 in
place of 24/4) on an RB cut from four 0.69/90 to four 0.69/40, which moves
VBNC less with the current. MN2 and its cascode keep at least 74 mV at every
corner and crossing.

Start-up hold node set by leakage
---------------------------------

The hold node was pulled low only by an off NMOS. At ff_hot with the sense
device's gate tied to VDD, the hold node sat at 1.974 V on every ramp, so the
injection was off and the core started only on its own leakage (6.07 uA at
the outputs even with the injectors removed). Which way the node went was a
race between the PMOS and NMOS leakages. It now has a conducting pull-down,
a hundred nfet_01v8 0.45/20 in series with their gates at VDD, drawn as ten
subcircuits of ten. It carries 55 nA at ff, -20 C and 1.98 V (the running
state's worst case, against 60 nA) and at 85 C sinks 54 times the sense
device's off-leakage at ff (36 nA against 0.67 nA) and 16 times at fs. With
the sense gate tied to VDD the hold node is now 12 mV at ff_hot, and the
start-up's idle current rose from 15 to 32 nA to 39 to 77 nA.

A single 0.42/20 with its gate at VDD carries 2.9 uA at tt, and the kit's
nfet_01v8 at W = 0.42 and L from 19.5 um up has no operating point at ss at
any temperature, so the string's units are 0.45/20.

Dead state after the slow ramp without nbias_cascode
----------------------------------------------------

Once nbias_cascode was removed, the start-up bench ended the 10 ms ramp in
the zero-current state at tt and -20 C, in the nominal run and in every
mismatch sample. VBP collapsed to ground while VBPC stayed at VDD, and
nbias_source, with no cascode left to block it, lifted VBNC to VDD, which the
check branch took for a running core. A 2/1 lvt device with its gate on VBP
now sits in series with the check's VBNC device, so the hold node is cleared
whenever VBP is under 0.36 to 0.49 V. VBP's lowest running level is 0.69 V.
Supply dips to 0, 0.4 and 0.8 V of 1 us to 10 ms and a slow power cycle now
return to the running current at ss -20 C, ss 85 C, tt, ff 85 C and
ff -20 C (scratch runs); the old start-up on the new reference did not.

Start-up cell bench blind to the pull-down
------------------------------------------

The first startup_hold bench held VBN_REF and VBNC at ground in its
injection case. The check branch then cleared the hold node on its own, and
the row passed with the pull-down cut. The bench now also runs that case
with VBNC lifted to 0.96 V and reports the smaller injection. With the
pull-down cut, startup_inject then fails at ff_hot and fs_hot at 85 C
(2.4 and 4.2 nA). At tt and ss_cold the off-leakage of hold_clear still holds
the node low, as it did in the old design.


Junction check that LVS never made
----------------------------------

The design review's row on junction areas named LVS's property check of each
drawn cell as its cover. The kit's netgen set-up deletes ad, as, pd and ps of
every MOS before it compares, so LVS passes any junctions at all. A test of
our own now extracts every drawn cell and compares each MOS size's drain and
source junctions with the schematic's (``tests/test_junctions.py``). It
passes on all six cells.

Headroom read swapped devices as out of saturation
--------------------------------------------------

With the reference extracted, the headroom bench reported the core at
-275 mV at tt. Magic writes a symmetric device's drain and source either way
round, and the simulator then gives such a device a negative VDS, so six of
MN2's units read as deep in triode. The bench now takes the magnitude of VDS
and gives 72.5 mV at tt, as on the schematic. It also finds the reference's
groups by the nets their channels reach instead of by device names, which
the extraction drops.

Trim wiring against an LSB of 315 Ohm
-------------------------------------

With resistance extracted, the drawn trim left 25 to 71 Ohm in series with
each closed switch, of which the switch is 5.4 Ohm, and trim_table read 0.96
to 1.20% against 0.5% (finding 34 of the design review). The wiring set it,
against an LSB of 315 Ohm: a single via1 cut at every riser (about 4.5 Ohm
each in Magic's deck), metal1 tracks 0.6 um wide and up to 40 um long, and
source and drain bars 0.4 um wide. The switch strips stood seven unit pitches
apart from the row's left end, so bit4's switch sat under the fixed part and
its tracks ran most of the row. Sign-off did not see it, since it extracts
capacitance only.

The switches now stand under the row in the segments' order. Each one's
drains rise on a via1 column per contact to a metal2 plate over the strip,
which goes on up as a strap at least 2.3 um wide to its tap, and its sources
come down to a 1.5 um metal1 bar that meets the next tap's metal2 on a via1
array. Every riser lands on the row's heads on a via1 array of 42 cuts or
more. On an RC extraction (``make trim-rc``, see the crossings document)
trim_table reads 0.20 to 0.26%; the capacitance-only sign-off reads 0.16 to
0.21%.

Loop gain broken at the diode side's gates
------------------------------------------

The first loop-gain bench moved every gate on VBP to the driven node, the
diode side's mirror2 units included. VBP was then no longer a diode node but
the drain of two cascodes, and the bench measured mirror2's own local loop,
a negative feedback with T of about -3240 at tt, instead of the reference's
positive loop. The bench now keeps the gates of the devices whose current
returns to VBP through their cascode, finds them by the nets their channels
reach, and refuses a T at 1 Hz that is not positive. It then reads 0.49 at
tt, as the design review found at ss_cold and ff_hot.

Model noise held the relative noise over the codes
--------------------------------------------------

The model scaled every noise density with the square of its core current,
on the view that the core's relative noise reaches each output 1:1. Over
the trim codes the transistors' white noise barely grows with the current,
so their 1 kHz figure goes as about the current to the power 0.54, and the
model read 16% low at code 0 and 24% high at code 31 at tt. Each of the
four densities now has an exponent fitted to the transistors at codes 0, 15
and 31, and the row model_noise_codes holds the shipped defaults within 10%
there (3.573% at code 31 on commit 517cc3e).

Headroom lost one code above the production code
------------------------------------------------

The headroom rows held at the production code only. At ss, 85 C and
1.62 V the least margin was 52.1 mV at code 23, but 35.0 mV at 24 and
18.5 mV at 25, and a part whose mismatch moves its code by one would miss
the 50 mV row. RS follows the trim while the two cascode biases did not. A
higher code gives more current, which raises the pbias string's saturation
voltage and the PMOS cascode bias diode's VSG together, and it raised VBNC
by 13 mV a code through RB (I x RB) while VBP fell by 5 mV a code, so the
string lost 16.5 mV a code and MN2's cascode 19 mV a code.

The PMOS cascodes are now 16/2 units, whose lower VSG gave the mirror
devices 35 to 57 mV more, and the pbias diode is widened from 1.5 to 1.9 um
to hand most of it to the string. The design review's other lever, RB 25%
lower, gave MN2's cascode its room at ss and 85 C but left MN2 itself
20.5 mV at ff_hot two codes under the production code. RB is an absolute
res_high_po, so it follows the res corner, which the corners pair high with
ss and low with ff, the opposite of what the two devices need. RB is gone,
and VBNC is the VGS of a 1/11 diode alone, which follows the current only as
a square root and the process as the core's own devices do. The headroom
bench now runs the production code and the two codes either side of it and
takes the least.

Feed cascode of the sources' cascode bias
-----------------------------------------

The first sourcing cell drew the PMOS level device at a quarter of five
legs' width, as the rolvane_casbias level device is sized against the sinks.
The feed's NMOS cascode has VCASCP as its drain, and VCASCP sits lowest at
ff, 85 C and 1.62 V, where the level device's VSG is largest. At W = 12
(already one and a half quarters) the cascode kept only 38 mV over its
saturation voltage there at code 16, on the schematic. The level device is
now two 16/20 in series (W/L 0.4), which leaves the cascode 130 mV there and
the legs 120 mV at ss, -20 C, and the headroom bench holds both.

RANGE changed while running
---------------------------

The design review measured about 4% on every sink for 11 us when RANGE
changes while running, with eight legs switched. The built cell switches 32,
and RANGE falling back to the 5 uA range kicks every sink by 40 to 44% for
25 to 27 us (``make range-switch`` on commit 92a12a8, doc/datasheet.rst). With RANGE high the
32 switched legs' gates, about 70 pF, sit at VDD, and the transmission gate
dumps that charge on VBP, which rises by 117 to 176 mV until the reference
pulls it back. The rising edge barely shows, because the transmission gate
turns off as the pull-up starts to charge VBP_SW, so little of that charge
reaches VBP. RANGE is a static pin, set with the trim pins, and the
datasheet records the disturbance and the recovery rather than promising a
figure for it.
