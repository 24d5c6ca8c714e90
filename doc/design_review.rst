Design review
=============

The findings of the design review of the architecture, with the test or run that covers each one. A finding
whose part is not built yet says so, and its test is still to be written with that part.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 26 12

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - DR-1
     - Eight 1p41 units of 5 um (59.5 kOhm) run the core near 1.9 uA, so the trim search stops at code 0 and
       iref_trimmed fails away from tt_rchi_3v30.
     - high
     - R of 12 units (88 kOhm, 0.98 uA); an all-region hand model with M2's body effect.
     - The iref bench prints the searched code (16 +/- 4 at tt_3v30, 1 to 30 at the resistor corners);
       hand_beta_current; a unit test of the all-region relation at ic = 0.01 and 100.
     - covered: R is 12 units of 1p41 x 5 um (89.2 kOhm) in blocks/delay_bias.toml. In `signoff run
       signoff/delay_bias.toml` on the extracted block the iref bench finds code 14 at tt_3v30 (15 at ff, 3 at
       tt_rclo_3v30, 26 at tt_rchi_3v30), and iref_trimmed passes at all 17 corners (1.987 to 2.021 uA).
       hand_beta_current gives 13.5 % (hand 0.820 uA, simulated 0.948 uA) against its 15 %.
       `hand.core_current` meets its weak form within 4 % at ic = 0.01 and its strong form within 0.5 % at
       ic = 100 in tests/test_hand.py.
   * - DR-2
     - An equal-unit sink pair sets I2(8) = 1.048 I1, so the pair trim's centre lies 8 LSB off.
     - high
     - Both sinks carry I1 - 8 I_pLSB plus an identical 4-bit leg, unit 1's leg wired to code 8.
     - A DC check of I2(8)/I1 within 0.3 % at tt_3v30; delay_gain_match; the 40-seed mean of
       offset_untrimmed_lsb within 0.5 LSB.
     - covered: both sinks are sides of the pair `sink_pair` with an identical 4-bit leg each, unit 1's
       wired to code 8. In `taskset -c 0-5 make signoff` on the finished layout (working tree of commit eca7c85)
       the project row pair_centre (bench ptrim, the sink currents from the X slopes corrected for the extracted
       capacitance on each X) gives I2(8)/I1 - 1 = 0.0005 % at tt_3v30 against 0.3 %, delay_gain_match is at
       most 0.048 % over the 17 corners, and the project row pair_offset_mean, now binding, gives a 40-seed mean
       of offset_untrimmed_lsb of -0.03 LSB against 0.5 LSB (sigma 1.61 LSB). The first placement missed it at
       -2.06 LSB (sigma 1.12 LSB, the CI run on a fresh clone of commit 98e508f), because DONE1 and DONEB1
       carried 2.2 and 3.4 fF more wiring than DONE2 and DONEB2. The finished floorplan draws the two units
       mirror-symmetric about the block's axis, and their nets match within 0.15 fF in the extraction.
   * - DR-3
     - With two inverters after the detector OUT falls at T(Vc), and a rising-edge measure reads the
       re-sample edge.
     - high
     - Detector plus two inverters, so OUT rises at T(Vc); every bench names its edge.
     - The vcdu bench prints OUT's level before START; hand_delay_abs; a unit test of the edge reader with
       only a falling edge.
     - partly covered: the detector and two inverters make OUT rise at T(Vc). benches/delay_bias/vcdu.py
       refuses a run in which OUT is not below 10 % of VDD 10 ns before any START, or in which a START has no
       rising OUT edge of its own unit, and tests/test_vcdu.py gives its edge reader a waveform with only a
       falling edge, which must fail. hand_delay_abs waits for the hand delay model.
   * - DR-4
     - The walk's last step bounds residual_lsb at 0.5, so pair_residual cannot fail.
     - high
     - LSB measured apart from the walk, (t2(0) - t2(15)) / 15; a wrong-way step fails the run.
     - The fault with pair-trim bits [1, 2, 8, 8] must fail pair_residual; a unit test with a
       non-monotonic table.
     - covered: `dintrel/calibrate.py` takes the LSB from pcode 0 and 15 apart from the walk, and a step the
       wrong way stops the walk with walk_ok = 0 (project rows cal_walk and cal_corners_walk). In
       tests/test_calibrate.py a table of bits [1, 2, 8, 8] that the walk crosses without a wrong-way step leaves
       1.97 LSB where the walk's last step would give at most 0.5, and a non-monotonic table fails on the
       wrong-way step. The project fault pair_trim_bits_wrong plants those bits in both legs; in the CI run on
       commit 98e508f all 40 samples gave figures and 27 left more than 1 LSB (up to 4.09), so pair_residual
       failed and the fault was caught.
   * - DR-5
     - About 540 ngspice runs at 6.5 s of model loading each, and the vcdu transient at a 1 ns step, need
       about 95 minutes on 2 cores.
     - high
     - 10 ns maximum step with breakpoints; a static start-up bench; one Monte Carlo deck for every
       primitive test cell; a measured time for every bench.
     - Timing part: `taskset -c 0,1 bash .ci/run` with an empty HOME on a fresh clone of commit 3c5d8f2 took
       9 min 7 s, setup of both venvs included (5 min 34 s for commit f62a385, before the cascode fault and
       the sorted-rows test). The benches, each timed on that commit with `taskset -c 0,1 signoff sim`:
       mirror_n4 7.7 s, mirror_ncas 13.7 s, mirror_pcas 10.1 s, mirror_nlong 11.9 s, ccpair_n 11.5 s
       (7 corners each) and the shared Monte Carlo deck 82 s (40 seeds); `make check-geometry` 7.0 s. The one
       Monte Carlo deck is benches/mc/mismatch.sp, which holds every primitive test cell. With the arrays
       (commit fed39fd) the same CI run took 15 min 18 s, and `taskset -c 0,1 signoff sim` gave bwarray_p5
       11.2 s, resarray_x8 5.9 s and the Monte Carlo deck 3 min 54 s, which now sweeps the 32 trim codes in
       each of the 40 seeds. The block's benches on its first extracted netlist (commit ae7f495), timed the
       same way: iref 180 s, trim 110 s, line 117 s (51 runs), startup 80 s, hand 16 s and trimreach 125 s
       (8 seeds at each resistor corner), and the CI run took 36 min 45 s. The 10 ns step test waits for the
       vcdu bench.
     - partly covered: CI time and the shared deck as above. The steps bench runs one cycle at tt_3v30, unit 1
       at 2.0 V and unit 2 at 3.0 V, with the vcdu settings (10 ns maximum step, default tolerances) and again
       at 0.5 ns with reltol 1e-4, chgtol 1e-17 and trtol 1: the two OUT edges of the 10 ns run come 1.52 and
       1.63 ns early, so the project row edge_step (0.1 ns) fails and stands on signoff/pending, while the two
       errors lie within 0.11 ns of each other (row edge_step_spread, 0.5 ns; 0.18 ns over four edges of two
       cycles in an earlier run), which bounds the error of every slope, residual and difference that the vcdu
       rows use. Attempts on one cycle of the extracted block at tt_3v30, against a
       0.5 ns run at tight tolerances, CPU time on one core: default tolerances 2.2 ns (10 s); reltol 1e-4
       1.4 ns (14 s); chgtol 1e-17 and trtol 1 0.3 to 0.45 ns (18 to 24 s); reltol 1e-4 with a 2 ns maximum
       step 0.09 ns (22 s); all three tight tolerances 0.07 ns (34 s). The vcdu bench runs 17 cycles at 17
       corners, so the tolerances that meet 0.1 ns would cost 2.3 to 3.5 times its 2 CPU-minutes a corner.
       With the delay units drawn, `taskset -c 2,3 signoff sim signoff/delay_bias.toml BENCH` on commit 13bfe85,
       with a CI run on two other cores beside it, took: vcdu 998 s (17 corners), steps 191 s (the two-cycle
       form, one run), ptrim 88 s, iref 349 s, trim 196 s, line 260 s (51 runs), startup 184 s, hand 30 s and
       trimreach 227 s, each with its extraction. The iref bench has since read only the searched code at the
       corner supply (23 s a corner against 36 s), and the steps bench runs one cycle (58 s of CPU). The block's
       extraction holds 335 devices against about 180 before the delay units, so every block bench costs about
       twice what it did, and the vcdu bench's cycles sit near the floor of the 10 ns step (8 700 time points for
       69 us). `taskset -c 0,1 bash .ci/run` with an empty HOME on a fresh clone of commit 8408cd1, with those
       bench runs and other simulations beside it, passed in 106 min: 42 min for the block's rows and 43 min for
       its six faults in `signoff run signoff/delay_bias.toml`, of which discharge_via_open_gain runs
       the vcdu bench at 17 corners one after another on the one core that signoff gives each fault. That is
       outside both the 30-minute working budget and the 60-minute limit. The later commits of the change cut
       the vcdu search and power-up, the iref count and the steps bench.
   * - DR-6
     - Detector gates, the MiM's edge term and the junctions add 5 to 8 % to C on X, against the 5 % of
       hand_delay_gain.
     - medium
     - The hand model counts every capacitance on X, the extracted wiring included.
     - hand_delay_gain; a test that the hand C grows by Cox W L when the detector NMOS length is doubled.
     - not built yet: hand.py has no delay model. The extraction of the block gives about 110 fF of wiring on
       each X net, 44 fF of which Magic extracts from the MiM's own perimeter on top of the model's value.
   * - DR-7
     - An empty sink drops into triode while START is high and delays the other unit by about 6.5 ns.
     - medium
     - The sink is steered to VDD and X pulled to VSS once the unit's own detector has switched.
     - delay_crosstalk from the four crossed cycles of the vcdu bench.
     - covered: a sink is steered to VDD and X pulled to VSS by the unit's own DONE. delay_crosstalk from the
       four crossed cycles of the vcdu bench is at most 0.53 % FS over the 17 corners in `signoff run
       signoff/delay_bias.toml` on the extracted block. An earlier placement, with VCN beside the output nets of
       unit 1, gave 0.71 to 0.75 % at tt_3v30 (the vcdu deck run in ngspice outside the signoff command on that
       extraction) through VCN, the cascode gate that both sinks share; VCN now keeps an empty track on either
       side.
   * - DR-8
     - A progress line that prints "centroid" or "guard ring", or a patch that moves a unit across its ring,
       lets a broken sub-check count a fault as caught.
     - medium
     - The locked words only in failure lines; the off-centroid patch moves one unit 80 nm inside its hole.
     - tests/test_faults.py plants each patch in a copy, rebuilds the cells that the patch changes, runs the
       check and expects exactly one failure line, holding its own word and not the other's, and no progress
       line with either word. `signoff run signoff/primitives.toml` plants the faults of the primitive cells
       (ccpair_unit_off_centroid.patch, mirror_ring_deleted.patch and cascode_mirror_off_centroid.patch), and
       `signoff run signoff/delay_bias.toml` plants the locked pair_unit_off_centroid and guard_ring_deleted in
       the block itself: one unit of the block's sink pair moved 80 nm inside its ring hole (side A's centroid
       40 nm off) and the sink pair's ring deleted (16 of 309 gates outside every ring), both found by the check
       of the whole block as placed. tests/test_geometry.py holds the hand-made cases (4, 5 and 6 nm off, a ring
       with a gap, the wrong ring kind, a PMOS ring in another well, two pairs in both orders, a hand-calculated
       centroid, a missing or garbled GDS or extraction, and for the whole block a mirrored pair, a unit 6 nm
       off, a gate in no instance and in two).
     - covered on the primitive test cells and on the block.
   * - DR-9
     - Eight 1p41 x 5 um resistor units give 1.24 % for the ratio of two halves, and a 1:1 PMOS mirror of
       0.5/20 units 3.4 %, against limits of 0.5 % and 1 %.
     - medium
     - The primitive test cells are precision instances sized to their limits; the block keeps its sizes.
     - The 40-seed rows of `signoff run signoff/primitives.toml`, each against 1 %. In the run of `make test`
       on the change that split mirror_ncas for DR-10: mirror_n4 (5/10, 50 um2 a unit, gm/Id near 6 at 2.5 uA)
       0.72 %, against 0.78 % from the hand estimate; mirror_ncas (two 2.5/10 units a branch, 50 um2) 0.84 %
       and 0.75 % for its two outputs; mirror_pcas 0.62 %; mirror_nlong (two 3.5/14 in series, 98 um2 a unit)
       0.78 %; ccpair_n (4 + 4 units of 5/5) 0.97 mV against 2 mV, and 1.16 mV from the hand estimate. The
       shared deck draws the devices in order, so adding units to mirror_ncas changed the draws of the cells
       after it. The CI run of commit f62a385 had given 0.73 % for mirror_pcas, 0.59 % for mirror_nlong and
       1.25 mV for ccpair_n. Before commit 15f5863 a mirror_pcas with one 10.5/10 unit a side (105 um2) gave
       1.07 % in a local `signoff run`, so the kit's PMOS mismatch runs above 12 mV um, and the cell now has
       two units a side (210 um2). With the arrays added, `taskset -c 0,1 signoff sim signoff/primitives.toml mc`
       gave resarray_x8 (eight 2p85 x 20 um units) 0.41 % against 0.5 %, next to 0.43 % from the hand estimate
       of 4.64 %·um / sqrt(2.85 um x 20 um) = 0.61 % a unit and sqrt(2/4) for two halves of four. The same run
       gave the largest bwarray_p5 DNL of 0.26 LSB over the 40 seeds (stretch row, 0.5 LSB) and left the mirror
       and pair figures above unchanged.
     - covered: every 40-seed row of the primitives passes.
   * - DR-10
     - The centroid sub-check grouped sides by one drain net, so a cascoded or stacked side, whose units each
       have an inner net, gave no pair: mirror_pcas drawn D A A B B D passed with "pairs found: 0".
     - high
     - A side is followed through inner nets (two channel terminals, no gate, no port) to the net where it
       ends. Every group of two or more sides on one source net is held, every side against every other. A
       pair or a mirror with `pattern = "centroid"` that gives no group fails. mirror_ncas is drawn 2:2:2 of
       half-width units, so that its three branches share one centroid.
     - tests/test_geometry.py: a cascoded pair 4 nm off (passes) and 6 nm off (fails), a stacked pair centred
       and with one upper device 6 nm off, units drawn mirrored (centred, and one unit 6 nm off), three sides
       with the larger offset on the first or on the last side, a symmetric mirror with no group (fails), a
       linear row (reported, not held). The fault cascode_mirror_off_centroid in
       `signoff run signoff/primitives.toml`. tests/test_faults.py applies tests/faults/mirror_rows_sorted.patch
       (the failing case) to a copy, and all four mirrors fail. On the block, `make check-geometry` holds the
       cascoded core_pmos (PG and VCN on VDD, 0.0 nm), the core group with its separate sources (NG and PG on
       VSS+SR, 0.0 nm), the sink pair, the trim array and both legs, each read from the whole block as placed,
       with leg2 and the delay units of unit 2 mirrored.
     - covered on the primitive test cells and on the block.
   * - DR-11
     - The plan gave N_base as 34, 36 and 36 to 38. 34 reaches only 2.03 uA at code 31 with R 15 % high, 38
       stops the search at code 0 with R 15 % low, and an odd count cannot put the LSB on the array centre.
     - medium
     - N_base = 36 everywhere, an even count enforced by the parameter check, and the tt window 15 +/- 4.
     - The codes that the iref bench prints; a parameter case with an odd base count, which must fail.
     - covered: the parameter check of the binary-weighted array refuses an odd base count (case
       bwarray_base_odd). The test cell bwarray_p5 keeps 36 base and 24 input units; the block's trim now
       takes its counts from the end conditions of DR-16 (22 base, 16 input units), which replace the tt
       window. The iref bench prints the searched code at every corner: 12 at tt_3v30, and 4 and 20 at the
       resistor corners, in `signoff run signoff/delay_bias.toml`.
   * - DR-12
     - The mirror put every branch on one source rail, so M2's source, which must sit at I0 R, would land on
       VSS and bypass R.
     - high
     - A separate-source option of the mirror, with no diffusion shared between branches of different
       sources, and a test cell of its own.
     - The option's test cell through DRC, LVS and extraction; iref_trimmed and hand_beta_current.
     - covered: the mirror's `separate_sources` option and its test cell mirror_nsep (1:4 of 2/4 units)
       pass DRC, LVS, extraction and LEF in `signoff run signoff/primitives.toml`. The block's NMOS pair uses
       the option, with M2's source on the net SR of the resistor, and the block passes DRC, LVS and
       extraction, iref_trimmed and hand_beta_current in `signoff run signoff/delay_bias.toml`.
   * - DR-13
     - cap_mim_m3_1's top plate is reached only by via3 from met4, so routes on met2 and met3 cannot reach it,
       and a met3 trunk across the capacitor merges with its bottom plate.
     - high
     - X on met4 to the top plate, the bottom plate on VSS, met3 trunks outside at the kit's spacing.
     - LVS of the block with both delay units; delay_gain after extraction.
     - covered: the capacitor cell runs X from the top plate's met4 over its ring to a met3 trunk through
       two via3, the bottom plate's met3 reaches its VSS trunk, and the finished block, with the two capacitors
       side by side on its axis and the nets of other bands joined on met4 away from them, passes DRC, LVS and
       extraction in `taskset -c 0-5 make signoff` (working tree of commit eca7c85); delay_gain after
       extraction is 0.422 to 0.516 us/V over the 17 corners there.
   * - DR-14
     - A PMOS turnaround alone gives pair-trim legs that source current into X, so the calibration steps the
       wrong way in every sample while I2(8) = I1 still holds.
     - high
     - NMOS legs, mirrored from an NMOS trim diode behind a PMOS turnaround or stacked on the IBIAS gate line.
     - The DC check of I2 rising with pcode at every step; the calibration's wrong-way step fails the run.
     - covered: the legs are NMOS units of the binary array on an NMOS trim diode behind a PMOS turnaround.
       The project row pair_trim_rising (bench ptrim) finds I2 rising at every step of pcode 0 to 15 at
       tt_3v30 on the extracted block, with a mean step of 15 nA. The calibration's wrong-way step waits for
       the calibration.
   * - DR-15
     - Units added in parallel lower the core's inversion level and raise its sensitivities, so sigma of I0
       reaches about 5.9 %.
     - high
     - The gate area grows at constant W/L per branch: M1 and M3 two 3/12 um units each, M2 eight, in one
       common-centroid group with the separate-source option; each PMOS side four 2/8 um units.
     - sigma of I0 over 40 seeds at tt_3v30 on the drawn core, at or below 3.5 %, with its command on the
       block page; the geometric check of the three branches on one centroid and a case with M2's side 6 nm
       off.
     - covered: `signoff sim signoff/delay_bias.toml hand --corner tt_3v30 --samples 40` on the extracted
       block gives the core current 0.9466 uA with sigma 0.0288 uA, 3.04 % (the hand bench's i_sim_ua, V(SR)
       over the nominal R). `make check-geometry` holds the three branches on one centroid (0.0 nm, sources
       SIN, SOUT1 and SOUT2 joined); tests/test_geometry.py passes three branches of 2, 8 and 2 gates on their
       own sources and fails the same row with the 8-gate side 6.0 nm off. The NMOS copies on NG (start-up
       sense and the two bias copies) moved to M1's 12 um length.
   * - DR-16
     - N_base 28 with 20 input units misses both ends of its own window, while a centring rule passes it.
     - high
     - N_base and M from the two end conditions, N_base I0,max / M <= 2.0 uA and (N_base + 31) I0,min / M
       >= 2.0 uA, with sigma at its 95 % upper bound; N_base even.
     - The searched codes at every corner, and both conditions from the measured corner currents on the block
       page.
     - covered: `dintrel.hand.trim_size` with I0 from 0.7666 to 1.2471 uA (trimreach at --samples 0 on the
       extracted block) and sigma 3.74 % (3.04 % x 1.23) gives N_base 22 and M 16, 69 units in three rows,
       with margins of 4.9 % and 12.7 %; tests/test_blocks.py holds the block to that result. In
       `signoff run signoff/delay_bias.toml` the searched code is 12 at tt_3v30 (11 at ss, 12 at the other
       FET corners), 4 at tt_rclo_3v30 and 20 at tt_rchi_3v30, and iref_trimmed lies within 1.977 to
       2.022 uA at all 17 corners.
   * - DR-17
     - A 40-seed run cannot show that the trim holds 3 sigma: at sigma 4.4 % all 40 seeds still pass 83 % of
       the time with the low end reached to only 2.6 sigma.
     - medium
     - A design check on the schematic with the worst-case 3 sigma vector of gate offsets (3 s_i sigma_Vi^2 /
       sigma_I each, both signs) at the two resistor corners and the four FET corners, 16 runs.
     - Those 16 runs reach 1.94 to 2.06 uA; trim_reach over 40 seeds on the block page.
     - covered: `make check-3sigma` (benches/delay_bias/worst3s.py, with its tests in tests/test_worst3s.py)
       runs in `make test`. It measures the sensitivity of Iref to 1 mV on each of twelve matched groups (M1,
       M2, M3, both PMOS sides, the trim's input, base and five bits) and takes sigma_Vi from 8.2 mV um (NMOS)
       and 12 mV um (PMOS), which gives sigma of Iref 5.02 % at the high resistor corner and 4.37 % at the low
       one, above the 3.04 % measured for the core current. All 16 searches land within 1.966 to 2.021 uA.
       signoff does not run it: it refused the check as a command bench because the check reads the schematic
       and not the extracted netlist that signoff hands it.
   * - DR-18
     - 40 seeds of trim_reach at two resistor corners and four FET corners cost about 35 CPU minutes, past the
       CI budget.
     - medium
     - CI keeps 8 seeds; the 40-seed run stays on the block page; the 16-run check of DR-17 carries the 3 sigma
       claim.
     - The CI time in each closing note.
     - covered: trim_reach keeps samples = 8 in signoff/delay_bias.toml; the 40-seed run is on the block page.
   * - DR-19
     - The same CI took 36 min 48 s with other runs on the machine and 18 min 50 s idle, so a 45-minute idle
       target can become 88 minutes on a loaded host.
     - medium
     - CI on an idle machine, held under 30 minutes on 2 cores; a patched copy builds only what its patch
       touches; pytest on every core; every view built once.
     - The 2-core CI time of each closing note, idle and loaded.
     - open: pytest runs on every core (pytest-xdist with work stealing, a run folder per worker) since the
       delay units landed. With the calibration, Magic runs only for a layout script that changed since it last
       built the cell's GDS (its copy and LEF kept in build/gds/scripts), so a fault's `make views` took 8 to
       23 s against 76 s, and the geometry tests of tests/test_faults.py check only the cells that Magic drew
       again (86 s for the file on 2 cores against about 195 s of test time). Every block is netlisted in one
       Hdl21 run, the kit constants are extracted only when their generator changed, and CI compares views/
       with the build/views/ of `make test` instead of building the views a second time. The iref bench reads
       6 codes instead of counting all 32 (about 13 s a corner against 22 s), and `make signoff` runs both
       configurations side by side, so that the cores left idle by the longest fault of one serve the other.
       KLU in place of Sparse gave the vcdu bench the same edges (within 0.001 ns), 19 % faster in one pair of
       runs and no faster in a second, and in the calibration fault 5 of 40 samples stopped on an overflow in a
       DC operating point that Sparse solved, so it is not used. `taskset -c 0,1 bash .ci/run` with an empty
       HOME on a fresh clone of commit 98e508f, on an otherwise idle machine, passed in 78 min 35 s: 7 min 25 s
       before signoff (pytest 179 s), the primitives' signoff beside the block's, the block's rows 41 min and its
       seven faults 30 min. That is over the 60-minute limit as well as the 30-minute budget. The vcdu bench
       (66 to 71 s of CPU a corner alone) runs at 17 corners for its rows and again, one corner after another,
       for the fault discharge_via_open_gain (1564 s in that run), and the calibration adds 48 samples for its
       rows and 40 for its fault (15.8 s of CPU a sample). The 40 samples alone take about 5 min 20 s of the 2
       cores, over the 5 minutes that the calibration was given.
   * - case
     - failing case
     - rule now in the block description (doc/delay_bias.md)
     - test or run
     - status
   * - R2-1
     - The steering makes START a level. A START pulse of 0.3 us at Vc = 3.0 V stops X near 2.4 V and OUT
       never rises; a START still high when SMP rises lets the X pull-down fight the sample switch.
     - START must stay high until OUT rises and fall before SMP rises; SMP high or START low releases the
       pull-down of X.
     - The project rows start_overlap_track (X within 1 mV of VC 10 ns before SMP falls, in a cycle whose
       START stays high 0.5 us into SMP) and short_start_no_edge (no rising OUT edge in a cycle with a START
       of 0.3 us at Vc = 3.0 V), both from the vcdu bench at every corner.
     - covered: the discharge and the pull-down of X are series switches gated by SMPB, so SMP releases
       both. In `signoff run signoff/delay_bias.toml` on the extracted block, X tracks within 0.0001 mV of VC
       and the short START gives no OUT edge at every one of the 17 corners.
   * - R2-2
     - I0 scales about as R^-1.65, so at R 15 % high code 31 gives about 2.03 uA, 4.5 % above the lower
       limit; core mismatch (sigma near 4 %) leaves more than one die in ten untrimmable there.
     - The trim range holds resistor, FET corner and mismatch together: N_base and the input units come from the
       two end conditions of DR-16 (now N_base = 22 and 16 input units, I_LSB = I0 / 16), and the code search is
       run at the high and low resistor corners with each FET corner.
     - The project row trim_reach in signoff/delay_bias.toml: the code search at tt_rchi_3v30 and
       tt_rclo_3v30 with each FET corner under mismatch, Iref within 1.94 to 2.06 uA; 8 seeds in CI, 40 in a
       longer run; the 3 sigma check of DR-17.
     - covered on the re-sized core (the core repair: DR-15, DR-16, DR-17): in `signoff run
       signoff/delay_bias.toml` trim_reach passes at 8 seeds (1.959 to 2.041 uA), and `signoff sim
       signoff/delay_bias.toml trimreach --samples 40` meets it at all 400 searches (1.959 to 2.041 uA,
       codes 15 to 24 at tt_rchi_3v30 and 1 to 7 at tt_rclo_3v30), so the row left signoff/pending. On the
       first core, with M1 a single 2/4 unit, 9 and 8 of 40 seeds missed the range at one FET corner or more
       (1.797 to 2.237 uA) with the core's mismatch near 8 %.
   * - OP-1
     - The benches that start from the DC operating point (the vcdu cycles, steps, ptrim) solved it from zero.
       Newton's method failed there at nearly every corner and fell back to gmin stepping, whose iterates can
       overflow the body resistor of the kit's xhigh_po model (`out of range for ^`), an error that voids a
       signoff run, or settle in a state with the core off. One CI run lost the vcdu run at fs_3v30 of the
       fault discharge_via_open_gain this way, so the fault counted as missed.
     - The three decks give ngspice one guess (.nodeset) for each of 16 nets labelled in the top cell: the
       tt_3v30 solution, with the PMOS-side nets a fixed drop below the supply.
     - `benches/delay_bias/opstart.py` on the extracted block of the signoff run at commit 077f913 (the clean
       vcdu netlist and the one of discharge_via_open_gain), 125 cases each: processes tt, ff, ss, sf and fs,
       2.97 to 3.63 V, -40 to 125 C, trim code 14, pcode 8; tests/test_ptrim.py holds the three decks to the
       same guesses and every guessed net to a label of the top cell.
     - covered: from zero, 122 and 121 of 125 cases needed gmin stepping, 1 (ss, 3.0 V, 27 C, clean) printed
       the overflow error and 2 on each netlist found the core off (SR near -0.8 V, up to 1.05 V from the
       running solution); from the guesses, 5 of 125 needed gmin stepping (fs at -40 C), none printed an
       error and none found the core off. A copy of that signoff run's vcdu deck of the fault, set to fs_3v30
       and run outside the signoff command from zero and from the guesses, printed the same figures to the
       last digit (lin_err_pct_fs 0.110707, gain_us_per_v 0.886028 and 0.466040). The calibration's transient
       starts from an operating point at the corner's supply, while its search runs at 3.30 V. With the guesses
       for 3.30 V, two of the calibration's samples at ss_2v97 on the finished layout printed the overflow error
       in the transient's first operating point and stopped, so the calibration's deck now takes its guesses at
       the corner's supply. Both samples then ran (residual 0.29 and 0.18 LSB), and the two samples at ff_3v63,
       run the same way outside the signoff command, moved by less than 0.007 LSB against their signoff figures.
   * - MC-1
     - On the schematic, a device of m units took one mismatch draw for all of them: the kit's 5 V MOS
       subcircuits scale their mismatch as 1 / sqrt(l w mult), and the netlist set ngspice's m with mult at 1.
       Every statistic of the schematic overstated the spread of a multi-unit device by sqrt(m), while the
       extracted block, whose units are separate devices, drew each unit.
     - The emitter writes mult = m on every MOS device. The kit's subcircuits use mult for nothing but the
       mismatch, and netgen deletes it before it compares.
     - `make calibrate` (40 seeds of the schematic at tt_3v30, 2 jobs) before and after; the bench cal of
       `signoff run signoff/delay_bias.toml` on the extracted block; tests/test_netlist.py holds mult to m.
     - covered: the untrimmed pair offset had a sigma of 2.41 LSB on the schematic with mult at 1 and has
       1.75 LSB with mult = m (worst residual 0.87 and 0.59 LSB), against 1.12 LSB on the extracted block.
       The schematic's LSB is 3.5 ns against about 4.0 ns extracted, so in ns the spreads are 6.1 and 4.5 ns,
       35 % apart, more than the 11 % that 40 seeds resolve on a sigma; that part is not explained.
       On the finished layout the extracted block gives 1.61 LSB (bench cal of `taskset -c 0-5 make signoff`,
       working tree of commit eca7c85), 8 % below the schematic's 1.75 LSB, with a different set of draws, because
       the draws follow the order of the extracted devices.
   * - FP-1
     - The first run of the finished floorplan laid each unit's VC track beside its SM track (13.7 fF). A 1 V step
       of VC during the discharge moved X by 11.6 mV through the sink's cascode, and the vcdu bench, whose VC
       steps while the last equal cycle discharges, gave delay_linearity 0.86 % FS, delay_crosstalk up to
       1.09 % FS at three corners and delay_gain_match 0.54 %.
     - high
     - SM keeps an empty track on either side like X and DONE, and VCN, which both sinks' cascodes share, runs at
       the top of the channel, away from SM and X.
     - The vcdu rows at 17 corners in `signoff run signoff/delay_bias.toml`; tests/test_blocks.py holds an empty
       track beside every isolated net of the block and the two units' tracks to mirror twins.
     - covered: delay_linearity 0.13 % FS, delay_crosstalk 0.30 % FS and delay_gain_match 0.048 % at worst in
       `taskset -c 0-5 make signoff` (working tree of commit eca7c85); the extraction gives no coupling of
       0.5 fF or more between VC and SM.
   * - GD-1
     - The beta resistor's own GDS, Magic's second write of one session, lacked URPM and extracted as
       res_generic_po.
     - low
     - KLayout copies each instance from the block's GDS.
     - tests/test_instance_gds.py, layer by layer.
     - covered
   * - DC-1
     - The block page let readers take the pair code and supply_current beyond 2.5 V and 27 C.
     - low
     - Sentences on the block page and pending.
     - tt_3v30 vcdu deck, code 12 held, signoff's models: 17.7 uA at 125 C.
     - covered
