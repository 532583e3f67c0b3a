# lassotile

lassotile is a layout generator for matched analog structures on the IHP SG13G2 open process kit. One typed description of a cell gives its SPICE netlist, its GDS layout and its LEF abstract, so the schematic that LVS compares against is written apart from the layout by the same description. Its first user is a pixel slicer for a temporal-frequency imager, followed by a column flash converter.

Release 0.1 holds the primitives. This tree has the ABBA differential pair and the interdigitated current mirror in abutted rows, nmos at three sizes and pmos at one, a long nmos mirror and a long pmos pair drawn as stacks of series segments, and the first four steps of the slicer study for release 0.2.

| Cell | Devices | Fingers of 2 um by 1 um | Pattern, bottom row first |
|---|---|---|---|
| pair_s | nmos pair A, B | 2 + 2 | DABBAD |
| pair_m | nmos pair A, B | 4 + 4 | DAABBBBAAD |
| pair_l | nmos pair A, B | 8 + 8 in two rows | DAABBBBAAD over DBBAAAABBD |
| pair_pmos_m | pmos pair A, B | 4 + 4 | DAABBBBAAD |
| mirror_s | nmos diode A, copy B, 1:1 | 2 + 2 | DABBAD |
| mirror_m | nmos diode A, copy B, 1:2 | 4 + 8 | DBBAABBBBAABBD |
| mirror_l | nmos diode A, copy B, 1:4 | 4 + 16 | DBBBBAABBBBBBBBAABBBBD |
| mirror_pmos_m | pmos diode A, copy B, 1:2 | 4 + 8 | DBBAABBBBAABBD |

D is a dummy finger. Its gate sits on the bulk and both its strips on the net of the strip it shares, so it carries no current. Where a pattern allows either orientation of its fingers, the tiler puts the sources at the row ends. A pmos cell sits in an NWell with an n+ well tie, and its bulk is VDD.

| Cell | Devices | Each device | Stack, bottom row first |
|---|---|---|---|
| mirror_long | nmos diode A, copy B, 1:1 | 0.3 um by 200 um, four series segments of 50 um | DABBAABBAD |
| pair_long_pmos | pmos pair A, B | 0.3 um by 100 um, two series segments of 50 um | DABBAD |

A stacked cell has one segment a row, and its dummy rows have every terminal on the bulk. Section "Long-channel stacks" gives the row style.

## Use

    make              # builds every cell into build/spice, build/gds and build/lef
    make test         # unit tests, sign-off, and two figures against a second source
    make facts        # reruns the devices bench and rewrites the process facts
    make facts-check  # reruns it into build/facts and compares with the committed files
    make size         # sizes the slicer from the process facts
    make pulses-crossings  # the 1 kHz count at every crossing of the corners' ranges, outside CI

`lassotile build CELL` builds one cell, and `lassotile list` names them. `lassotile rows slicer` prints the footprint of every group of the slicer in both row styles, and with `--out FOLDER` it also writes each group's stacks as cells. Each cell lives in its own file under cells/. The slicer is a block of matched groups and a capacitor, and its build writes only build/spice/slicer.spice and build/report/slicer.txt until it has a layout.

## Tools

The project needs these on the machine. .ci/run installs the Python packages and the Rust crates.

- `signoff`, the sign-off command. Only a last line of SIGNOFF PASS is signed off.
- Rust 1.95 with cargo, and the crates gds21 and lef21.
- Python 3.11 with numpy, pytest, spicelib and the klayout module. python/pulses.py reads ngspice's raw files with spicelib's RawRead.
- ngspice, which the devices bench, the filter study and the Python tests run with PDK=ihp-sg13g2 and the kit's .spiceinit beside each deck, and Magic, Netgen and KLayout, which signoff runs, with the IHP SG13G2 kit under $PDK_ROOT.

## Long-channel stacks

We draw a long device as a stack of rows, one series segment a row. A row is one finger whose channel runs along it, with a contacted strip at each end and its gate contact on a poly tab above the Activ at the finger's left end. Every segment is a device of the netlist. It is named after its device, finger and place in the finger, and so are the nets between segments, so that A1_2 lies between segments 2 and 3 of A's first finger. Odd segments have their drain on the left and even ones on the right, so that two segments in a row of one finger meet on one side.

