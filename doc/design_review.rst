Design review
=============

The plan was reviewed before design work by reviewers who had only the
requirements and the plan. They worked concrete cases by hand and reported the
faults below, each with its failing case. Cases 1 to 7 are from the first
review and cases 8 to 12 from the second, which covered the layout, the model
and the planted faults. Cases 13 to 16 stood in this table before the plan's
second review and are kept. Each line names the test or run in
this project that covers it. Rows named here are rows of
``signoff/rolvane.toml`` or of the locked limits it includes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - tt, 1 kHz: a 5 uA core with 0.1 V across RS passes 3.2 to 3.7 pA/rtHz
       of core noise to every output against 3.0.
     - high
     - Core at 2 x 12.5 uA with about 0.26 V across RS, K = 20, PMOS mirror
       of 1600 um2 and MN1 of 4500 um2 (five 60/15 in series).
     - Row noise_1k at every corner. The noise bench prints the five largest
       device shares (``share_*_pa``) of the worst output at each corner,
       ff_hot included, and each block's share at 1 kHz and over the 0.5 to
       500 Hz band (``share_BLOCK_1k_pa``, ``share_BLOCK_band_na``).
   * - 2
     - Supply swept 1.62 to 1.98 V: MN2's drain follows VDD and passes 1 to
       2.4% into every output against 0.5%.
     - high
     - NMOS cascodes over MN1 and MN2, L = 4 cascodes in both mirrors, and a
       cascode bias that holds MN2 out of triode at every corner.
     - Row supply at every corner, row supply_ss_hot (ss, 85 C), and the trim
       bench's error at the corner's supply.
   * - 3
     - Zero-current state: both cascode bias branches are fed from the core,
       so pulling VBP down alone leaves the PMOS cascodes shut.
     - high
     - The start-up injects into VBN_REF and into the NMOS cascode gate VBNC,
       and lets go only on current in the PMOS mirror (VBP).
     - Startup bench at every corner and at -20, 27 and 85 C: an operating
       point without nodeset that must land in the running state, the 10 us
       and 10 ms ramps (rows settle and startup_slow), and row startup_idle.
   * - 4
     - Trim at the crossings: with R^-1.65 the codes reach only +37% and
       -29%, leaving up to 8.4% after trim.
     - high
     - R from 0.77 to 1.25 R_nom in 1.55% steps. A scratch sweep of RS on
       the transistor reference alone at tt gave I as R^-1.78, so the codes
       reach +59% and -33%.
     - Row trim_mean at every corner, and the trim bench at the crossings (ss
       with res low, ff with res high) by ``make crossings``, recorded in
       doc/crossings.rst.
   * - 5
     - Compliance at ss_cold, 1.3 V out: a load pair with its body at VSS
       needs VCM near 2 V, and the sweep would stop short.
     - medium
     - Load pair in its own p-well with the body at the tail. The compliance
       script fails when either end is not reached within 1.95 V.
     - Row compliance. The bench prints ``vcm_low_v`` and ``vcm_high_v``.
   * - 6
     - The sink unit's area-independent thermal floor of about 1.2 pA makes a
       600 um2 unit 1.57 pA, not 1.4.
     - medium
     - Unit of 2025 um2 (two parallel strings of three 22.5/15 devices),
       which the 0.5 to 500 Hz band needs anyway.
     - Row noise_1k, with the output sink's share printed by the noise bench
       at every corner.
   * - 7
     - Compliance at ff_hot, 0.4 V out: a part trimmed at 27 C carries about
       1.3 x 5 uA and the cascode sits at the edge of saturation.
     - medium
     - Cascode W/L 10 at L = 4, and the level device ML widened from a
       quarter of the sink (8 um) to 14 um, which lowers the sinks' drain by
       about 0.1 V.
     - Row compliance at ff_hot with the trimmed code.
   * - 8
     - Model agreement over 32 codes: the core's exponent of R runs from 1.65
       to 1.82, so one exponent fitted at four codes leaves 0.6 to 1.2%, and
       leaving the switches' on-resistance out adds up to 0.23%.
     - high
     - ln I quadratic in ln R, R(code) with each closed switch's
       on-resistance, and a code-dependent temperature coefficient.
     - Row model_agreement at tt over the 32 codes. The model bench prints
       the worst code's error (``err_pct``) and the code where it occurs
       (``err_code``), 0.51% at code 6 at tt in the CI run of 1345e88. The
       planted slip of one unit in trim segment bit3 must fail the row.
       ``make trim-temperature`` checks the code-dependent temperature
       coefficient on the transistors at codes 0, 16 and 31 from -20 to
       85 C, recorded in the datasheet.
   * - 9
     - LVS of rolvane_array: a dummy string with a floating middle diffusion
       merges its gates into one extra device.
     - medium
     - Every dummy has all of its terminals on VSS, a drawn string's middle
       contacted too.
     - LVS of rolvane_array in signoff/rolvane_array.toml (kind analog).
   * - 10
     - Every bench, once extracted: a diode (IM to VBN_MASTER, IB to VCASC)
       drawn inside its cell shorts two ports, and the cell cannot be
       extracted alone.
     - medium
     - Both joins stay at the top level, in spice/rolvane.spice.
     - LVS and extraction of both drawn cells in their configurations of
       kind analog, and every bench of signoff/rolvane.toml, which simulates
       the extracted cells joined at the top level.
   * - 11
     - LVS of rolvane_casbias: with the array's guard ring as the only
       substrate tie, the cell's bodies extract onto an untied node.
     - medium
     - rolvane_casbias has its own p+ tap on VSS.
     - LVS of rolvane_casbias in signoff/rolvane_casbias.toml (kind analog).
   * - 12
     - A layout fault of size or placement alone moves no figure, because
       extraction is capacitance only and the mismatch model has no
       gradients.
     - low
     - The layout fault is a wiring slip caught by LVS, and a test of the
       project checks the placement table.
     - The [[fault]] of signoff/rolvane_array.toml, which LVS must catch,
       and tests/test_placement.py, which also holds a garbled table that
       must fail.
   * - 13
     - Start-up that lifts only VBN_REF leaves the NMOS cascodes off, and a
       start-up that lets go on VBN_REF switches itself off in a dead state.
     - high
     - Already handled by the fix of case 3.
     - As case 3.
   * - 14
     - Outputs of one unit each cannot be placed in common centroid, and the
       kit's mismatch model has no gradient to show it.
     - medium
     - Each output's sink is two parallel strings and its cascode two halves,
       so the drawn array can place them point-symmetrically about its centre.
     - The placement table of layout/core.py and tests/test_placement.py,
       which checks the point symmetry and the shared centroid.
   * - 15
     - Headroom at ss, 85 C and 1.62 V: the noise-sized PMOS at the hot
       current leaves MN2's cascode no room.
     - medium
     - Headroom sized at ss and 85 C: MN2 in weak inversion with VR near
       0.26 V, L = 4 cascodes of W/L 30, and the cascode bias on RB.
     - Row supply_ss_hot (the supply bench at ss, 85 C).
   * - 16
     - Trim pins held at 1.8 V in a bench hide the switches' supply
       sensitivity that pins tied to VDD show.
     - medium
     - Every bench ties a high trim pin to VDD, and each switch is W/L 890,
       about 2% of an LSB at ss, -20 C and 1.62 V.
     - Row supply at every corner runs with the pins tied to VDD.
