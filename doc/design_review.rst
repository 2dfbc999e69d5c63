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

7. Review of revision A as built
================================

Revision A was run again from a clean clone, read as netlists, and measured
on points that no row names: the HD3 of each stage, supply rejection, input
return loss, peaking with 3 and 10 pF on out, a large signal on the
deselected band and the headroom of the bias devices. The reviewer ran single
benches at one corner. The findings are numbered on.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17. 1 V of AC on vdd reaches out at -0.6 to -1.2 dB from 1 to
       100 MHz, about -15 dB referred to the input: 10 mVpp of ripple
       gives two codes of a 10-bit ADC. The output is one drain of the
       degenerated pair, whose loads return to vdd.
     - Serious
     - Measured and stated. A regulated rail for the amplifier's loads is
       the first candidate of a later revision, and no limit is set until
       it exists.
     - The psrr bench's figures at 1, 10 and 50 MHz, each band, every
       corner, printed by rows with no limit.
   * - 18. The core's diode device had 0.089 V of Vds above Vdsat at
       ff_hot, and the sink cascode 0.14 V.
     - Moderate
     - The core was rebuilt with cascode biases that follow its own
       saturation voltage, so every core, mirror and buffer device keeps at
       least 0.15 V of margin at the five locked corners. At three crossed
       corners the vcg replica cascode M24 and the vbn buffer tail M47 still
       fall below it (design note 27, list of open items).
     - bias_margin (mirror bench, least margin of every core and mirror
       device) at five corners; the crossed corners in ``make crossed``.
   * - 19. The core resistor was one 4/13.4 um body, not the loads' 2/10.9 um
       unit, although the documents said it was.
     - Moderate
     - The core resistor R1 is three parallel strings of two load units
       (W = 2 um, L = 10.9 um).
     - gain_lb, gain_hb and gain_mc over the corners.
   * - 20. HD3 at 1 Vpp is set by the degenerated pair alone: -33.0 to
       -37.5 dBc at its drain against -51.4 to -55.8 dBc at the common-gate
       drains.
     - For revision B
     - Three attempts on the pair are recorded in design note 26, with the
       analysis that bounds them. The pair leaves saturation at the peak
       because its drain sits at its gate's DC level. The row stays on the
       list of open items.
     - The hd3 stretch row at five corners, with the HD3 of the common-gate
       drains and of the pair's drain printed beside it.

The reviewer found these sound: input return loss of at least 11.4 dB
(ff_cold, 10 MHz), no peaking from 100 MHz to 3 GHz with 3 or 10 pF on out,
65 dB of rejection with 0.8 V peak a leg on the deselected band at ss_cold,
the sequencer's arithmetic and windows, and the injector's impedance.
Sampling kickback from the ADC and mismatch beyond the configured rows were
not part of that review.

8. Review of the revision B plan
================================