- **Pitch.** Rows are stacked at the least pitch that the rules allow, Gat.c + W + Cnt.e + Cnt.a + Cnt.d + Gat.b. That is 1.03 um for 0.3 um fingers of either type. The drawer also keeps M1.b between one row's gate line and the next row's strip vias, which does not bind at 0.3 um.
- **Routing.** Each row's strips and gate run out on Metal1 lines to Metal2 columns beside the stack, one column a net and side. The gate line runs along the row over the tab. A row whose gate shares a net with its left strip joins both on one pad.
- **Taps.** One tap strip below the stack serves every row within the kit's tap distance, 20 um (LU.b for nmos, LU.a for pmos). Where a row lies beyond it, a second strip goes above the stack. The strips' Metal1 joins the bulk columns on both sides, and pmos rows share one NWell and one pSD.
- **Span.** The stack with its columns may be at most 70 um wide, the span under the slicer's capacitor less its ring (the plan's section "Area").

The tiler refuses a finger narrower than Act.a or than a contact with its enclosures, a segment count that puts segments off the grid or makes them shorter than the gate's tab, a stack without a dummy row at each end, a device with part of a finger, unequal centroids, a stack wider than 70 um and a row beyond the tap distance of both strips.

We worked the area of mirror_long by hand from the rules, and the test `router::tests::mirror_long_area_by_hand` holds the drawn box to it within one grid step each way.

| Direction | Terms | um |
|---|---|---|
| Width | a row of 50 + 2 (Cnt.f + Cnt.a + Cnt.c) = 50.68, and on each side 0.4 to the first of five columns, four column pitches of V1.a + 2 V1.c1 + M2.b = 0.5 and half a pad, 0.145 | 55.77 |
| Height | pSD.c1 = 0.03 under the 0.36 um substrate tie, pSD.c1 + pSD.j = 0.33 up to the first row, nine pitches of 1.03, and the top row with its tab, W + Cnt.e + Cnt.a + Cnt.d = 0.67 | 10.66 |

| Test | What it holds |
|---|---|
| `router::tests::long_stacks_keep_their_pitch_span_and_centroid` | mirror_long and pair_long_pmos as tiled and placed: every pitch at most 1.2 um, no row or stack wider than 70 um, and the gate centroids of A and B within one grid step |
| `router::tests::row_longer_than_the_span_is_refused` | a stack of 70.000 um is drawn, one of 70.005 um and one of 100 um segments are refused |
| `router::tests::stack_beyond_the_tap_distance_is_refused` | 18 rows take one tap strip, 22 and 38 rows two, and 42 rows are refused |
| `cell::tests::narrow_pmos_unit_fails` | a pmos finger of 0.145 um is below Act.a, and fingers of 0.15 um and 0.295 um have no room for a contact, which needs 0.3 um |
| `cell::tests::broken_stacks_fail` | off-grid segments, unequal centroids, missing and inner dummies, a part of a finger, an unknown letter, a second pattern, a short segment and a joint named like a net |

We also ran `lassotile rows slicer --out build/rows` and signoff on the 45 stacks that it wrote, in a scratch configuration that CI does not run. Every stack passed DRC, LVS, LEF and pex, among them stacks with a second tap strip and fingers from 0.3 um to 2 um wide.

## Slicer study, step 1

The slicer starts at schematic level from the facts that set its design.

| Part | Files | What it does |
|---|---|---|
| Devices bench | benches/devices/, doc/process_facts.md | ngspice decks on the kit's models for the Vgs = 0 current, the subthreshold slope, the gate and junction currents and the threshold mismatch, at three corners. `make facts` writes the note and benches/devices/process_facts.toml, which says it is generated |
| Stimulus | python/stimulus.py, benches/slicer/stimulus.inc | the log-law source v = VDC + a ln(1 + m s(t)) with a = 36 mV and m = 0.505, 40 mV peak to peak, for a sine, square or sawtooth, its cycle mean for REF's .ic, and the ngspice include that it generates |
| Sizing | crates/lassotile/src/sizing.rs | `lassotile size slicer` prints gm_eff, the currents, tau over corners and crossings, the mirror margins at ff 85 C, the pair areas and sigmas, and the leakage on REF of a filter candidate, and refuses one that breaks a rule of the plan |
| Review table | doc/design_review.rst | the plan's review findings R1 to R16 with the test or run that covers each |

