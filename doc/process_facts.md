# Process facts

We regenerate the figures of the section "Process facts that set the design" of the lassotile architecture from the kit's models. The devices are the kit's sg13_lv_nmos and sg13_lv_pmos with one finger, read through cornerMOSlv.lib with the PSP models that the kit's .spiceinit loads, in ngspice.

`make facts` runs `python3 benches/devices/facts.py`, which simulates the decks in benches/devices and writes this note and benches/devices/process_facts.toml, the facts file that the sizing code reads. `make facts-check` regenerates both into build/facts and fails if either differs from the committed copy.

## Method

- Each deck holds many devices and is solved with one op for each condition.
- Every terminal of a device sits on its own voltage source, so each terminal current is read apart and no junction or gate current passes through the source that reads the channel.
- Each device has its gate at 0 V and its other terminals at their voltages relative to the gate. The model joins the gate to an internal node through a fraction of an ohm, and with the gate at 0.6 V the rounding of that node moved the gate current by more than abstol, so the pmos leak deck at ff and ss never converged.
- Every deck sets abstol and gmin to 1e-15. Each current is the model's value at fixed terminal voltages, so figures below abstol are still the model's own.
- A current into a terminal from outside is positive. A channel current is positive from drain to source in the nmos and from source to drain in the pmos. Per-square figures divide a current by W/L and gate figures by W L.
- The plan's figures stand beside ours with our sign. Below each table a sentence names every figure that differs from the plan's by more than 20%.

The three conditions are these.

| Condition | Models | Temperature (C) | VDD (V) |
|---|---|---|---|
| tt_27 | mos_tt | 27 | 1.2 |
| ff_85 | mos_ff | 85 | 1.32 |
| ss_m40 | mos_ss | -40 | 1.08 |

## Channel current at Vgs = 0

`python3 benches/devices/facts.py --only leak` gives every figure in this section. The device is W = L = 10 um with |Vds| = 0.6 V, and the channel current is read at its source, so the tunnelling between gate and drain does not count. Its well or bulk is on a source of its own at the source's voltage.

| Condition | nmos per square | Plan | pmos per square | Plan |
|---|---|---|---|---|
| tt_27 | 2.41 nA | 2.4 nA | 2.16 pA | 4.6 pA |
| ff_85 | 40.1 nA | 40 nA | 154 pA | 0.20 nA |
| ss_m40 | 24.1 pA | 24 pA | 3.11 fA | below 0.35 pA |

The pmos current per square at tt_27 is 2.16 pA against the plan's 4.6 pA, 53% below it. The pmos current per square at ff_85 is 154 pA against the plan's 0.20 nA, 23% below it.

For the pmos at tt_27 and the pmos at ff_85 the plan's figure matches the drain current (4.64 pA and 203 pA), which at W/L = 1 is also the current per square and includes the gate current.

The terminal currents of the same device follow, each into its terminal. The per-square column repeats the figure above.

| Type | Condition | Drain | Gate | Source | Channel per square |
|---|---|---|---|---|---|
| nmos | tt_27 | 2.41 nA | -900 fA | -2.41 nA | 2.41 nA |
| nmos | ff_85 | 40.1 nA | -7.27 pA | -40.1 nA | 40.1 nA |
| nmos | ss_m40 | 24.2 pA | -100 fA | -24.1 pA | 24.1 pA |
| pmos | tt_27 | -4.64 pA | 2.35 pA | 2.16 pA | 2.16 pA |
| pmos | ff_85 | -203 pA | 13.3 pA | 154 pA | 154 pA |
| pmos | ss_m40 | -354 fA | 351 fA | 3.11 fA | 3.11 fA |

The gate current is more than half the drain current in the pmos at tt_27 and the pmos at ss_m40. There the drain current is mostly tunnelling from the gate, and only the source reads the channel.

### Width

The nmos current per square at L = 10 um depends on width.

| W (um) | tt_27 | Plan | ff_85 | Plan | ss_m40 |
|---|---|---|---|---|---|
| 0.15 | 1.7 nA | 1.7 nA | 105 nA | 105 nA | 2.02 pA |
| 0.3 | 1.09 nA | 1.1 nA | 40.8 nA | 41 nA | 3.08 pA |
| 1 | 910 pA | 0.9 nA | 21.7 nA | 22 nA | 5.23 pA |
| 10 | 2.41 nA | 2.4 nA | 40.1 nA | 40 nA | 24.1 pA |