The plan for revision B (the rebuilt amplifier, a second gain setting, the
drawn amplifier, injector and bias core) was read with findings 1 to 20 and
the built revision A, by hand and with no simulation. Findings 21, 22, 25 and
26 concern the 20 dB setting. Their covering rows and parts were built with
that setting, and the figures given with them come from the clean-clone run
of revision 00da62d.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21. A second degenerated pair on the common-gate drains puts its
       Miller-multiplied gate-drain capacitance there in either setting, and
       flatness reaches 1.1 to 1.6 dB at ss_hot in the 20 dB setting.
     - Serious
     - The gain is changed in the degeneration of the one pair, by a wide
       switch across the middle units of RS.
     - flat_lb, flat_hb, flat20_lb, flat20_hb, step_lb and step_hb at
       every corner: flat20 0.87 dB at worst, flat 0.47 dB, and the step
       5.80 to 6.21 dB. The gain switch reads 2.39% to 2.54% of the 20 dB
       degeneration (design note 29).
   * - 22. With 660 samples the sequencer's step between the 14 dB and
       20 dB gain steps carries 0.18 dB rms of noise, so five sigma exceeds
       its +-0.5 dB window.
     - Serious
     - The gain steps accumulate 10,560 samples and the isolation steps
       compare against the gain power rescaled by a shift.
     - sequencer_bench with parts stuck at 14 dB and at 20 dB, and parts at
       5.3, 5.7, 6.3 and 6.7 dB of test-mode step, each given its verdict in
       that run.
   * - 23. The HD3 budget of -56 dBc for the pair and -55 dBc for the
       common-gate stage sums to -49.5 dBc, because both stages compress
       and their harmonics add in amplitude.
     - Moderate
     - -58 dBc for each stage, -52 dBc in sum.
     - The hd3 stretch row and the per-stage figures of the hd3 bench. In
       the run of revision 00da62d the row is missed at -33.68 dBc (ss_cold),
       with the pair's drain at -33.72 dBc and the common-gate drains at
       -47.64 dBc (design notes 26 and 29).
   * - 24. A bleed source on the pair's drain with 0.23 V of compliance has
       a noise current of 11.4 pA/rtHz at 85 C, about 2 nV/rtHz at the
       input, twice the 1 nV/rtHz first budgeted for all of them.
     - Moderate
     - The noise budget is 5.0 nV/rtHz at the worst corner with the added
       current sources within 2 nV/rtHz, and the bleeds are degenerated
       where the headroom allows.
     - noise_lb, noise_hb, noise20_lb and noise20_hb, with each
       contributor and the worst group printed: 3.89 nV/rtHz and
       3.25 nV/rtHz at worst (ff_hot) in the run of revision 00da62d. No
       bleed source was built (design note 26).
   * - 25. Switching the pair's tails for a gain change pulls the filtered
       tail line 23 to 44% and recovers in at least 208 ns.
     - Moderate
     - The degeneration switch of finding 21 moves no tail or bias line.
     - The gain_settle stretch row of the switch bench: 100 to 120 ns against
       200 ns.
   * - 26. step_lb and step_hb need both gain settings in one run, and no
       bench toggled gain_hi.
     - Moderate
     - The ac bench runs both settings and prints the step, and the switch
       bench toggles gain_hi once.
     - The rows themselves, met at every corner in that run.
   * - 27. Revision A's clean-clone CI took 45 minutes on this machine, with
       the sequencer bench's eight parts run one after another.
     - Moderate
     - The sequencer bench runs its parts on separate workers, .ci/run
       prints the time of each configuration, and the crossed corners and
       HD3 in the 20 dB setting are make targets whose results are
       recorded.
     - The configuration times that .ci/run prints. In the clean-clone run
       of revision 00da62d signoff/fanif.toml took 2605 s (1874 s for the
       rows, 730 s for the faults), against 2639 s for revision A.

9. Review of the revision B bias as landed
==========================================

The first part of revision B (the bias core on the load unit, buffered vcg
and vbn lines, the headroom, psrr and crossed-corner benches, the sequencer's
parts on separate workers) was read as netlists and run: a clean-clone CI
run, the mirror bench at tt, and a loop-gain run with each bias loop broken
at one gate inside the whole circuit at the five corners.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28. The vcg buffer, the vbn buffer and the cascoded sink diode are
       feedback loops whose stability no row held. Measured, they have 78
       to 94 degrees of phase margin at their last unity-gain crossing.
     - Moderate
     - The loops bench breaks each loop at one gate in a copy of
       fanif_bias, inside the whole circuit, and reads the phase margin at
       the last falling 0 dB crossing.
     - loops_pm (at least 60 degrees, every corner, each band), a row of
       the project's own. In the clean-clone run of revision bb4d4a8 it
       read 78.2 degrees at worst (vcg buffer, ff_hot).
   * - 29. The list of open items called switch_settle missed at 325 ns
       while the whole run of the landed bias read 125 to 165 ns.
     - Moderate
     - The list is brought up to date from the whole run at the end of
       every change, and a met row leaves it.
     - The printed list of open items, read against the whole run.

The loops bench found no dip of the broken loops' gain below 0 dB at low
frequency with these break points (the gain stays above 22 dB below 1 MHz at
every corner), so the last-crossing rule is exercised by its measurement
tests only. The crossed-corner table is in design note 25.

10. Production test over supply and temperature
===============================================

The production test was run on a good part across the whole supply and
temperature range.

.. list-table::
   :header-rows: 1
   :widths: 40 10 30 20

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30. A good part at ff, 3.0 V, 85 C failed the tester: 20 dB tone
       5.44 codes, test-mode step 5.30 dB.
     - Serious
     - Windows derived over every supply and temperature crossing.
     - sequencer_3v_hot, ``make tester``.
