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
       hold the deselected pair's gate-source voltage at most 0.49 V
       (1 uA at ff_hot in one schematic run).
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
     - model_gain (the model bench prints the model's test-mode, isolation
       and settling agreement beside it) and sequencer_bench, whose correct
       sequencer passes its gain steps against the model.
   * - Run time was estimated for a ten-device deck; the swing testbench
       alone took two thirds of the 30 minute aim.
     - Moderate
     - Bisection from the AC gain in seven transients, one band a run.
     - The CI run, whose sign-off time .ci/run prints (122 and 142 s on
       8 cores in two clean-clone runs of the first circuit; 825 s for the
       whole-circuit configuration, with the extracted selector, mismatch at
       five corners and the planted fault, and 881 s for all of .ci/run in
       the clean-clone run of revision 2c44480; 942 s for the whole-circuit
       configuration with the model bench, the sequencer's three benches
       and four planted faults, in the ``make check`` of revision
       8936720).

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
       sequencer's isolation steps keep test_en high with the stimulus on
       and move sel_lb away from the latched band.
     - isolation_lb and isolation_hb (tone drop when sel_lb leaves the
       latched band); sequencer_bench, whose parts at 30 dB isolation and
       with sel_lb stuck high must fail the isolation steps.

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
     - isolation_lb and isolation_hb run the sequencer's four steps, in its
       order, with 1 us steps and 0.4 us waits.
   * - The latch breaks the plan's step from low-band gain to high-band gain
       with test_en held high (the high-band gain reads 57 dB low), and a
       stateless model would pass a sequencer that fails on transistors.
     - Moderate
     - Gain steps take test_en low before sel_lb changes (rtl/fanif_seq.sv),
       and the model keeps the latch as a continuous-time state.
     - sequencer_bench; isolation_lb and isolation_hb use the sequencer's
       step order.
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

4. Review of the first circuit
==============================

The first whole circuit was read as netlists and operating points, and its
benches were run again at every corner, once with 10 mismatch samples at tt,
and once at a corner that no bench had seen (ff, 5.0 V, -40 C, low resistors
and capacitors). Every locked row was met on the schematic at the four
locked corners of that time. The findings are numbered on from the first
review of the plan. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8. ff, 5.0 V, -40 C, low resistors and capacitors: test-mode gain
       15.39 dB against a mission gain of 13.72 dB, +1.67 dB against the
       1.5 dB row. The error follows the injector's absolute value, which
       res_high_po sets.
     - Serious
     - ff_cold is the fifth corner. Half of the injector's impedance is in
       its MIM, whose spread is independent of the poly's and which has no
       temperature coefficient (design note 16). The nominal ratio stays the
       typical one at 27 C.
     - testmode_lb, testmode_hb, testmode_diff at five corners,
       testmode_diff_mc.
   * - 9. A bias core that hangs at a tenth of its current gives a steady
       tone about 15 dB low, and the power-up row, which compared the tone
       with its own final level, passed it.
     - Serious
     - The figure ends only when the tone is within 0.5 dB of the level that
       the same deck's AC gain predicts, and the run fails otherwise; the
       core current at the end of the ramp is printed beside its
       operating-point value (design note 14).
     - powerup at five corners, either supply first; the measurement's test
       with a steady tone 15 dB low, which must fail.
   * - 10. The sink mirror ratio moved from 19.9 (ss_cold) to 23.1 (ff_hot):
       1 um sinks mirrored a 4 um diode at another drain voltage.
     - Moderate
     - The diode is one sink finger at the sinks' length, its drain held at
       the sinks' level by a cascode (design note 17); the ratio reads 10.04
       to 10.15 over the corners (mirror bench, extracted selector, whole
       sign-off run).
     - mirror_lb, mirror_hb (mirror bench) at five corners; gain_lb, gain_hb,
       gain_mc on the extracted selector.
   * - 11. On the schematic the rejection (125 to 143 dB) only shows that
       the circuit is symmetric; on silicon the coupling of the off band's
       routes to the outputs sets it.
     - Serious for layout
     - The selector is drawn (layout/fanif_selector.tcl), each band's inputs
       routed symmetric with respect to outp and outn and away from them,
       and every bench simulates its extraction (design note 15).
     - rej_lb, rej_hb, flat_lb, flat_hb, noise_lb, noise_hb on the extracted
       selector at five corners; the rejection row of the selector's own
       sign-off configuration.
   * - 12. The untrimmed output DC level had no measured spread, and the
       sequencer's output-DC step needs a window.
     - Moderate
     - The outdc bench prints the level and its distance from vdd.
     - outdc_low and outdc_high, 20 mismatch samples at five corners, both
       bands; the spread is in the README.
   * - 13. Margins left for later work: HD3 at ss_cold, the swing check at
       0.84 Vpp over mismatch, the band switch-over against 200 ns.
     - For later work
     - None yet.
     - The stretch rows hd3 and switch_settle, listed with their figures on
       the list of open items; swing_mc.