The sizing code first sized a starting point, the plan's first filter candidate with the two-stage comparator, and refused it because the p+ drain of the divided pmos copy on REF puts 3.75 pA there at ff_hot against 1.0 pA. `lassotile size slicer --candidate NAME` now also describes the three filter candidates of step 2, and without the flag it sizes the chosen one.

Two figures of the devices bench differ from the plan's by more than 20%. The pmos current per square at Vgs = 0 is 2.16 pA at tt and 154 pA at ff 85 C against 4.6 pA and 0.20 nA. The plan's figures match the drain current, which includes the gate current that tunnels to the drain. doc/process_facts.md gives both.

## Slicer study, step 2

The filter is built as the slicer cell in cells/slicer.rs. doc/filter_study.rst gives its design, its figures at three corners, the two rival candidates and the choice.

| Part | Files | What it does |
|---|---|---|
| Slicer cell | cells/slicer.rs, crates/lassotile/src/block.rs | the filter as tiler-drawable groups with its capacitors, netlisted as one flat subcircuit. Step 3 adds the comparator and the ports OUT and IBC |
| Settle bench | benches/slicer/settle.sp, benches/slicer/settle_measure.inc, python/settle.py | REF's settling after a 100 mV step, against a final value from an operating point at the stepped IN. python/settle.py feeds a recorded trace to the same measure for its tests |
| Filter study | python/filter_study.py, benches/slicer/study/ | REF - IN and supply current, the headroom sweep, the terminals on REF or R, tau, the settle bench, the mismatch offset and the tolerance check of a filter subcircuit, and the two rival filters |

The chosen filter has complementary input pairs and a sink on REF whose replica node follows IN. It settles within 40.2 ms at every point of the settle row, which now holds on the schematic. tau lies between 3.7 ms and 10.9 ms at the three corners, REF - IN within 1.7 mV, and the net leakage on REF within 1.0 pA at ff_hot.

## Slicer study, step 3

The comparator is built in cells/comparator.rs and joins the filter in the slicer cell. doc/comparator_study.rst gives its design, its figures at three corners, the hysteresis floor over mismatch, its REF leakage, its input range and the options we dropped.

| Part | Files | What it does |
|---|---|---|
| Comparator cell | cells/comparator.rs | complementary input pairs on diodes, their partners on R, a ratioed pmos latch, a second stage and a current-limited output inverter. `lassotile build comparator` writes it alone with ports IN, REF, R, OUT, IBC, VDD and VSS |
| Trip bench | benches/slicer/trip.sp | the comparator with REF held by a source and OUT loaded with 50 fF. It prints the trip points' midpoint and difference from a slow triangle, and the switching time, delay and supply current under a 20 mV, 10 kHz sine |
| Comparator study | python/comparator_study.py | the trip bench at every corner with the switching-time and current checks, the hysteresis floor over 40 mismatch samples at three corners, the hand calculation of the hysteresis, and the headroom sweep of the input pairs |
| Sizing | crates/lassotile/src/sizing.rs | the comparator's bias currents, mirrors and pairs, and the feedback ratio against the floor and against a positive ln(alpha1 alpha2) at 3 sigma |

The hysteresis is 10.9 mV at tt, 8.5 mV at ss_cold and 13.6 mV at ff_hot, and no mismatch sample falls under 2.5 mV. OUT switches within 4.30 us into 50 fF at the three corners, and the latch turns 25 us to 33 us after a 20 mV, 10 kHz sine crosses REF. The comparator draws 28.4 nA at tt and 35.5 nA at ff_hot at 1.2 V, over the plan's 25 nA and listed on signoff/pending.

