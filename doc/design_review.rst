Design review
=============

The plan was reviewed before any design work, and a second review of the plan
added three cases. The first channel on transistors was then reviewed from its
netlists and sign-off run (findings 11 to 18), and the plan revised after it
once more (findings 19 to 22). The channel with its core drawn was then
reviewed again (findings 23 to 33), and the signed-off channel with the plan of its
modes once more (findings 34 to 40). Each finding is kept below with the fix that the
circuit carries and the testbench figure that covers it. The figures themselves
are in the README results table, with the run that made each one.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Mf with a fixed gate conducts 0.1 to 2 uA at 25 MeV and drains charge
       before the opening, which spoils INL and the reset line.
     - blocks inl, reset_linearity
     - Mf is a weak-inversion native device whose gate is bootstrapped. The
       bootstrap capacitor goes to amp_out rather than out, because amp_out
       swings by the output over the native follower's gain and so cancels
       Mf's own body effect (a bootstrap to out leaves a 50-fold rise of Mf
       current over the swing).
     - linearity ``inl_pct``; reset ``residual_pct``; mf_charge ``mf_charge_fc``
   * - 2
     - Mf's gate has no headroom below vdd at fast_hot.
     - risks inl, enc
     - Mf is an nfet_05v0_nvt in the substrate.
     - noise ``mf_gate_margin_v`` at every corner
   * - 3
     - Follower body effect gives 0.16 to 0.22% INL.
     - blocks inl
     - The follower is inside the loop. Cf, Mf and the detector connect to out.
     - linearity ``inl_pct``; step ``overshoot_pct`` at 2 pF
   * - 4
     - The detector delay depends on overdrive, so Mf charge before the
       opening depends on energy.
     - risks reset_linearity
     - Comparator delay limits of 20 ns at 0.1 V overdrive and 10 ns spread.
     - detector ``detector_delay_small_ns``, ``detector_delay_full_ns``,
       ``detector_delay_spread_ns``; mf_charge ``mf_charge_fc``
   * - 5
     - A bench-fed nA reference with a 100 MOhm shunt moves Rf with supply.
     - risks enc
     - Every bias, the Mf replica's included, is derived on chip from ibias.
     - noise ``enc_e`` at three corners
   * - 6
     - The opening switch turns back on when a 250 MeV event lifts the input
       above vdd.
     - minor
     - The opening switch is a native NMOS gated by reset_b (finding 13), so it
       is off whenever the input is above vdd less a threshold.
     - reset bench at 2 pF and fast_hot, run once (see the README)
   * - 7
     - Mf's share of ENC is 138 to 207 e-.
     - minor (stretch)
     - Not met by the weak-inversion Mf, whose thermal noise in the kit model is
       about 245 e- at tt. A strong-inversion Mf stack was tried and removed
       (design note 3).
     - noise ``noise_xcsa_xmf_e`` and each device's contribution
   * - 8
     - CPU time of the full run.
     - minor (CI time)
     - One thread per run, channel bench 54 us.
     - CI wall time in the README
   * - 9
     - The MIM spread moves a fixed voltage trigger out of the 25 to 30 MeV
       window at a corner.
     - blocks inl at fast_hot or reset_linearity at slow_cold
     - Open. The trigger is set near 1.28 V (second review, case 3).
     - inl at fast_hot, reset_linearity at slow_cold
   * - 10
     - Budget arithmetic and the model's edge timing.
     - minor
     - The model takes the trigger crossing by linear interpolation between
       the two samples around the trigger level, and the ramp's points are
       carried back to it along the ramp. Out slews at 66 to 78 V/us through
       the trigger, so the crossing lies on a straight edge; next to the
       trigger (30 to 34 MeV), where the edge flattens, the model reads up to
       0.29% low and the line widens to 0.24%.
     - model ``fwhm_pct`` (0.0165 to 0.0187% from 50 to 250 MeV);
       doc/records/model_spectrum.csv

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Mf's gate drifts during a long reset, so Mf drains the linear pulses
       that follow a release.
     - blocks function
     - The whole restoring path is cut while reset is high (finding 11), so
       the gate holds its charge through a reset. The channel bench places each
       5 MeV event at least 10 us after a release and compares it after 1 us
       CR-RC shaping.
     - channel ``errors`` and ``linear_deviation_pct``
   * - 2
     - The FWHM row leaves out the noise of the reset current.
     - risks fwhm
     - The model takes the .noise spectrum of the sink's output current while
       it drains, flicker included, and runs one stream of it through each
       line of 500 events at 1 kHz, so every event drains with its own current
       and slow drifts carry between events. The reset lines are 0.0084 to
       0.0187% wide, against 0.1%.
     - model ``fwhm_pct`` and ``fwhm_50_pct`` to ``fwhm_250_pct``
   * - 3
     - A 1.21 V trigger fails inl at fast_hot and reset_linearity at slow_cold.
     - blocks inl
     - The trigger offset is 1.28 V, so inl can hold at every corner and only
       the 30 MeV point at slow_cold stays out of reach.
     - detector ``trigger_offset_v``; linearity ``inl_pct`` at fast_hot