5. Review of the remaining plan
===============================

A reading of the first circuit's netlists and benches and of the remaining
plan, by hand and with no simulation, reported three cases.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14. The isolation steps cannot resolve 40 dB with a 10-bit ADC: a
       tone below about 1 mV never moves a code, so a part with 25 to 30 dB
       of isolation passes.
     - Serious
     - The sequencer's bench ADC gets seeded Gaussian dither of 1 LSB rms.
       The isolation steps take 66,000 samples (amplitude noise 0.0057 LSB
       rms against a limit of 0.034 LSB at tt), and the gain windows are
       widened by five times the gain steps' noise. The model's isolation
       term is fitted from a transistor run that drives the latched
       injector into the deselected pair.
     - sequencer_bench with parts at 30 dB (must fail) and 50 dB (must
       pass), each with the output DC on a code edge and mid-code.
   * - 15. The planted fault that drives only the high-band sinks from lb is
       not caught: the high-band common-gate line stays at vss.
     - Serious
     - The fault swaps lb and lbb on the whole high-band half of the
       selector, in its schematic and its layout script.
     - The fault both_bands, which fails rej_lb (-7e-5 dB in the fault's own
       run, schematic leaves and extracted selector).
   * - 16. The testmode bench probed selector devices by instance name, and
       the noise script grouped contributors by instance name; extraction
       renumbers the devices.
     - Serious for CI
     - The testmode bench probes only nets labelled in the layout's top
       cell, and the off-pair rows judge the deselected pair's gate-source
       voltage (0.49 V passes 1 uA at ff_hot in one schematic run). The
       noise script groups the selector's devices by model and channel
       length, read from the run's netlist.
     - testmode_lb, testmode_hb, testmode_diff, testmode_diff_mc,
       offpair_lb, offpair_hb, noise_lb, noise_hb on the extracted selector;
       the noise script's tests on a schematic and an extracted netlist.

The two points that this review suspected but did not show are settled
as follows. I^2 + Q^2 is formed over several cycles by a shift-and-add
multiplier, and no adder is wider than 15 bits (design note 22); the
sequencer's setup slack at the slow logic corner is the row sequencer_setup.
The transistor isolation bench now runs the sequencer's own step order,
with test_en taken low and raised again around every change of the latched
band.

6. Cases of the second review of the plan
=========================================

Three further cases of the second review of the plan are covered as below.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Rows judged on the schematic selector miss what the layout adds
       (coupling into the outputs, drain and gate-line capacitance).
     - Serious
     - The selector's entry in the sign-off configuration has its layout and
       parasitics = "c", so every bench of every row simulates the
       extraction; the estimated selector wire loads left the top netlist.
     - Every row of the whole-circuit configuration, at five corners; the
       selector's own configuration (DRC, LVS, rejection) and its planted
       layout fault, which fails LVS.
   * - Power-up judged against the tone's own final level passes a wrong
       start-up state.
     - Serious
     - As finding 9.
     - powerup, and the measurement's test with a steady tone 15 dB low.
   * - An error row with only a maximum passes a large error of the other
       sign (test mode reads low at ss_hot and high at ff_cold).
     - Moderate
     - Every error figure is a magnitude: the test-mode error, the band
       difference error and the switch gain error.
     - testmode_lb, testmode_hb, testmode_diff, testmode_diff_mc,
       function_tt, function_corners; the measurement tests with unequal
       values in both orders.