## Slicer study, step 4

The pulses and current benches bring rows 1 and 3 to their schematic items at three corners. doc/slicer_study.rst gives the benches, their figures, REF's periodic level, the noise of the mismatch row, the planted fault and the time of each bench point.

| Part | Files | What it does |
|---|---|---|
| Pulses bench | benches/slicer/pulses.sp, benches/slicer/pulses_count.inc, benches/slicer/step_points.inc | the log-law stimulus with 50 fF on OUT. REF is held for one cycle to find its periodic level, where the current into the holding source averages zero, and is released there. One cycle is counted at 10%, 50% and 90% of VDD with ngspice's meas, and mismatch samples get 0.4 mV rms of fixed-seed noise in 5 us steps around each edge |
| Edge counter | python/pulses.py | the second count of the same run from its raw file, run by signoff after each run, the hand check of REF's cycle average, and the reports of the two cases outside CI |
| Free run | benches/slicer/free_run.sp | the hand check's second simulation, 10 cycles with nothing held |
| Current bench | benches/slicer/current.sp | the supply current at 1.2 V over one cycle of slicing, both bias currents included |
| Planted fault | tests/faults/no_hysteresis.patch | the comparator's feedback ratio set to 1 |

Every point of the locked row current_10k holds on the schematic at tt, ss_cold and ff_hot, and so does every point of pulse_count and pulse_count_python. All 80 samples of pulse_count_mismatch count every edge at the three levels with both counters. Two cases outside CI, `make pulses-ss-cold` and `make pulses-ff-hot`, run 40 samples at 10 kHz and 0.8 V at ss_cold and ff_hot, and their misses stand on signoff/pending. The slicer draws 40.7 nA to 54.1 nA at 10 kHz. The project rows pulse_count_mismatch_10k and pulse_count_python_mismatch_10k run the 10 kHz sine at 0.4 V over 40 samples at tt and ss_cold, where sample 7 at ss_cold misses 6 edges and stands on signoff/pending, and pulse_count_cycles_10k counts 30 cycles of the 10 kHz sine at ss_cold at both levels. The project's rows at the input range's ends, 0.3 V and 0.9 V, count every edge at the three corners, and REF's window average lies within 0.5 mV of its periodic level at every point of pulse_ref_drift. pulse_count_mismatch does not catch the no_hysteresis fault, which the comparator's hysteresis floor catches instead, and the fault's pending row stays open. `make pulses-crossings` runs the 1 kHz sine at both levels with the transistors and passives of each corner at -40 C, 27 C and 85 C and at 1.08 V, 1.2 V and 1.32 V, outside CI, and all 54 points count every edge at each of three start phases. The project row pulse_count_ff_cold keeps the crossing of ff transistors with -40 C and 1.08 V in CI.

## The slicer's groups in both row styles

The area step starts from this table. `lassotile rows slicer` prints it from cells/slicer.rs and cells/comparator.rs as they stand. Each group is drawn alone, with its own taps and routes. The abutted row is today's, each row with its tap strip and trunks. The stack gives every finger the fewest equal segments on the grid whose stack fits 70 um, and cuts a stack into the fewest equal stacks that the tap distance allows.

