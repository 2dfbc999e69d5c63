..
   ----------------------------------------------------------------------------
   design_review.rst : review findings and the tests that cover them
   ----------------------------------------------------------------------------

==========================
fanif design review
==========================

1. First review of the plan
===========================

The plan and the limits were read by three reviewers with no part in them,
who worked cases by hand and ran no simulation. Their findings are given
below in short form, with the fix that went into the plan and the testbench
or run that now covers each one. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Test mode at tt with one enable for both injectors: the deselected
       pair's source is pulled toward a 0 V test_in, its device conducts
       about 50 uA and passes 11 to 14% of the injected current, so the
       test-mode gain is off by about 2 dB.
     - Serious
     - Each injector is enabled with its own band only, and the deselected
       pair's common-gate line goes to vss.
     - testmode_lb, testmode_hb, testmode_diff; offpair_lb and offpair_hb
       hold the deselected pair's current below 1 uA.
   * - With a fixed bias current 1/gm of the input pairs moves against the
       load resistor over corners, and the gain spans more than the 4 dB
       window (11.4 dB at ff_hot).
     - Serious
     - Sinks and tails from a constant-gm core with a res_high_po resistor
       matched to the loads; follower in an isolated p-well with its own
       sink.
     - gain_lb, gain_hb, function_corners at 3.0 and 5.0 V, powerup for the
       core's start-up.
   * - Tail and bias-line noise reaches the single-ended output through one
       drain load, and small switches add more: noise reaches 13.7 nV/rtHz at
       ss_hot.
     - Serious
     - RC filters on vtail and vfol, long low-gm tails, MIM on vbn and vcg,
       switch noise kept small.
     - noise_lb, noise_hb; the noise testbench prints every contributor and
       refuses a negative one.
   * - After a band change the old pair keeps conducting on its 0.5 nF
       capacitors for about 10 us, and the new band is dead for 0.3 to
       0.45 us.
     - Serious
     - The common-gate line of each pair switches between vcg and vss with
       its sinks.
     - function_tt, function_corners (old band's tone printed after each
       edge), powerup, switch_settle.
   * - The test-mode error budget left out the common-mode half of a one-leg
       injection, the blocking capacitor and the DC current from a 0 V
       test_in: -1.52 dB at ss_hot.
     - Moderate
     - Nominal ratio with the capacitor's impedance, injection on the leg
       where the common-mode term adds, small DC current.
     - testmode_lb, testmode_hb; the testbench prints the common-mode and
       DC-current terms.
   * - The planned model had no test path and switched bands at once, so a
       correct sequencer would fail its gain steps.
     - Moderate
     - Test path, open-injector leak and band-change settling in the model.
     - model_gain and sequencer_bench, both on the list of open items until
       the model and sequencer are built.
   * - Run time was estimated for a ten-device deck; the swing testbench
       alone took two thirds of the 30 minute aim.
     - Moderate
     - Bisection from the AC gain in seven transients, one band a run.
     - The CI run, whose sign-off time .ci/run prints (122 and 142 s on
       8 cores in two clean-clone runs of this design).

2. Second review of the plan
============================

A second reading of the plan and the specification, with no simulation,
reported the case below.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Production test cannot see a missing isolation: with test_en low both
       injectors are open, so the isolation steps read nothing and pass a
       chip whose other pair is stuck on.
     - Serious
     - fanif_ctrl latches sel_lb into the injector enables while test_en is
       high, so the tester can move sel_lb with the stimulus on. The
       sequencer's isolation steps must do so; the sequencer is not built
       yet and its entry on the list of open items states the rule.
     - isolation_lb and isolation_hb (tone drop when sel_lb leaves the
       latched band); sequencer_bench once built.

3. Review of the changes made while building
============================================

Building the first whole circuit changed the plan in eight places: one gate
line and one switch pair per pair instead of one switch per sink, the gate
lines' MIM moved to vbn and vcg (20 pF each), the vcg pass device's n-well on
vcg, source holds at a new line vsrc while a pair is deselected, the latch of
sel_lb for the injector enables, injection on the n legs, the degenerated
pair in isolated p-wells, a 2 um constant-gm core with cascodes, and 4 um
NMOS switches wherever one sits fully on during .noise. A reviewer with no
part in them read the requirements, the plan and the schematics and ran short
transients of their own. The findings and what was done follow.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - ss_hot, 3.0 V, tester order: low-band gain, low-band isolation with
       test_en high, high-band gain, high-band isolation. The latched
       injector joins a 0 V test_in to a held source pin, vsrc sags by
       0.4 V through its RC filter and recovers in 55 us, and the low band
       is reselected overdriven: its isolation reads -29 dB 200 ns after the
       edge.
     - Moderate
     - A 9.8 pF blocking capacitor in each injector, and vsrc from a
       tenth-scale source-follower copy of a common-gate half instead of an
       RC tap.
     - isolation_lb and isolation_hb run the four steps with 1 us steps and
       0.4 us waits.
   * - The latch breaks the plan's step from low-band gain to high-band gain
       with test_en held high (the high-band gain reads 57 dB low), and a
       stateless model would pass a sequencer that fails on transistors.
     - Moderate
     - The rule goes to the sequencer and the model, which are not built
       yet: gain steps take test_en low before sel_lb changes, and the model
       keeps the latch as a state.
     - The entries sequencer and model on the list of open items;
       isolation_lb and isolation_hb use that step order.
   * - ss_cold, power-up into the low band, then a band change at 9 us: the
       high-band pins are still charging through the 55 kohm filter, and the
       new band settles in 780 ns.
     - Minor
     - vsrc from the source follower, which charges the pins in well under
       1 us.
     - powerup prints the first band change after power-up (160 ns at most).
   * - After a latched isolation the sagging vsrc pulls vcg down through the
       replica, so the next band's test gain reads 0.05 to 0.09 dB low.
     - Minor
     - As the first case: no DC reaches vsrc, and vsrc no longer loads the
       replica.
     - isolation_lb and isolation_hb.
   * - Both core devices were in triode at ff_hot, and the core current rose
       7 to 10% from 3.0 to 5.0 V, so the gain moved 0.5 to 0.7 dB with
       supply.
     - Minor
     - Longer NMOS cascode bias device and weaker PMOS cascode bias: both
       core devices keep 0.1 V over saturation and the mirror 0.7 V. The
       current now moves 0.7 to 1.3%.
     - function_corners at 3.0 and 5.0 V.

The reviewer found sound: the vcg pass device with its n-well on vcg, the
sign of the common-mode term on the n legs, the estimated p-well junctions
against the PDK's junction capacitance, the noise at all four corners with no
negative contributor, the core's start-up in ramped transients at four
corner and supply pairs, and vsrc matching the selected pair's sources within
7 mV in steady state. Mismatch, swing, HD3, layout and the stability of the
bias loops were not part of that review.
