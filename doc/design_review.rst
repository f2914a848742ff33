Design review
=============

The plan was reviewed before any design work, and a second review of the plan
added three cases. The first channel on transistors was then reviewed from its
netlists and sign-off run (findings 11 to 18), and the plan revised after it
once more (findings 19 to 22). Each finding is kept below with the fix that the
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