| Group | Finger W x L (um) | Fingers | Abutted row W x H (um) | Area (um2) | Segments | Stacks | Stack W x H (um) | Area (um2) |
|---|---|---|---|---|---|---|---|---|
| bias | pmos 0.5 x 20 | 18 | 368.91 x 4.86 | 1791 | 1 | 1 | 23.77 x 23.41 | 556 |
| cascode_bias | pmos 0.5 x 100 | 4 | 403.09 x 3.35 | 1352 | 2 | 1 | 53.77 x 7.95 | 427 |
| standing | pmos 0.3 x 120 | 12 | 725.35 x 7.71 | 5596 | 2 | 1 | 67.27 x 19.11 | 1286 |
| pmos_pair | pmos 0.3 x 12 | 6 | 75.20 x 4.16 | 312 | 1 | 1 | 16.27 x 6.75 | 110 |
| nmos_pair | nmos 0.3 x 20 | 6 | 122.64 x 3.94 | 484 | 1 | 1 | 24.27 x 6.54 | 159 |
| nmos_tail | nmos 0.3 x 200 | 6 | 1203.79 x 3.48 | 4195 | 4 | 1 | 58.77 x 18.90 | 1111 |
| loop_nmos_tail | nmos 0.3 x 200 | 4 | 802.53 x 2.98 | 2396 | 4 | 1 | 55.77 x 10.66 | 595 |
| lower_in | nmos 0.3 x 100 | 6 | 603.79 x 3.48 | 2104 | 2 | 1 | 54.77 x 10.66 | 584 |
| lower_ref | nmos 0.3 x 100 | 6 | 603.79 x 3.48 | 2104 | 2 | 1 | 54.77 x 10.66 | 584 |
| upper | pmos 2 x 10 | 6 | 64.85 x 5.96 | 387 | 1 | 1 | 12.77 x 17.07 | 218 |
| divided | pmos 0.3 x 160 | 12 | 965.85 x 8.71 | 8417 | 4 | 1 | 55.77 x 36.29 | 2024 |
| sink_top | nmos 0.3 x 200 | 6 | 1202.64 x 3.44 | 4143 | 4 | 1 | 59.77 x 18.90 | 1130 |
| sink_bottom | nmos 0.3 x 200 | 6 | 1203.29 x 3.59 | 4320 | 4 | 1 | 59.27 x 18.90 | 1120 |
| replica_top | nmos 0.3 x 200 | 6 | 1202.64 x 3.44 | 4143 | 4 | 1 | 59.77 x 18.90 | 1130 |
| replica_bottom | nmos 0.3 x 200 | 6 | 1203.29 x 3.59 | 4320 | 4 | 1 | 59.27 x 18.90 | 1120 |
| cascode_ref | nmos 0.75 x 2.5 | 4 | 11.88 x 3.40 | 40 | 1 | 1 | 5.77 x 6.28 | 36 |
| cascode_replica | nmos 0.75 x 2.5 | 4 | 11.88 x 3.40 | 40 | 1 | 1 | 5.77 x 6.28 | 36 |
| loop_pmos | pmos 0.3 x 12 | 6 | 75.20 x 4.16 | 312 | 1 | 1 | 16.27 x 6.75 | 110 |
| loop_nmos | nmos 0.3 x 20 | 6 | 122.64 x 3.94 | 484 | 1 | 1 | 24.27 x 6.54 | 159 |
| loop_mirror | pmos 1 x 10 | 8 | 85.11 x 4.36 | 371 | 1 | 1 | 12.77 x 14.49 | 185 |
| loop_return | pmos 1 x 10 | 4 | 43.59 x 3.96 | 173 | 1 | 1 | 12.27 x 7.53 | 92 |
| diodes | nmos 0.3 x 200 | 8 | 1605.05 x 4.09 | 6565 | 4 | 1 | 61.77 x 27.63 | 1707 |
| comparator_bias | pmos 0.3 x 10 | 10 | 105.87 x 4.16 | 440 | 1 | 1 | 13.27 x 10.87 | 144 |
| comparator_nmos_diode | nmos 0.3 x 400 | 8 | 3204.55 x 3.48 | 11168 | 8 | 6 | 55.77 x 10.66, 56.27 x 10.66, 55.77 x 10.66 | 3588 |
| comparator_nmos_bias | nmos 0.3 x 200 | 8 | 1604.05 x 3.48 | 5590 | 4 | 1 | 62.27 x 27.63 | 1721 |
| comparator_pmos_pair | pmos 0.3 x 12 | 10 | 124.72 x 4.16 | 518 | 1 | 1 | 16.27 x 10.87 | 177 |
| comparator_nmos_pair | nmos 0.3 x 40 | 6 | 242.64 x 3.94 | 957 | 1 | 1 | 44.27 x 6.54 | 290 |
| comparator_partner_bias | pmos 0.3 x 10 | 4 | 43.09 x 3.15 | 136 | 1 | 1 | 12.77 x 4.69 | 60 |
| comparator_pmos_partner | pmos 0.3 x 12 | 6 | 75.20 x 3.15 | 237 | 1 | 1 | 15.27 x 6.75 | 103 |
| comparator_nmos_partner | nmos 0.3 x 40 | 4 | 161.88 x 2.94 | 477 | 1 | 1 | 43.27 x 4.48 | 194 |
| comparator_high_in | pmos 1 x 10 | 6 | 64.35 x 4.36 | 280 | 1 | 1 | 12.77 x 11.01 | 141 |
| comparator_high_ref | pmos 1 x 10 | 6 | 64.35 x 4.36 | 280 | 1 | 1 | 12.77 x 11.01 | 141 |
| comparator_high_replica | pmos 1 x 10 | 4 | 43.59 x 3.96 | 173 | 1 | 1 | 12.27 x 7.53 | 92 |
| comparator_low_in | nmos 0.3 x 50 | 8 | 404.55 x 3.48 | 1410 | 1 | 1 | 52.77 x 8.60 | 454 |
| comparator_low_ref | nmos 0.3 x 50 | 8 | 404.55 x 3.48 | 1410 | 1 | 1 | 52.77 x 8.60 | 454 |
| comparator_low_replica | nmos 0.3 x 150 | 4 | 603.03 x 3.09 | 1863 | 3 | 1 | 54.27 x 8.60 | 467 |
| comparator_latch | pmos 0.3 x 12 | 6 | 76.85 x 4.26 | 327 | 1 | 1 | 14.77 x 6.75 | 100 |
| comparator_feedback | pmos 0.3 x 10 | 6 | 64.85 x 4.26 | 276 | 1 | 1 | 12.77 x 6.75 | 86 |
| comparator_second | pmos 0.3 x 4 | 4 | 19.09 x 3.15 | 60 | 1 | 1 | 6.77 x 4.69 | 32 |
| comparator_limit | pmos 0.3 x 10 | 50 | 520.57 x 3.15 | 1642 | 1 | 2 | 12.77 x 28.05 | 716 |
| comparator_pull_up | pmos 0.3 x 0.5 | 4 | 4.44 x 3.15 | 14 | 1 | 1 | 3.77 x 4.69 | 18 |
| comparator_pull_down_top | nmos 0.3 x 0.5 | 4 | 3.88 x 2.94 | 11 | 1 | 1 | 3.77 x 4.48 | 17 |
| comparator_pull_down_middle | nmos 0.3 x 0.5 | 4 | 3.88 x 2.94 | 11 | 1 | 1 | 3.77 x 4.48 | 17 |
| comparator_pull_down_bottom | nmos 0.3 x 0.5 | 4 | 4.53 x 2.98 | 14 | 1 | 1 | 3.27 x 4.48 | 15 |
| all 44 groups | | | | 81346 | | | | 23502 |