Every figure in this table is within 20% of the plan's.

### Every width and length

The facts file holds the current per square for every width and length below. The kit's models are fitted for W and L up to 10 um, so the columns at L = 30, 100, 200, 400 and 800 um are the model's extrapolation.

| Type | Condition | W (um) | L = 1 um | L = 3 um | L = 10 um | L = 30 um | L = 100 um | L = 200 um | L = 400 um | L = 800 um |
|---|---|---|---|---|---|---|---|---|---|---|
| nmos | tt_27 | 0.15 | 289 pA | 799 pA | 1.7 nA | 2.99 nA | 5.18 nA | 6.91 nA | 8.95 nA | 10.8 nA |
| nmos | tt_27 | 0.3 | 213 pA | 543 pA | 1.09 nA | 1.85 nA | 3.12 nA | 4.12 nA | 5.35 nA | 6.74 nA |
| nmos | tt_27 | 1 | 203 pA | 475 pA | 910 pA | 1.5 nA | 2.46 nA | 3.22 nA | 4.16 nA | 5.28 nA |
| nmos | tt_27 | 10 | 549 pA | 1.27 nA | 2.41 nA | 3.95 nA | 6.46 nA | 8.43 nA | 10.9 nA | 13.8 nA |
| nmos | ff_85 | 0.15 | 34.8 nA | 68.6 nA | 105 nA | 139 nA | 180 nA | 203 nA | 216 nA | 180 nA |
| nmos | ff_85 | 0.3 | 14.4 nA | 27.2 nA | 40.8 nA | 54 nA | 70.3 nA | 80.4 nA | 89.3 nA | 89.9 nA |
| nmos | ff_85 | 1 | 8.6 nA | 15 nA | 21.7 nA | 28.2 nA | 36.5 nA | 41.8 nA | 47 nA | 50 nA |
| nmos | ff_85 | 10 | 16.4 nA | 28.2 nA | 40.1 nA | 51.8 nA | 66.3 nA | 75.6 nA | 84.9 nA | 92 nA |
| nmos | ss_m40 | 0.15 | 118 fA | 564 fA | 2.02 pA | 5.45 pA | 14.6 pA | 24.7 pA | 40.5 pA | 63.6 pA |
| nmos | ss_m40 | 0.3 | 207 fA | 921 fA | 3.08 pA | 7.93 pA | 20.3 pA | 33.7 pA | 54.6 pA | 86.3 pA |
| nmos | ss_m40 | 1 | 401 fA | 1.65 pA | 5.23 pA | 12.9 pA | 32 pA | 52.3 pA | 83.5 pA | 131 pA |
| nmos | ss_m40 | 10 | 1.89 pA | 7.67 pA | 24.1 pA | 59.2 pA | 145 pA | 237 pA | 377 pA | 588 pA |
| pmos | tt_27 | 0.15 | 2.11 pA | 1.94 pA | 1.98 pA | 2.07 pA | 2.33 pA | 2.68 pA | 3.39 pA | 4.76 pA |
| pmos | tt_27 | 0.3 | 2.48 pA | 2.64 pA | 2.75 pA | 2.8 pA | 2.87 pA | 2.98 pA | 3.2 pA | 3.55 pA |
| pmos | tt_27 | 1 | 2.23 pA | 2.5 pA | 2.62 pA | 2.64 pA | 2.59 pA | 2.54 pA | 2.44 pA | 2.15 pA |
| pmos | tt_27 | 10 | 1.81 pA | 2.06 pA | 2.16 pA | 2.17 pA | 2.1 pA | 2 pA | 1.81 pA | 1.32 pA |
| pmos | ff_85 | 0.15 | 358 pA | 358 pA | 367 pA | 369 pA | 364 pA | 355 pA | 335 pA | 275 pA |
| pmos | ff_85 | 0.3 | 258 pA | 282 pA | 293 pA | 294 pA | 286 pA | 274 pA | 247 pA | 167 pA |
| pmos | ff_85 | 1 | 175 pA | 196 pA | 204 pA | 204 pA | 197 pA | 185 pA | 159 pA | 79.1 pA |
| pmos | ff_85 | 10 | 130 pA | 147 pA | 154 pA | 153 pA | 147 pA | 137 pA | 113 pA | 39.5 pA |
| pmos | ss_m40 | 0.15 | 5.03 fA | 12.9 fA | 40.9 fA | 121 fA | 401 fA | 801 fA | 1.6 pA | 3.2 pA |
| pmos | ss_m40 | 0.3 | 3.97 fA | 8.06 fA | 22.2 fA | 62.2 fA | 202 fA | 402 fA | 802 fA | 1.6 pA |
| pmos | ss_m40 | 1 | 2.91 fA | 4.43 fA | 8.79 fA | 20.8 fA | 62.7 fA | 123 fA | 242 fA | 482 fA |
| pmos | ss_m40 | 10 | 2.07 fA | 2.54 fA | 3.11 fA | 4.33 fA | 8.44 fA | 14.3 fA | 26.2 fA | 49.8 fA |

