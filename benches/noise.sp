* Rolvane output current noise, each output through its own 1 Ohm CCVS

.include harness.spice
.include trim_search.spice
.param vdd=1.8

Vdd vdd 0 dc {vdd} ac 1

Hnoise1 noise1 0 vsense1 1
Hnoise2 noise2 0 vsense2 1
Hnoise3 noise3 0 vsense3 1
Hnoise4 noise4 0 vsense4 1
Hnoise5 noise5 0 vsense5 1
Hnoise6 noise6 0 vsense6 1
Hnoise7 noise7 0 vsense7 1
Hnoise8 noise8 0 vsense8 1
Hsource1 source1 0 vsource1 1
Hsource2 source2 0 vsource2 1
Hsource3 source3 0 vsource3 1
Hsource4 source4 0 vsource4 1

.control
op
if -i(vsense1) < 1u
  echo Error: the operating point is the zero-current state
end

* per-device densities at 1 kHz, then per-device totals over 0.5 to 500 Hz
* A noise run leaves its integrated plot current, so the densities are one
* plot back. The band run needs pts_per_summary for its per-device totals.
foreach k 1 2 3 4 5 6 7 8
  noise v(noise$k) vdd dec 1 1k 2k 1
  setplot previous
  print all > noise_1k_$k
  noise v(noise$k) vdd dec 10 0.5 500 1
  print all > noise_band_$k
end

* sourcing outputs at 1 kHz, in both ranges
foreach k 1 2 3 4
  noise v(source$k) vdd dec 1 1k 2k 1
  setplot previous
  print all > noise_source_1k_$k
end
alterparam range = 1
reset
op
if i(vsource1) < 0.1u
  echo Error: the 1 uA range's operating point is the zero-current state
end
foreach k 1 2 3 4
  noise v(source$k) vdd dec 1 1k 2k 1
  setplot previous
  print all > noise_range_1k_$k
end
.endc
.end