The groups cover 80,564 um2 in abutted rows and 22,572 um2 in stacks, against 8000 um2 for the whole slicer (row 5) and the plate's 6240 um2 (the plan's section "Budgets"), of which the rows may take 4680 um2. Stacks cut the area by 3.6 times, and the slicer still needs 4.8 times the rows' share. Groups of short fingers, such as the output inverter's 0.5 um devices, are larger as stacks than as abutted rows.

## Sign-off

signoff/primitives.toml includes signoff/primitives.limits.toml, a copy of the shared lock made once with `rsync -rl --exclude pending ../shared/lock/ .` from the project's root. The slicer and flash limits came along with it. `signoff run` compares the copies with the lock by itself.

signoff/slicer.toml includes the slicer's limits with no layout yet. The settle, pulses and current benches exist among the rows' benches, and their schematic items run. The offset rows, the extracted items and the slicer's other open items stand on signoff/pending, so `make test` ends that run with SIGNOFF OPEN. The slicer's views and planted faults, the offset stretch row and the filter's listed cases stand there under the project's own keys. The project's own rows of the slicer are listed in signoff/slicer.toml with the review finding that each answers.

The lock sets no row for the primitives, so the project adds its own, each simulated by signoff on the extracted netlist.

| Rows | Bench | Bound |
|---|---|---|
| mirror_s_ratio, mirror_m_ratio, mirror_l_ratio | mirror_ratio: copy current over diode current, copy drain held at the diode's voltage, 1 uA a diode finger | within 1% of the drawn ratio at every corner |
| pair_s_offset, pair_m_offset, pair_l_offset | pair_offset: input difference that balances the drain currents, 1 uA a side, drains at 0.9 V | within 0.1 mV at every corner, nominal sample |
| pair_s_mismatch, pair_m_mismatch, pair_l_mismatch | pair_offset over 40 fixed-seed mismatch samples at tt | sigma at most 1.18 times 5.5 mV um over the root of the gate area a side |
| mirror_pmos_m_ratio, mirror_long_ratio | mirror_ratio_pmos_long: as mirror_ratio, 1 uA a diode finger for mirror_pmos_m and 2 nA into the diode of mirror_long | within 1% of the drawn ratio at every corner |
| pair_pmos_m_offset, pair_long_pmos_offset | pair_offset_pmos: as pair_offset with the tail from VDD, inputs 0.7 V and drains 0.9 V below VDD, 1 uA a side for pair_pmos_m and 1 nA a side for pair_long_pmos | within 0.1 mV at every corner, nominal sample |
| pair_pmos_m_mismatch, pair_long_pmos_mismatch | pair_offset_pmos over 40 fixed-seed mismatch samples at tt | sigma at most 1.18 times 3.25 mV um over the root of the gate area a side |

