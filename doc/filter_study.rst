Slicer study, step 2: the filter
================================

The filter of the slicer is an OTA-C unity-gain follower. REF follows IN through an 8 pF cap_cmim with tau = C / gm_eff near 6.5 ms at tt. This note gives the topology we built as the slicer cell, the figures it reaches at tt, ss_cold and ff_hot, the candidates we weighed, and what is still missing. Every figure names the command that made it. The commands run from the project's root after ``make``, and ``python3 python/filter_study.py build/spice/slicer.spice --cell slicer --ibf 3.4e-9`` is written FS below.

The design
----------

cells/slicer.rs describes the slicer as a block of matched groups, which ``lassotile build slicer`` netlists into build/spice/slicer.spice. Every group is a row that the tiler can draw, with fingers of at least 0.3 um and an even count of each device per row.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices, W and L per finger in um
     - Role
   * - bias
     - pmos 1/10, IBF diode, tail copy and loop tail copy, four fingers each
     - tail and loop currents equal to IBF
   * - references
     - pmos 0.5/20, two fingers into GC and four into VR
     - bias of the cascode gate and of the loop reference
   * - pair
     - pmos 10/2, two fingers a side, well at VDD
     - input pair on IN and REF
   * - lower_in, lower_ref
     - nmos 0.3/100, diode and copy of two fingers each
     - branch currents turned up to the pmos diodes
   * - upper
     - pmos 1/10, two fingers a side
     - pmos diodes of the two branches
   * - divided
     - pmos 0.3/160, two fingers into REF and two into the replica node R
     - the branch currents divided by about 53
   * - sink
     - nmos 0.3/400, two fingers each, sources on VSS
     - the sink on REF and its replica, one gate G
   * - cascode_ref, cascode_replica
     - nmos 0.3/200, two fingers each, gate GC
     - hold the sink's drain X at the replica's drain R2
   * - loop
     - pmos 2/10 pair on R and VR, tail from the bias group
     - sets G so that the replica sinks what R receives
   * - diodes, loop_reference
     - nmos 0.3/100 diodes on G and GC, pmos 0.3/160 diode from VR to VSS
     - loop load and the two bias voltages
   * - CREF
     - cap_cmim 73 x 73 um
     - 8 pF from REF to VSS

In normal operation the pair's branch currents reach the pmos diodes through the nmos mirrors. One divided copy pushes the REF-side branch into REF, and the other pushes the IN-side branch into R. The sink on REF and its replica share their gate and their source, and matched cascodes at equal current hold their drains at one voltage, so the sink pulls from REF what the replica sinks from R. The loop compares R with VR and moves G until the replica takes all that R receives. No device has both its gate and its drain on REF.

The bench draws 3.4 nA from IBF, which sets tau at tt to 6.5 ms. ``lassotile build slicer`` reports 51 devices with dummies, 2740 um2 of gate and 5329 um2 of capacitor.

Figures at three corners
------------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Command
   * - tau from a 5 mV step at 0.6 V (ms)
     - 6.51
     - 7.18
     - 11.66, with REF near VSS
     - FS tau
   * - REF - IN at 0.3, 0.4, 0.8 and 0.9 V (mV)
     - -0.8, -1.4, -5.2, -6.7
     - 0.05, -0.09, -1.2, -26.9
     - -232, -332, -731, -831
     - FS dc
   * - supply current at 0.4 V, IBF included (nA)
     - 15.6
     - 15.2
     - 19.2
     - FS dc
   * - offset, 40 samples at 0.6 V (mV)
     - mean -3.08, sigma 1.20 over the 36 samples that converged
     - not run
     - not run
     - FS mismatch --samples 40 --seed 1 --level 0.6
   * - t_settle at 0.4 V, up and down (ms)
     - 22.4, 21.6
     - 25.9, 26.2
     - no value
     - signoff sim signoff/slicer.toml settle --schematic
   * - t_settle at 0.8 V, up and down (ms)
     - 23.5, 21.3
     - transient aborted, 26.7
     - no value
     - signoff sim signoff/slicer.toml settle --schematic
   * - sum of magnitudes on REF at 0.4 and 0.8 V (pA)
     - 0.80, 4.12
     - not run
     - 18.2, 18.2
     - FS leakage --levels 0.4,0.8 --corner ff_hot,tt

At ss_cold tau times 0.9 over 1.1 gives 5.9 ms for the crossing with bcs passives, inside the window of 2.2 ms to 14 ms. The crossing of ff_hot with wcs passives would give 14.2 ms from the ff_hot figure, but that figure belongs to a filter whose REF sits near VSS, so neither it nor the crossing counts as met.