## Subthreshold slope

`python3 benches/devices/facts.py --only slope` gives every figure in this section. The device is W = L = 10 um with |Vds| = 0.6 V. We take n = dVgs / (UT ln(I2 / I1)) with UT = kT/q at the run's temperature, between |Vgs| = -0.2 V and -0.1 V (below) and between 0.05 V and 0.15 V (above). Each condition is named by process and temperature.

The currents are the channel current that the model reports for each device (its operating-point value ids), not the source current. At |Vgs| = -0.2 V the pmos gate sits above its source, and at tt_27 its source passes 695 fA of which the channel carries 4.41 fA. The rest is tunnelling from the gate.

| Type | Process | below at -40 C | below at 27 C | below at 85 C | above at -40 C | above at 27 C | above at 85 C | Plan, below at 27 C |
|---|---|---|---|---|---|---|---|---|
| nmos | tt | 1.23 | 1.23 | 1.23 | 1.22 | 1.3 | 1.5 | about 1.4 |
| nmos | ff | 1.23 | 1.22 | 1.22 | 1.24 | 1.38 | 1.65 |  |
| nmos | ss | 1.24 | 1.23 | 1.23 | 1.21 | 1.25 | 1.38 |  |
| pmos | tt | 1.24 | 1.26 | 1.28 | 1.2 | 1.22 | 1.23 | about 1.4 |
| pmos | ff | 1.23 | 1.25 | 1.27 | 1.2 | 1.21 | 1.24 |  |
| pmos | ss | 1.24 | 1.27 | 1.29 | 1.21 | 1.22 | 1.24 |  |

The nmos at tt_27 below gives 73 mV per decade, where the plan gives 84 mV per decade.

Every figure in this table is within 20% of the plan's.

## Gate current

`python3 benches/devices/facts.py --only gate` gives every figure in this section. The device is W = L = 10 um, and the figure is its gate current divided by W L. The biases are these.

| Bias | nmos | pmos |
|---|---|---|
| diode_V | gate and drain at V, source and bulk at 0 V | source and well at 0.6 V, gate and drain V below them |
| vgs0_vds0p5 | gate and source at 0.4 V, drain at 0.9 V, bulk at 0 V | gate, source and well at 0.9 V, drain at 0.4 V |
| g0p6_s0p65_dD_well_vdd |  | gate at 0.6 V, source at 0.65 V, drain at D, well at VDD |
| g0p6_s0p65_dD_well_source |  | the same with the well at the source |

