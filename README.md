# lassotile

lassotile is a layout generator for matched analog structures on the IHP SG13G2 open process kit. One typed description of a cell gives its SPICE netlist, its GDS layout and its LEF abstract, so the schematic that LVS compares against is written apart from the layout by the same description. Its first user is a pixel slicer for a temporal-frequency imager, followed by a column flash converter.

Release 0.1 holds the primitives. This tree has the ABBA differential pair and the interdigitated nmos current mirror at three sizes each, and the first four steps of the slicer study for release 0.2.

| Cell | Devices | Fingers of 2 um by 1 um | Pattern, bottom row first |
|---|---|---|---|
| pair_s | pair A, B | 2 + 2 | DABBAD |
| pair_m | pair A, B | 4 + 4 | DAABBBBAAD |
| pair_l | pair A, B | 8 + 8 in two rows | DAABBBBAAD over DBBAAAABBD |
| mirror_s | diode A, copy B, 1:1 | 2 + 2 | DABBAD |
| mirror_m | diode A, copy B, 1:2 | 4 + 8 | DBBAABBBBAABBD |
| mirror_l | diode A, copy B, 1:4 | 4 + 16 | DBBBBAABBBBBBBBAABBBBD |

D is a dummy finger. Its gate sits on the bulk and both its strips on the net of the strip it shares, so it carries no current. Where a pattern allows either orientation of its fingers, the tiler puts the sources at the row ends.

## Use

    make              # builds every cell into build/spice, build/gds and build/lef
    make test         # unit tests, sign-off, and two figures against a second source
    make facts        # reruns the devices bench and rewrites the process facts
    make facts-check  # reruns it into build/facts and compares with the committed files
    make size         # sizes the slicer from the process facts

`lassotile build CELL` builds one cell, and `lassotile list` names them. Each cell lives in its own file under cells/. The slicer is a block of matched groups and a capacitor, and its build writes only build/spice/slicer.spice and build/report/slicer.txt until it has a layout.

## Tools

The project needs these on the machine. .ci/run installs the Python packages and the Rust crates.

- `signoff`, the sign-off command. Only a last line of SIGNOFF PASS is signed off.
- Rust 1.95 with cargo, and the crates gds21 and lef21.
- Python 3.11 with numpy, pytest, spicelib and the klayout module. python/pulses.py reads ngspice's raw files with spicelib's RawRead.
- ngspice, which the devices bench, the filter study and the Python tests run with PDK=ihp-sg13g2 and the kit's .spiceinit beside each deck, and Magic, Netgen and KLayout, which signoff runs, with the IHP SG13G2 kit under $PDK_ROOT.

## Slicer study, step 1

The slicer starts at schematic level from the facts that set its design.

| Part | Files | What it does |
|---|---|---|
| Devices bench | benches/devices/, doc/process_facts.md | ngspice decks on the kit's models for the Vgs = 0 current, the subthreshold slope, the gate and junction currents and the threshold mismatch, at three corners. `make facts` writes the note and benches/devices/process_facts.toml, which says it is generated |
| Stimulus | python/stimulus.py, benches/slicer/stimulus.inc | the log-law source v = VDC + a ln(1 + m s(t)) for a sine, square or sawtooth, its cycle mean for REF's .ic, and the ngspice include that it generates |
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

The chosen filter has complementary input pairs and a sink on REF whose replica node follows IN. It settles within 40.1 ms at every point of the settle row, which now holds on the schematic. tau lies between 3.7 ms and 10.9 ms at the three corners, REF - IN within 1.7 mV, and the net leakage on REF within 1.0 pA at ff_hot.

## Slicer study, step 3

The comparator is built in cells/comparator.rs and joins the filter in the slicer cell. doc/comparator_study.rst gives its design, its figures at three corners, the hysteresis floor over mismatch, its REF leakage, its input range and the options we dropped.

| Part | Files | What it does |
|---|---|---|
| Comparator cell | cells/comparator.rs | complementary input pairs on diodes, their partners on R, a ratioed pmos latch, a second stage and a current-limited output inverter. `lassotile build comparator` writes it alone with ports IN, REF, R, OUT, IBC, VDD and VSS |
| Trip bench | benches/slicer/trip.sp | the comparator with REF held by a source and OUT loaded with 50 fF. It prints the trip points' midpoint and difference from a slow triangle, and the switching time, delay and supply current under a 20 mV, 10 kHz sine |
| Comparator study | python/comparator_study.py | the trip bench at every corner with the switching-time and current checks, the hysteresis floor over 40 mismatch samples at three corners, the hand calculation of the hysteresis, and the headroom sweep of the input pairs |
| Sizing | crates/lassotile/src/sizing.rs | the comparator's bias currents, mirrors and pairs, and the feedback ratio against the floor and against a positive ln(alpha1 alpha2) at 3 sigma |

The hysteresis is 10.9 mV at tt, 8.5 mV at ss_cold and 12.5 mV at ff_hot, and no mismatch sample falls under 2.5 mV. OUT switches within 4.21 us into 50 fF at the three corners. The comparator draws 21 nA at tt and 27.5 nA at ff_hot at 1.2 V, the latter over the plan's 25 nA and listed on signoff/pending with the net REF leakage of 1.23 pA at ff_hot and 0.4 V.

## Slicer study, step 4

The pulses and current benches bring rows 1 and 3 to their schematic items at three corners. doc/slicer_study.rst gives the benches, their figures, REF's periodic level, the noise of the mismatch row, the planted fault and the time of each bench point.