The settle bench takes its final value from an operating point at the stepped IN and fails when REF ends more than 5 mV from it. python/tests/test_settle.py feeds the same measure a trace that moves 8 mV in 60 ms toward a final value 100 mV away, and the measure fails it. The same tests compare a tanh-law trace with the hand integral, 3.36 tau at 27 C.

REF leakage
-----------

FS leakage lists every terminal on REF with its area, the voltages of its device and its current into REF from the model's operating point. At tt the sum of magnitudes is 0.80 pA at 0.4 V and 4.12 pA at 0.8 V. At 0.8 V the pair's REF gate passes -3.70 pA, because its drain sits 0.64 V below its gate. That breaks the budget of 1.0 pA at tt already, and it is the first fault to mend in this design.

At ff_hot the filter does not hold REF near IN, so the ff_hot rows describe REF at about 0.07 V. There the pair's REF gate passes 12.6 pA, the p+ drain of the divided copy 4.05 pA and the cascode's gate overlap -1.41 pA. The comparison of REF - IN at ff_hot with the sum over gm_eff by hand is not meaningful until REF follows IN there, and we have not made it.

We moved the divided copies' pattern from DABBAD to DBAABD. With the REF copy at the row's ends its dummies put two more p+ strips on REF, 2.5 pA each at ff_hot, and now they sit on R.

Tolerances
----------

FS tolerance --corner ff_hot --level 0.4 gives REF - IN of -331.9101 mV at abstol and gmin of 1e-15 and -331.9105 mV at 1e-16, 0.0003 mV apart. The agreement holds for the broken ff_hot state and has to be repeated once the filter works there.

Input range
-----------

FS headroom --devices xpair_a,xpair_b,xbias_b sweeps IN from 0.25 V to 0.92 V. At ff 85 C with 1.08 V the least Vds is 7.01 UT for the IN device and 4.66 UT for the REF device, both at IN = 0.25 V, and 26.8 UT for the tail at 0.92 V. At ss_cold the sweep does not converge, so that half of the table is missing. FS dc shows the cause at the top, where REF - IN reaches -26.9 mV at 0.9 V as the pmos pair's tail runs out of headroom. The settle bench's transient from 0.8 V to 0.9 V at ss_cold aborts with a time step too small.

Candidates
----------

We weighed the plan's three candidates and the one built.

- The plan's first candidate drives the sink's gate from a loop that holds R at REF's voltage. The loop's own input pair then needs IN's whole range of 0.25 V to 0.92 V, which no single pair of one type meets at ss_cold and at ff 85 C with 1.08 V. We did not simulate it as a subcircuit.
- The plan's second candidate fixes the sink's gate and drives its source. At 40 pA an nmos of our smallest drawable W/L needs about +0.19 V of Vgs at ss_cold and about -0.07 V at ff_hot, so the source would have to rise above the 0.16 V that leaves 4 UT below REF's floor of 0.28 V at ff_hot. We dropped it by that hand calculation.
- The plan's third candidate, complementary input pairs, is the answer to the input range. We did not build it in this step.
- The built candidate keeps the loop's input on R and a fixed VR, so the loop needs no wide input range, and matched cascodes give the sink and its replica equal Vds. It is the only candidate with figures above.

None of the candidates was sized by ``lassotile size slicer``, which still describes the plan's starting point only.

Misses
------

These cases stay on signoff/pending with the figures above.

- ff_hot. The sink and its replica at 40 pA still pass more than the divided copies at G = 0, so the loop sits at its floor and REF falls to about 0.07 V. The sink needs a lifted source or a smaller W/L than the tiler's 0.3 um fingers allow at a sane length. Attempts, all at ff_hot on an operating point: four 0.15/100 devices in series with the sources on VSS left G at 3 mV and REF - IN between +88 mV and -75 mV from 0.25 V to 0.92 V, ideal rails lifting the sources by 0.1 V held REF - IN within -37 to +5 mV, and the drawable 0.3/400 pair gives -232 to -831 mV.
- ss_cold from 0.8 V to 0.9 V. The pmos pair loses its tail at the top, and operating points between 0.25 V and 0.92 V often fall back on ngspice's transient operating point.
- The REF leakage budget at tt from 0.8 V, set by the pair's REF gate.
- The sizing code's description of the candidates.

Choice
------

We keep the built candidate as the slicer cell for now, because it is the only one that settles within 27 ms at tt and at ss_cold from 0.4 V and that the tiler can draw. It is not the filter to sign off. The next attempt lifts the sink's sources on a rail of about 0.1 V at ff_hot, gives the REF-side pair device a cascode that holds its drain within 0.15 V of REF, and adds an nmos pair for the top of IN's range.