The nmos mismatch bound is the plan's nmos pair coefficient with the allowance for the sampling error of a 40-sample sigma that the plan uses for the slicer. The pmos pair coefficient is the root of 2 times the devices bench's pmos coefficient of 2.30 mV um (doc/process_facts.md, section "Threshold mismatch"). mirror_long runs at 2 nA because its error is least there at ff_hot, and pair_long_pmos at the current of the filter's pmos pair.

These figures come from `signoff run signoff/primitives.toml` on this tree. The Pelgrom column is the bound above without the 1.18 allowance, worked by hand.

| Cell | Area (um2) | Gate area a side (um2) | Pelgrom sigma (mV) | Sigma of 40 samples (mV) | Nominal offset, worst corner (mV) |
|---|---|---|---|---|---|
| pair_s | 48.77 | 4 | 2.75 | 2.52 | -0.0006 at ff_hot |
| pair_m | 79.93 | 8 | 1.94 | 1.72 | below 1e-12 |
| pair_l | 203.13 | 16 | 1.38 | 1.11 | below 1e-12 |
| pair_pmos_m | 86.19 | 8 | 1.15 | 0.86 | below 1e-12 |
| pair_long_pmos | 373.07 | 30 | 0.59 | 0.77, over its bound of 0.70 | below 1e-12 |

In pair_s both row ends are drains of A, because a row of 2 + 2 fingers in ABBA order has no other legal orientation. OUTP therefore carries the two dummies' strips and OUTN none, which gives the small nominal offset above. pair_m and pair_l end on the tail.

| Cell | Area (um2) | Ratio error at tt, ss_cold, ff_hot (%) |
|---|---|---|
| mirror_pmos_m | 116.79 | -0.0004, -0.0001, -0.001 |
| mirror_long | 594.51 | -1.57, -0.60, -4.66, over 1% at tt and ff_hot |

### pmos and long-channel cells

`signoff run signoff/primitives.toml` ends in SIGNOFF OPEN. The four new cells pass DRC, LVS, LEF and pex, and four of their six rows hold. Two rows miss, and both stand on signoff/pending.

- **mirror_long_ratio.** The copy runs short because the gates tunnel. 120 um2 of gate hang on IN, and their current leaves the diode's input without reaching the copy. In a scratch run of the hand netlist at ff_hot with a current meter on each gate, the gate current was the whole of the error. Its share hardly moves with the bias, since the gate current and the channel current both follow Vgs, and it grows with the square of the length. The same run gave -0.28% for one 50 um segment a side, -1.2% for two and -4.7% for four. A scratch run of the 0.3 um device at ff 85 C found about twice the gate current per um2 of the 10 um square device in doc/process_facts.md. We ran the cell at three currents, each a signoff run of the extracted netlist on a scratch copy of the bench.

