Design review
=============

The plan was reviewed before any design work, and a second review of the plan
added three cases. Each finding is kept below with the fix that the circuit
carries and the testbench figure that covers it. Figures come from the
schematic runs named in the README results table.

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
     - linearity ``inl_pct``; reset ``residual_pct`` and ``mf_charge_fc``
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
     - reset ``detector_delay_small_ns``, ``detector_delay_full_ns``,
       ``detector_delay_spread_ns``, ``mf_charge_fc``
   * - 5
     - A bench-fed nA reference with a 100 MOhm shunt moves Rf with supply.
     - risks enc
     - Every bias, the Mf replica's included, is derived on chip from ibias.
     - noise ``enc_e`` at three corners
   * - 6
     - The opening switch turns back on when a 250 MeV event lifts the input
       above vdd.
     - minor
     - The switch is a PMOS with its well on the input, and its gate is tied to
       the input while reset is high.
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
     - Open until the model is built; the model must interpolate edge crossings.
     - model bench (not built)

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
     - The restoring pull-up on Mf's gate is cut while reset is high, and the
       restoring follower can only pull the gate down, so the gate holds its
       charge through a reset. The channel bench places each 5 MeV event at
       least 10 us after a release and compares it after 1 us CR-RC shaping.
     - channel ``errors`` and ``linear_deviation_pct``
   * - 2
     - The FWHM row leaves out the noise of the reset current.
     - risks fwhm
     - Not built yet. The model must add the sink's current noise, flicker
       included, to every event.
     - model bench (pending)
   * - 3
     - A 1.21 V trigger fails inl at fast_hot and reset_linearity at slow_cold.
     - blocks inl
     - The trigger offset is 1.28 V, so inl can hold at every corner and only
       the 30 MeV point at slow_cold stays out of reach.
     - reset ``trigger_offset_v``; linearity ``inl_pct`` at fast_hot