Review of the first channel
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 11
     - Every fast reset lifts Mf's gate. The restoring follower's bias nodes
       followed mf_gate's 2.8 V swing and coupled about 40 fC back, and the
       release 0.32 V below the baseline left about 7 MeV on Cf, so the 5 MeV
       event after a 250 MeV reset read 3.3% low.
     - blocks function
     - The follower drives a separate node that a switch joins to mf_gate.
       While idle the switch's gate sits on the follower's gate, so it passes
       at most about 10 nA and the follower's node stays put while mf_gate
       swings before the trigger. While reset is high the switch is off, so
       the path is cut in both directions (design notes 21, 24, 25). The
       follower's gate is held by a 30 by 30 um MIM. The release comparator reads out against vbl
       directly, 34 mV below it, and vbl is now a replica of out's baseline.
     - reset ``gate_shift_mv`` and ``baseline_offset_mv``; detector
       ``release_offset_mv``; channel ``errors`` at every corner and sample
   * - 12
     - The continuous reset returns a pulse through a second-order loop: 7.5%
       undershoot at 5 MeV and 1.6% of full scale off the baseline at 100 us
       after 25 MeV.
     - risks the model, pile-up
     - Cboot is eight 11 um MIM units with their top plates on mf_gate, 55 to
       74 times the rest of mf_gate's capacitance (before the damping branch,
       which adds 4.6 fF of wiring). The restore's time constant is 42 to 54 us
       from the follower, and the restoring switch adds an estimated 5 us
       (design note 25). A damping branch in the restoring path (finding 19,
       design note 29) holds the undershoot at 1.6 to 2.7% over the corners
       and samples (extracted), and 25 MeV returns within 1% of full scale in
       72 to 90 us. The model deconvolves the measured 5 MeV return, fitted
       by six decaying modes, instead of an exponential (design note 32).
     - tail ``undershoot_pct`` (return_stability) and ``return_us``; model
       tests of the deconvolution
   * - 13
     - Charge enters or leaves the input during a reset by paths other than the
       steering switch: the PMOS that tied the opening switch's gate to the
       input and the PMOS steering switch both had their gates at vdd while
       idle, and conducted once the input passed vdd plus a threshold.
     - blocks reset_linearity
     - The opening switch is a native NMOS, gated from rep_gate while idle and
       pulled to vss during a reset, so opening it takes no charge from the
       input and it is off however high the input goes. A second native
       switch holds Mf's drain on the input replica's level during a reset,
       and both sit beside Mf (design note 26). The steering switch is an
       NMOS gated by reset, off while idle however high the input goes. No
       device with its source on the input has its gate at vdd while idle.
     - reset ``charge_balance_fc``; the reset bench at 2 pF and fast_hot, run
       once (README)
   * - 14
     - Mf's current was written without a save, so ``mf_charge_fc`` measured a
       constant.
     - measurement defect
     - Every device current a figure uses is saved after each ``reset`` and
       before the transient, and the measurement refuses a current that never
       changes. Extraction renumbers the core's devices, so Mf's charge has its
       own schematic bench.
     - mf_charge ``mf_charge_fc`` (``make mf-charge``); the test
       ``test_mf_charge_integrates_to_the_trigger_and_refuses_an_unsaved_current``
   * - 15
     - The 1.28 V trigger spread 33 mV (one sigma) over the mismatch samples,
       and one sample missed the 30 MeV reset.
     - blocks reset_linearity_mismatch
     - The string current copy is degenerated, and the threshold path's op-amp
       pairs and resistor units are larger.
     - detector ``trigger_offset_v`` over the 10 samples (spread in the README)
   * - 16
     - ``recovery_us`` was measured to out above 0.45 V, 1.9 V below the
       baseline at tt.
     - minor
     - Measured to the baseline less the 25 MeV swing, with Cf taken from the
       reset ramp.
     - reset ``recovery_us``
   * - 17
     - The detector's two feedback loops had no stability bench.
     - minor
     - A detector bench steps vbl and vref by 10 mV with the detector alone.
     - detector ``overshoot_pct`` (detector_stability)
   * - 18
     - Three functions were called by tests alone.
     - minor
     - Removed with their tests.
     -

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 19
     - The bootstrapped, restored Mf is damped only by its reverse current, and
       damping it that way costs ENC.
     - blocks return_stability or enc
     - A damping branch joins mf_gate to an 18.5 pF MIM from amp_out through
       a PMOS at the restoring follower's density, gated from its own copy of
       the follower's gate. The capacitor holds Cboot's idle voltage, so the
       branch pulls Cboot's voltage, not mf_gate's, back to idle: the zero in
       the restoring path. Near idle it conducts an estimated four times the
       restore's conductance and it pinches off for larger excursions, so a
       large pulse is not slowed (design note 29). Undershoot 2.15%, 1.58% and
       2.66% at tt, slow_cold and fast_hot, 1.57 to 2.75% over the samples
       (aim 2%, met at slow_cold only); ENC fell to 274.6 to 277.9 e-
       (extracted). Mf's drop is unchanged, so its reverse current still
       costs the noise that a larger drop would save.
     - tail ``undershoot_pct`` (return_stability) and ``return_us``; noise
       ``enc_e``; startup ``settle_us``; reset ``gate_shift_mv``
   * - 20
     - Cboot at four times Mf's gate-to-drain capacitance loses 20% of the
       swing, and a restore faster than 24 to 31 us moves the gate in the
       first microsecond.
     - blocks inl, reset_linearity
     - Cboot is 55 to 74 times the rest of mf_gate's capacitance (before the
       damping branch's 4.6 fF of wiring), with its top
       plates on mf_gate, and the restore's time constant is 42 to 54 us over
       the corners, plus an estimated 5 us from the restoring switch.
     - linearity ``inl_pct``; mf_charge ``mf_charge_fc``
   * - 21
     - The release budget: the comparator's delay, its spread and a release
       far below the baseline leave up to 1.8 MeV on Cf.
     - risks function
     - Release 35 to 37 mV below vbl over the corners, 2.0 mV one sigma
       over the samples, and its delay 12.3 to 13.1 ns (design note 28), which
       adds up to 21 mV at the fastest ramp.
     - detector ``release_offset_mv`` and ``release_delay_ns``; reset
       ``gate_shift_mv``
   * - 22
     - The threshold in charge (third attempt at finding 9) has hazards of its
       own: a fast restore, no preset, comparator offset, weak-inversion
       mirrors, and no DC threshold.
     - risks startup, agreement, mismatch twins
     - Built and simulated, not merged: the trigger spread over the samples
       is 32 mV at out against 8 mV (design note 23).
     - startup ``settle_us``; reset ``residual_pct`` at slow_cold

