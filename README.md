# lassotile

lassotile is a layout generator for matched analog structures on the IHP SG13G2 open process kit. One typed description of a cell gives its SPICE netlist, its GDS layout and its LEF abstract, so the schematic that LVS compares against is written apart from the layout by the same description. Its first user is a pixel slicer for a temporal-frequency imager, followed by a column flash converter.

Release 0.1 holds the primitives. This tree has the ABBA differential pair and the interdigitated nmos current mirror at three sizes each.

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

    make            # builds every cell into build/spice, build/gds and build/lef
    make test       # unit tests, sign-off, and two figures against a second source

`lassotile build CELL` builds one cell, and `lassotile list` names them. Each cell lives in its own file under cells/.

## Tools

The project needs these on the machine. .ci/run installs the Python packages and the Rust crates.

- `signoff`, the sign-off command. Only a last line of SIGNOFF PASS is signed off.
- Rust 1.95 with cargo, and the crates gds21 and lef21.
- Python 3.11 with pytest and the klayout module.
- ngspice, Magic, Netgen and KLayout, which signoff runs, and the IHP SG13G2 kit under $PDK_ROOT.

## Sign-off

signoff/primitives.toml includes signoff/primitives.limits.toml, a copy of the shared lock made once with `rsync -rl --exclude pending ../shared/lock/ .` from the project's root. The slicer and flash limits came along and wait for their designs. `signoff run` compares the copies with the lock by itself.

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

signoff/pending lists every part of release 0.1 that is not built yet, and `make test` prints it. It also holds the slicer and flash releases, which are not started, and the five cases of doc/design_review.rst that wait for the slicer's benches.

## CI

.ci/run installs pytest and the klayout module from PyPI and the crates through cargo, then runs `make test`. On a clean clone with an empty HOME and the run held to 2 cores by taskset, two runs took 49 s and 63 s, of which `make test` took 47 s and 62 s.

## Repository

    Cargo.toml, crates/lassotile/src/   the generator: tech, geometry, cell, device, primitive, tiler, router, netlist, gds, lef
    cells/                              one cell per file
    benches/primitives/                 ngspice decks of the project's own rows
    python/                             figure checks and their tests
    doc/                                design notes, the review table
    signoff/                            configurations, locked limits, pending
    .ci/run                             CI