| Type | Bias | tt_27 per um2 | Plan | ff_85 per um2 | Plan | ss_m40 per um2 | Plan |
|---|---|---|---|---|---|---|---|
| nmos | diode_0p05 | 623 aA |  | 26.7 fA |  | 6.88 aA |  |
| nmos | diode_0p1 | 3.44 fA |  | 96.7 fA |  | 33.8 aA |  |
| nmos | diode_0p15 | 14.7 fA |  | 245 fA |  | 215 aA |  |
| nmos | diode_0p2 | 45.7 fA |  | 518 fA |  | 1.48 fA |  |
| nmos | diode_0p25 | 109 fA |  | 969 fA |  | 7.4 fA |  |
| nmos | diode_0p3 | 218 fA | 0.22 pA | 1.68 pA | 1.7 pA | 22.6 fA | 0.02 pA |
| nmos | vgs0_vds0p5 | -5.28 fA | 5 fA, sign not given | -41.9 fA | 42 fA, sign not given | -577 aA |  |
| pmos | diode_0p05 | -1.96 fA |  | -13 fA |  | -263 aA |  |
| pmos | diode_0p1 | -3.99 fA |  | -28.6 fA |  | -539 aA |  |
| pmos | diode_0p15 | -6.21 fA |  | -54.2 fA |  | -826 aA |  |
| pmos | diode_0p2 | -9.56 fA |  | -115 fA |  | -1.15 fA |  |
| pmos | diode_0p25 | -18.1 fA |  | -263 fA |  | -1.57 fA |  |
| pmos | diode_0p3 | -47.1 fA |  | -555 fA |  | -2.41 fA |  |
| pmos | vgs0_vds0p5 | 17.9 fA |  | 103 fA |  | 2.63 fA |  |
| pmos | g0p6_s0p65_d0p2_well_vdd | 11.5 fA |  | 66 fA | 65 fA | 1.67 fA |  |
| pmos | g0p6_s0p65_d0p45_well_vdd | 3.8 fA |  | 22.8 fA | 22 fA | 528 aA |  |
| pmos | g0p6_s0p65_d0p6_well_vdd | -1.95 fA |  | -12.2 fA | -13 fA | -263 aA |  |
| pmos | g0p6_s0p65_d0p2_well_source | 11.5 fA |  | 65.3 fA | 65 fA | 1.67 fA |  |
| pmos | g0p6_s0p65_d0p45_well_source | 3.79 fA |  | 22.2 fA | 22 fA | 528 aA |  |
| pmos | g0p6_s0p65_d0p6_well_source | -1.96 fA |  | -13 fA | -13 fA | -263 aA |  |

Every figure in this table is within 20% of the plan's.

## Junction current

`python3 benches/devices/facts.py --only junction` gives every figure in this section. A pmos of W = 10 um and L = 1 um has its drain, gate and source on one node at 0.4 V and its well at the condition's VDD. The figure is the current out of that node divided by the drain and source diffusion that the kit's model computes for one finger, as = ad = W z1 with z1 = 0.34 um, 6.8 um2 in all. The model adds the perimeter part from ps = pd = 2 (W + z1), so the figure holds it at this shape. An nmos of the same size in the substrate at 0 V gives the n+ figure. Its sign is negative because the current flows from the node into the substrate.

| Condition | p+ in the well per um2 | Plan | n+ in the substrate per um2 | Plan |
|---|---|---|---|---|
| tt_27 | 48.2 fA | 0.05 pA | -1.27 fA |  |
| ff_85 | 16 pA | 16 pA | -84.6 fA | under 1 pA |
| ss_m40 | 2.48 aA |  | -1.06 aA |  |

Every figure in this table is within 20% of the plan's.

## Threshold mismatch

`python3 benches/devices/facts.py --only avt` gives every figure in this section. One deck holds 300 diodes of each type, W = L = 4 um, each fed 100 nA from its own current source, with the models mos_tt_mismatch at 27 C and seed 1. Each instance draws its own mismatch, so one op gives 300 samples, and two runs with one seed give the same draw. The coefficient is the sample deviation of Vgs (ddof = 1) times sqrt(W L). The 40-sample figure takes the first 40 diodes of each type. The sizing code takes the 300-sample figure, because a 40-sample sigma can read a fifth low.

At 1 nA the nmos diode sits within about one thermal voltage of 0 V. There its drain term takes up part of each threshold shift and the deviation of Vgs reads low, so the deck feeds every diode the larger current.

| Type | 40 samples (mV um) | 300 samples (mV um) | Plan (mV um) |
|---|---|---|---|
| nmos | 3.59 | 3.73 | 3.9 |
| pmos | 2.27 | 2.3 | 2.2 |

The plan's figures equal the delvto coefficients of the kit's mismatch file.

Every figure in this table is within 20% of the plan's.