Review of the corners and the drawn core
----------------------------------------

The channel with its core drawn was reviewed at the corners (findings 23 to 28),
and the revised trigger and continuous reset once more (findings 29 to 33). The
figures are those of the extracted core in the sign-off run named in the README,
unless a design note is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 23
     - The trigger's budget was written for a voltage threshold, while a
       threshold in charge counts the comparator's offset once per divider
       ratio; the third attempt spread 0.72 MeV one sigma over the samples.
     - blocks reset_linearity at slow_cold
     - The budget is in charge (26.5 to 28.5 MeV at each corner, 25.5 to 29.5
       MeV on each sample, 0.5 MeV one sigma) and the threshold is vref times a
       ratio of matched string units, with a 60/2 PMOS pair behind a divider of
       one matched MIM unit onto a MOS gate (design note 23). Held trigger
       27.35, 28.09 and 26.80 MeV at tt, slow_cold and fast_hot, 26.68 to 27.76
       MeV and 0.32 MeV one sigma over the samples; reset line met at every
       corner and sample.
     - detector ``trigger_mev`` and ``trigger_walk_ns``; reset ``residual_pct``
       (reset_linearity and its twin)
   * - 24
     - Mf's share of ENC sits at the kit's floor for a device carrying the
       leakage in weak inversion (243 e- at 47 mV of drop).
     - minor (stretch row missed)
     - The drop is kept as it is: a larger drop lowers Mf's noise but took the
       damping away (finding 33). Mf's share is 242.4 e- at tt and 248.4 e- at
       slow_cold, over the 245 e- budget there; ENC stays under 300 e- at every
       corner and sample.
     - noise ``mf_drop_mv`` and the device shares
   * - 25
     - At slow_cold the reset testbench printed nothing once its 30 MeV event
       started no reset.
     - minor
     - The testbench prints every figure it gets, counts energies without a
       reset (``reset_missing_count``) and leaves only the residual without a
       value there. With the trigger in charge every energy resets at every
       corner, so the count is 0.
     - reset ``reset_missing_count``, ``recovery_us`` at slow_cold
   * - 26
     - CI on a smaller machine: the model testbench and the fault reruns were
       still to come.
     - risks every landing
     - The detector testbench runs the channel alone (about 22 s at tt, down
       from 74 s), faults aim at the channel and reset testbenches, and the CI
       wall time is recorded in the README.
     - CI wall time
   * - 27
     - ENC leaves out the detector's own shot noise, since the testbench's
       leakage source is noiseless.
     - minor (documentation)
     - The datasheet prints the detector's shot noise (186 e-) and the total
       with it beside ENC.
     - noise ``enc_with_detector_e``
   * - 28
     - The return's slow tail shifts linear energies at rate if the
       deconvolution assumes one exponential.
     - risks the model at rate
     - The model deconvolves the measured return, tail included, and a record
       gives the 5 MeV line at 1 and 5 kHz: pulses read alone stay within 0.1
       keV of the isolated line, widening from 1.92 to 2.54 and 3.98 keV FWHM;
       pulses joined by another within their reading window read far off, since
       the reading has no pile-up rejection.
     - ``make rate-records`` (doc/records/model_rate.csv)
   * - 29
     - A restore that acts during a long reset raises the trigger for
       milliseconds, and a 30 MeV event after a 250 MeV one no longer resets.
     - blocks reset_linearity in use
     - The restore's gates go to vdd while reset is high, and its time constant
       is 3.0 to 5.7 ms. A 30 MeV event 10.2 us after the 250 MeV release
       resets at every corner; it lasts 0.62 to 0.75% longer than a lone one,
       against 0.3%, because out is still 8 to 9 mV below its baseline then
       (design note 40). Finding 34 removes that excess.
     - reset ``after_250_deviation_pct`` and ``reset_missing_count``; detector
       ``restore_ms``
   * - 30
     - A corner band and a mismatch budget that together overfill the 25 to 30
       MeV window.
     - blocks the mismatch twins
     - Corners 26.80 to 28.09 MeV, samples 26.68 to 27.76 MeV with 0.32 MeV one
       sigma; the datasheet states that silicon's oxide spread, which the
       models hold fixed, moves the threshold by about 0.8 times its own size.
     - detector ``trigger_mev`` at every corner and sample
   * - 31
     - The divider starves the comparator, so its delay near the trigger grows
       by tens of ns.
     - risks the model's energies near the trigger
     - A resistively loaded, clamped preamplifier ahead of the comparator
       (design note 37). The walk from 2.5 MeV above the trigger to 250 MeV is
       at most 10.7 ns over the corners and samples.
     - detector ``trigger_walk_ns``
   * - 32
     - The release reads a replica of the baseline at 3 nA, so at low leakage
       it sits up to Mf's drop plus 36 mV below the real baseline.
     - risks function at low leakage
     - Repaired by finding 34, whose release follows out's real idle level.
       With the replica the channel counted 2 errors at 0 nA and fast_hot (5
       MeV amplitudes 6.3% apart, design note 40).
     - channel testbench at 0 and 10 nA (design note 40)
   * - 33
     - The ENC split of the revised plan did not add up, and a larger drop took
       the return's damping away.
     - minor (stretch)
     - Mf's share at most 245 e- (met at tt and fast_hot, 248.4 e- at
       slow_cold) and the total at most 285 e- (274.7 to 277.9 e- over the
       corners); the drop stays at 36 to 61 mV, and the stretch row stays
       printed with its best figure.
     - noise shares and ``enc_e``; tail ``undershoot_pct``