| Current into the diode | tt (%) | ss_cold (%) | ff_hot (%) |
|---|---|---|---|
| 0.5 nA | -1.70 | -0.76 | -4.76 |
| 2 nA, the bench | -1.57 | -0.60 | -4.66 |
| 10 nA | -1.52 | -0.43 | -5.19 |

- **pair_long_pmos_mismatch.** The bound counts only the threshold coefficient, measured on 4 um by 4 um devices, and the kit also draws a width mismatch that is large beside a 0.3 um width. A scratch copy of the models without the pmos width mismatch gave a sigma of 0.54 mV to 0.59 mV over tails from 0.5 nA to 40 nA, on a draw of the hand netlist. We ran three tail currents, each a signoff run of the extracted netlist on a scratch copy of the bench. At 0.5 nA the row holds on CI's draw, but the hand netlist's draw gave 0.761 mV there, so the bound lies within the sampling error of a 40-sample sigma at that current. The slicer's pmos pairs run at 1 nA a side, and the bench stays there.

| Tail | Sigma of 40 samples (mV) |
|---|---|
| 0.5 nA | 0.615 |
| 2 nA, the bench | 0.766 |
| 8 nA | 1.113 |

The slicer's 0.3 um devices share both effects. The plan sizes its pairs with the threshold coefficient alone, and its nmos mirrors carry 0.3 um by 200 um devices at nanoamperes.

### Second sources

Two figures are compared with a second source after the sign-off run. python/compare_area.py compares the bounding box that lassotile reports for pair_m and mirror_long with signoff's CELL.area_um2, and python/gate_width.py compares the gate width sum in each netlist with the widths of GatPoly over Activ in the GDS read back with KLayout.

signoff/pending lists every part of release 0.1 that is not built yet, and `make test` prints it. It also holds the slicer's open rows, views and faults, and the flash release, which is not started.

## CI

.ci/run installs numpy, pytest, spicelib and the klayout module from PyPI and the crates through cargo, then runs `make test`. CI now takes longer than the 60 minutes that it may take on 2 cores, and signoff/pending lists the overrun.

- On a clean clone of commit ca1e462 with an empty HOME and the run held to 2 cores by taskset, `make test` took 4083 s, 68 min, without the comparator's corner and floor studies. Another CI run shared the machine on six other cores for its first 23 minutes.
- `signoff run signoff/slicer.toml` took 3854 s for its spec check there, against 1973 s before REF's forced search, and 37 s for its fault check. doc/slicer_study.rst, section "Time on 2 cores", gives each bench's time against the plan's allowance.
- The committed `make test` runs both comparator studies again. They took 160 s and 603 s with two jobs in the CI run of commit ebc5b72 on 6 cores, and 124 s and 529 s in the 2-core run of commit 01098f1, so the whole CI takes about 80 minutes on 2 cores.
- The build, the Rust and Python tests, the facts check, `signoff run signoff/primitives.toml`, the hand check's free run and the other checks took the remaining 192 s of the run of ca1e462.

## Repository

    Cargo.toml, crates/lassotile/src/   the generator: tech, geometry, cell, block, device, primitive, tiler, router, netlist, gds, lef, sizing
    cells/                              one cell per file
    benches/primitives/                 ngspice decks of the project's own rows
    benches/devices/                    the devices bench and the process facts file
    benches/slicer/                     the slicer's stimulus include, settle, trip, pulses, free-run and current benches, and rival filters
    python/                             figure checks, the stimulus, the edge counter, and their tests
    tests/cases/, tests/fixtures/       test inputs we write, and saved tool output
    tests/faults/                       planted faults, as patches
    doc/                                design notes, process facts, the filter, comparator and slicer studies, the review table
    signoff/                            configurations, locked limits, pending
    .ci/run                             CI
