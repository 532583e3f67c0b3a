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

The lock sets no row for the primitives, so the project adds its own. Each mirror's copy current over its diode current, with the copy's drain held at the diode's voltage, must lie within 1% of the drawn ratio at every corner on the extracted netlist.

Two figures are compared with a second source after the sign-off run. python/compare_area.py compares the bounding box that lassotile reports for pair_m with signoff's pair_m.area_um2, and python/gate_width.py compares the gate width sum in each netlist with the widths of GatPoly over Activ in the GDS read back with KLayout.

signoff/pending lists every part of release 0.1 that is not built yet, and `make test` prints it.

## Repository

    Cargo.toml, crates/lassotile/src/   the generator: tech, geometry, cell, device, primitive, tiler, router, netlist, gds, lef
    cells/                              one cell per file
    benches/primitives/                 ngspice decks of the project's own rows
    python/                             figure checks and their tests
    signoff/                            configurations, locked limits, pending
    .ci/run                             CI