Review of the signed-off channel and of the modes plan
------------------------------------------------------

The signed-off channel was reviewed from a sign-off run (findings 34 and 35),
and the plan of its modes by hand calculation (findings 36 to 40). Finding 41
came from the noise testbench run at 3.0 V and 70 C. Findings 36 and 38 to 40
belong to negative input charge, which is not built yet and is on the pending
list; they are kept here with the fix the plan carries.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 34
     - The release reads a replica of the baseline at 3 nA. At no leakage and
       fast_hot the channel counts two errors (6.3%), and 10 us after a 250 MeV
       release out lies 8 to 9 mV low, so a 30 MeV event then lasts 0.62 to
       0.93% long.
     - breaks function at no leakage and the late 30 MeV event
     - The release compares out with a held copy of out's own idle level, about
       18 mV inside it in the 25 and 40 MeV ranges (design notes 47 and 53).
       The late event lies within 0.3% at every corner at the reset
       testbench's 2 ns step (-0.30% at fast_hot at 0.5 ns, design note 53),
       and the channel at no leakage counts no error.
     - reset ``after_250_deviation_pct`` (row after_250); channel at 0 and 10
       nA (row function_leakage)
   * - 35
     - A held copy that averages out follows the pulses' mean, about 27 mV at
       1 kHz.
     - would break the fix of 34 at rate
     - The copy tracks only while out lies within a few mV of it and reset is
       low, through a subthreshold PMOS of about 3.5 ms, and freezes otherwise
       (design note 47).
     - not a row: a train of 25 MeV events at 2 kHz is a record still to be
       made, so this is open
   * - 36
     - No low baseline suits the release comparator or the top of the swing in
       negative mode.
     - breaks function in negative mode
     - In the plan: vbl_n 0.55 to 0.65 V and a release path of its own. Not
       built.
     - pending (polarity)
   * - 37
     - A bank switch's time constant takes phase where the loop has least, and
       1 ns brings the overshoot near 10 to 15%.
     - risks the locked overshoot row
     - Native and PMOS switches at 0.081 ns with their banks at slow_cold
       (design note 44), and a switched dominant-pole capacitor that holds the
       loop's bandwidth within 30% of the 25 MeV range's (design note 45).
     - step ``overshoot_pct`` at 2, 4 and 10 pF in every range and corner
       (rows overshoot and overshoot_ranges)
   * - 38
     - A continuous reset that only sources current cannot return charge of
       the other sign in negative mode.
     - breaks negative mode
     - In the plan: a two-way element like Mf with a clamped, held servo. Not
       built.
     - pending (polarity)
   * - 39
     - Start-up in negative mode holds reset high.
     - breaks start-up in negative mode
     - In the plan: the release ends the power-on set in negative mode. Not
       built.
     - pending (polarity)
   * - 40
     - A polarity change leaves the trigger outside its window for
       milliseconds.
     - breaks the 1 ms rule of a mode change
     - An edge on a range pin re-arms div's preset and puts the held idle level
       into tracking (built for the range pins); the pol pin is not built.
     - mode-change testbench (row mode_change, range pins only)
   * - 41
     - ENC reads 301 to 303 e- at 3.0 V and 70 C, because Mf's drop falls with
       the supply.
     - blocks enc
     - Larger filter capacitors on pbias and ncas, with the release offset and
       the trigger divider set again for the lines' smaller kick (design notes
       52 and 53).
     - noise testbench (row enc_hot_low_supply)