| Part | Files | What it does |
|---|---|---|
| Pulses bench | benches/slicer/pulses.sp, benches/slicer/pulses_count.inc | the log-law stimulus with 50 fF on OUT. REF starts near its periodic level and is held there where it drifts, one cycle is counted with ngspice's meas, and mismatch samples get 0.4 mV rms of fixed-seed noise in 5 us steps around each edge |
| Edge counter | python/pulses.py | the second count of the same run from its raw file, run by signoff after each run, and the hand check of REF's cycle average |
| Current bench | benches/slicer/current.sp | the supply current at 1.2 V over one cycle of slicing, both bias currents included |
| Planted fault | tests/faults/no_hysteresis.patch | the comparator's feedback ratio set to 1 |

Every point of the locked rows pulse_count, pulse_count_python and current_10k holds on the schematic at tt, ss_cold and ff_hot, and all 80 samples of pulse_count_mismatch count every edge. The slicer draws 37.0 nA to 45.1 nA at 10 kHz. The project's rows at the input range's ends, 0.3 V and 0.9 V, count every edge at the three corners. pulse_count_mismatch does not catch the no_hysteresis fault, which the comparator's hysteresis floor catches instead, and the fault's pending row stays open.

## Sign-off

signoff/primitives.toml includes signoff/primitives.limits.toml, a copy of the shared lock made once with `rsync -rl --exclude pending ../shared/lock/ .` from the project's root. The slicer and flash limits came along with it. `signoff run` compares the copies with the lock by itself.

signoff/slicer.toml includes the slicer's limits with no layout yet. The settle, pulses and current benches exist among the rows' benches, and their schematic items run. The offset rows, the extracted items and the slicer's other open items stand on signoff/pending, so `make test` ends that run with SIGNOFF OPEN. The slicer's views and planted faults, the offset stretch row and the filter's listed cases stand there under the project's own keys. The project's own rows of the slicer are listed in signoff/slicer.toml with the review finding that each answers.

The lock sets no row for the primitives, so the project adds its own, each simulated by signoff on the extracted netlist.

| Rows | Bench | Bound |
|---|---|---|
| mirror_s_ratio, mirror_m_ratio, mirror_l_ratio | mirror_ratio: copy current over diode current, copy drain held at the diode's voltage, 1 uA a diode finger | within 1% of the drawn ratio at every corner |
| pair_s_offset, pair_m_offset, pair_l_offset | pair_offset: input difference that balances the drain currents, 1 uA a side, drains at 0.9 V | within 0.1 mV at every corner, nominal sample |
| pair_s_mismatch, pair_m_mismatch, pair_l_mismatch | pair_offset over 40 fixed-seed mismatch samples at tt | sigma at most 1.18 times 5.5 mV um over the root of the gate area a side |

The mismatch bound is the plan's nmos pair coefficient with the allowance for the sampling error of a 40-sample sigma that the plan uses for the slicer.

These figures come from `signoff run signoff/primitives.toml` on this tree. The Pelgrom column is the bound above without the 1.18 allowance, worked by hand.

| Cell | Area (um2) | Gate area a side (um2) | Pelgrom sigma (mV) | Sigma of 40 samples (mV) | Nominal offset, worst corner (mV) |
|---|---|---|---|---|---|
| pair_s | 48.77 | 4 | 2.75 | 2.52 | -0.0006 at ff_hot |
| pair_m | 79.93 | 8 | 1.94 | 1.72 | below 1e-12 |
| pair_l | 203.13 | 16 | 1.38 | 1.11 | below 1e-12 |

In pair_s both row ends are drains of A, because a row of 2 + 2 fingers in ABBA order has no other legal orientation. OUTP therefore carries the two dummies' strips and OUTN none, which gives the small nominal offset above. pair_m and pair_l end on the tail.

Two figures are compared with a second source after the sign-off run. python/compare_area.py compares the bounding box that lassotile reports for pair_m with signoff's pair_m.area_um2, and python/gate_width.py compares the gate width sum in each netlist with the widths of GatPoly over Activ in the GDS read back with KLayout.

signoff/pending lists every part of release 0.1 that is not built yet, and `make test` prints it. It also holds the slicer's open rows, views and faults, and the flash release, which is not started.

## CI

.ci/run installs numpy, pytest, spicelib and the klayout module from PyPI and the crates through cargo, then runs `make test`. On a clean clone with an empty HOME and the run held to 2 cores by taskset, `make test` took 3088 s, 51 min 28 s, and the whole CI run about 52 minutes. The build, the Rust and Python tests, the facts check and `signoff run signoff/primitives.toml` took 76 s together.

- `signoff run signoff/slicer.toml` took 36 min 8 s. Its spec check ran 232 bench points in 2137 s, and its fault check 30 s. doc/slicer_study.rst, section "Time on 2 cores", gives each bench's time against the plan's allowance.
- The comparator study took the rest, 182 s for the sixteen points of `comparator_study.py corners` and 634 s for the 120 mismatch samples of `comparator_study.py floor`, each with two jobs.

## Repository

    Cargo.toml, crates/lassotile/src/   the generator: tech, geometry, cell, block, device, primitive, tiler, router, netlist, gds, lef, sizing
    cells/                              one cell per file
    benches/primitives/                 ngspice decks of the project's own rows
    benches/devices/                    the devices bench and the process facts file
    benches/slicer/                     the slicer's stimulus include, settle, trip, pulses and current benches, and rival filters
    python/                             figure checks, the stimulus, the edge counter, and their tests
    tests/cases/, tests/fixtures/       test inputs we write, and saved tool output
    tests/faults/                       planted faults, as patches
    doc/                                design notes, process facts, the filter, comparator and slicer studies, the review table
    signoff/                            configurations, locked limits, pending
    .ci/run                             CI
