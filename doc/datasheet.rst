FAGRE charge-sensitive preamplifier channel
===========================================

FAGRE is one channel of a charge-sensitive preamplifier for segmented silicon
pad detectors, for a multichannel readout ASIC on SKY130 5 V devices at 3.3 V.
Positive detector charge is integrated on a MIM feedback capacitor of 40 fF
units, 1 pF in the default 25 MeV range, so out falls by 1.1 V at full scale
at tt (44.26 fC per MeV; 0.96 V at slow_cold and 1.28 V at fast_hot). The range pins select 8, 16, 25 or 40 MeV. A larger charge saturates the
amplifier. The saturation detector then switches a 1.2 uA sink onto the input
and opens the continuous reset, so the excess charge is drained at a constant
rate, out climbs back as a straight ramp, and the detector releases the sink
just inside out's held idle level. The reset lasts about 37 ns per MeV, which extends the
range tenfold to 250 MeV. The energy of such an event is recovered from the
digitized ramp, by extrapolating it back to the trigger crossing (the tip of
the triangle an unsaturated amplifier would have drawn).

The channel contains five blocks. The core amplifier with its feedback network
(cell csa) is drawn and is simulated extracted in every testbench; the bias
chain, follower, saturation detector and reset sink are simulated as
schematics with estimated wire loads. The channel has no logic, so it has no
logic testbench and no OpenROAD flow.

Block diagram
-------------

::

                 +--------------------- Cf, 40 fF MIM units ---------------------+
                 +-- opening switch -- Mf (weak-inversion native) ---------------+
                 |   (native, gate on   gate: Cboot to amp_out, restored from    |
                 |    rep_gate or vss)  a replica, cut during a reset            |
     in o--------+--[ folded cascode, PMOS input ]-- amp_out --[ native follower ]-+--o out
                 |                                         [ saturation detector ]---o reset
                 +--<-- steering switch (NMOS, reset) <------------+
                              |
                         [ sink NMOS ]--- res_high_po 500 kOhm at vref (0.6 V), two-stage op-amp

.. list-table:: Blocks
   :header-rows: 1

   * - Cell
     - Contents
     - File
   * - csa
     - folded cascode with a 1000/0.5 um PMOS input device at 200 uA; Cf as
       40 fF MIM units, seven fixed and banks of 8, 9 and 15 with their
       switches, and the trigger divider's six units (port div) in the same
       array; the range decoder and the switched dominant-pole units; Mf, a
       weak-inversion native device whose gate is bootstrapped from amp_out
       through eight MIM units and restored from a replica; a damping branch
       in the restoring path; the opening switches; the baseline replica vbl
     - spice/csa.spice, layout/csa.py
   * - bias
     - the core's bias lines from ibias, filtered at 2.7 to 4 kHz
     - spice/bias.spice
   * - follower
     - native source follower at 300 uA driving the 2 pF ADC input
     - spice/follower.spice
   * - saturation_detector
     - trigger on div (six MIM units of Cf's array from out onto a MOS
       capacitor) against a vref-regulated resistor string, with a 3 to 6 ms
       restore cut during a reset, power-on and range timers and a
       preamplified PMOS comparator; release comparator against a held copy
       of out's idle level; set/reset latch
     - spice/saturation_detector.spice
   * - reset_sink
     - two-stage Miller op-amp holding vref across a 500 kOhm res_high_po,
       sink NMOS, NMOS steering switch and native dump switch
     - spice/reset_sink.spice

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
   * - in
     - analog inout
     - detector pad, positive charge
   * - out
     - analog output
     - follower output, loaded by the 2 pF ADC input; falls with charge
   * - reset
     - digital output
     - high while the sink drains the input
   * - ibias
     - current input
     - 10 uA sunk from the bench; every bias current is derived from it
   * - vref
     - voltage input
     - 0.6 V reset reference; sets the sink current over the 500 kOhm resistor
   * - range1, range0
     - static digital input
     - linear range: 00 for 8 MeV, 01 for 16 MeV, 10 for 25 MeV (default), 11
       for 40 MeV; changed only while idle

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
     - Simulated at
   * - supply
     - 3.0 to 3.6 V
     - 3.0 V (slow_cold), 3.3 V (tt), 3.6 V (fast_hot)
   * - temperature
     - -10 to 70 C
     - -10, 27 and 70 C
   * - detector capacitance
     - 2 to 10 pF
     - 4 pF; 2 and 10 pF for the overshoot row; 2 pF once for the input's peak
   * - detector leakage
     - 0 to 10 nA
     - 3 nA
   * - charge pulse
     - 5 ns wide, 1 ns edges
     - as stated
   * - out load
     - 2 pF
     - 2 pF

The corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -10 C, resistors and
capacitors high) and fast_hot (ff, 3.6 V, 70 C, resistors and capacitors low).
Mismatch is simulated on 10 fixed-seed samples at tt.

Energy reconstruction
---------------------

The digitizer is taken as 14 bits at 100 MHz over 0 to 3 V. A linear pulse
(up to about 27 MeV at tt) is read by moving-window deconvolution of the
measured return: the return of a 5 MeV pulse on the extracted core, fitted by
six decaying modes from its peak, is inverted sample by sample, and the
deconvolved steps are read after a 1.5 us window averaged over 1 us. The
return is not an exponential (it undershoots by about 2% and recovers over
some 200 us, as the pulse plot shows), so an exponential deconvolution would
shift linear energies with the rate.

An over-range event is read from its ramp. The trigger crossing is found by
linear interpolation between the two samples around the known trigger level,
and the ramp samples between 0.9 times the 25 MeV swing and twice the release
depth below the baseline are carried back along the ramp's slope to that
crossing and averaged (the method of the TRACE front end, "Performance of The
New Integrated Front-End Electronics of the TRACE Array", section 2.7). The
slope is calibrated per channel from many events, and the tip depth is turned
into energy by a straight line through calibration lines. Near the trigger
(28 to 32 MeV) the crossing lies where the front edge flattens, so the
extrapolation there reads up to 0.27% low in the model and its line is wider;
from 50 MeV on, the reconstruction is linear to 0.014% in the model.

The absolute reset current is calibrated per channel from the reset-line fit,
because the sink current is untrimmed (1.11 uA at slow_cold, 1.20 uA at tt and
1.32 uA at fast_hot). The sink current moves with temperature, and the line's
slope moves with the detector's leakage, which the sink drains too, so a
calibration holds at the temperature and leakage at which it was made.

Results
-------

Each figure names its source: ext (the csa cell extracted from its layout, the
other blocks as schematics), model (the Python model with its parameters from
block simulations at the same corner and sample) or sch (all schematic). Every
row comes from the ``signoff run`` of signoff/fagre.toml that ``.ci/run`` made
on a clean clone of revision 83b9580 (2207 s on 8 cores; csa SIGNOFF PASS,
fagre SIGNOFF OPEN with every failure on the pending list). The model's
parameters and per-line figures below come from the model testbench's output
in the same run. The samples column gives the range over the 10 mismatch
samples at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Samples
     - Source
     - Status
   * - ENC, 4 pF, 1 us CR-RC
     - 300 e-
     - 274.7 e-
     - 277.7 e-
     - 275.9 e-
     - 269.5 to 281.6 e-
     - ext
     - met
   * - ENC at 3.0 V and 70 C, with tt, ss and ff devices
     - 300 e-
     - 288.3 e-
     - 289.7 e-
     - 287.5 e-
     -
     - ext
     - met
   * - ENC stretch
     - 250 e-
     - 274.7 e-
     - 277.7 e-
     - 275.9 e-
     -
     - ext
     - missed (stretch)
   * - rise time, 5 MeV, 4 pF
     - 20 ns
     - 13.50 ns
     - 12.44 ns
     - 15.27 ns
     - 13.13 to 13.87 ns
     - ext
     - met
   * - overshoot, 2 to 10 pF
     - 10%
     - 0.41%
     - 0.58%
     - 0.31%
     - 0.20 to 0.55%
     - ext
     - met
   * - INL, 0.5 to 25 MeV
     - 0.3% of full scale
     - 0.027%
     - 0.026%
     - 0.043%
     - 0.025 to 0.029%
     - ext
     - met
   * - reset line residual, 30 to 250 MeV
     - 0.3% of energy
     - not resolved
     - not resolved
     - not resolved
     -
     - ext
     - met
   * - FWHM of the reset lines, 50 to 250 MeV (worst)
     - 0.1% of energy
     - 0.0171%
     - 0.0160%
     - 0.0184%
     - 0.0169 to 0.0188%
     - model
     - met
   * - power at 3.3 V
     - 6 mW
     - 2.33 mW
     -
     -
     - 2.26 to 2.36 mW
     - ext
     - met
   * - reset duration per MeV
     - 35.1 to 38.7 ns/MeV at tt
     - 37.08 ns/MeV
     -
     -
     - 36.91 to 37.20 ns/MeV
     - ext
     - met
   * - channel errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - ext
     - met
   * - channel errors at 0 and 10 nA of leakage
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     -
     - ext
     - met
   * - sink loop overshoot
     - 10%
     - 0.003%
     - 0.002%
     - 0.004%
     - 0.002 to 0.003%
     - sch
     - met
   * - detector loop overshoot
     - 10%
     - 3.72%
     - 2.44%
     - 5.12%
     - 3.51 to 3.90%
     - sch
     - met
   * - return undershoot, 5 and 25 MeV
     - 10%
     - 2.16%
     - 1.60%
     - 2.69%
     - 1.55 to 2.45%
     - ext
     - met
   * - start-up settling
     - 500 us
     - 273 us
     - 141 us
     - 342 us
     - 122 to 335 us
     - ext
     - met
   * - model against transistors, 100 MeV reset duration
     - 1.5%
     - 0.10%
     - 0.07%
     - 0.16%
     - 0.09 to 0.11%
     - model, ext
     - met
   * - recovery after 250 MeV (stretch)
     - 16 us
     - 8.4 us
     - 9.1 us
     - 7.6 us
     -
     - ext
     - met

The reset testbench steps by 2 ns, which does not resolve the release edge:
the edge moves by several ns between runs of the same circuit, about 0.4% of a
30 MeV reset, more than the residual, so the residuals are not quoted. At a
0.5 ns step (reset testbench, extracted core, scratch run of this revision
outside CI) they are 0.148, 0.114 and 0.192% at tt, slow_cold and fast_hot.

The trigger is a threshold in charge (design note 23). Its figures come from
the detector testbench of the same run, where the trigger charge is the charge
held on Cf and the detector when reset rises on a 2 MeV/us ramp into the
channel.

.. list-table::
   :header-rows: 1

   * - Figure
     - Budget
     - tt
     - slow_cold
     - fast_hot
     - Samples
     - Source
   * - trigger charge
     - 26.5 to 28.5 MeV; samples 25.5 to 29.5 MeV, 0.5 MeV one sigma
     - 27.34 MeV
     - 28.12 MeV
     - 26.78 MeV
     - 26.82 to 27.51 MeV
     - ext
   * - trigger walk, 2.5 MeV above the trigger to 250 MeV
     - 20 ns
     - 13.6 ns
     - 12.8 ns
     - 13.0 ns
     - 12.0 to 16.5 ns
     - ext
   * - release below out's idle level
     - 10 to 30 mV
     - 18.0 mV
     - 15.0 mV
     - 21.9 mV
     -
     - ext (model testbench)
   * - release delay at the sink's ramp
     - 15 ns
     - 11.1 ns
     - 11.1 ns
     - 10.9 ns
     -
     - ext (model testbench)

The models hold the gate oxide fixed over the process corners, so silicon's
oxide spread (a few percent) is not simulated. It moves the trigger by about
0.8 times its own size, about 0.7 MeV for 3%. A 30 MeV event 10.2 us after a
250 MeV release resets at every corner. Its duration against a lone 30 MeV
event is not quoted, because the 2 ns step does not resolve it either; at a 0.5
ns step it reads +0.023, +0.081 and -0.302% at tt, slow_cold and fast_hot (the
same scratch run), at the row's limit at fast_hot, and the 2 ns step reads
-0.31 to +0.19% over the samples at tt, which no row judges (design note 53).
The ENC stretch row is missed because Mf, which carries the 3 nA leakage in
weak inversion, adds 242.3 e- on its own at tt.

Ranges
------

Cf is an array of identical 40 fF units: seven fixed (Mf's bootstrapped gate
adds about the eighth), and banks of 8, 9 and 15 switched onto out by native
and PMOS switches (at most 0.081 ns with their banks at slow_cold). A
deselected bank's bottom plates are held on vdd. Full scale is 1.1 V at out at
tt in every range; from the linearity testbench's gain in the 25 MeV range it
is 1.11 V at tt, 0.96 V at slow_cold and 1.28 V at fast_hot, where the MIM
capacitance is high and low, and the spread is the same in every range. The
trigger is a fixed share of the range, and the fast reset drains 1.2 uA in
every range. The dominant-pole capacitor at amp_out is switched with the range.
The release lies 18.0 mV inside the held idle level in the 25 and 40 MeV
ranges, 45.7 mV in the 16 MeV range and 73.5 mV in the 8 MeV range (model
testbench, tt). An edge on a range pin re-arms div's preset and the held idle
level's tracking for about 0.5 ms. A change of range can set one reset by
itself, with no event: in the mode-change testbench of the sign-off run a
change from 40 to 8 MeV does so at tt, slow_cold and fast_hot. Such a reset
must not be counted as an event.

.. list-table:: Ranges (sign-off run, extracted core; tt / slow_cold / fast_hot)
   :header-rows: 1

   * - Figure
     - 8 MeV
     - 16 MeV
     - 25 MeV
     - 40 MeV
   * - Cf units
     - 7 (and Mf's gate)
     - 15
     - 24
     - 39
   * - reset line energies (MeV)
     - 9.6, 24, 40, 61, 80
     - 19.2, 48, 80, 122, 160
     - 30, 75, 125, 190, 250
     - 48, 100, 150, 200, 250
   * - ENC (e-)
     - 271.3 / 272.7 / 273.4
     - 273.9 / 276.5 / 275.4
     - 274.7 / 277.7 / 275.9
     - 275.1 / 278.3 / 276.1
   * - rise, 20% of the range (ns), limit 20
     - 27.20 / 23.50 / 32.34 (missed)
     - 18.20 / 16.37 / 20.98 (missed at fast_hot)
     - 13.50 / 12.44 / 15.27
     - 11.90 / 11.33 / 13.00
   * - INL (% of the range)
     - 0.087 / 0.086 / 0.125
     - 0.041 / 0.043 / 0.063
     - 0.027 / 0.026 / 0.043
     - 0.015 / 0.014 / 0.027
   * - return undershoot (%)
     - 2.07 / 1.55 / 2.57
     - 1.86 / 1.34 / 2.43
     - 2.16 / 1.60 / 2.69
     - 2.52 / 1.93 / 3.05
   * - trigger, share of the range
     - 1.081 / 1.098 / 1.082
     - 1.092 / 1.119 / 1.076
     - 1.093 / 1.125 / 1.071
     - 1.094 / 1.127 / 1.067
   * - channel errors
     - 0 / 0 / 0
     - 0 / 0 / 0
     - 0 / 0 / 0
     - 0 / 0 / 0
   * - model against transistors, 100 MeV, tt (model)
     - 0.30%
     - 0.16%
     - 0.10%
     - 0.09%

The reset line residuals of every range pass their 0.3% row in the sign-off
run, but the testbench's 2 ns step does not resolve them, so they are not
quoted. The rise in the 8 and 16 MeV ranges misses its 20 ns on the drawn core
(design note 51) and is on the pending list. The mode-change testbench counts
no error at any corner.

Noise
-----

ENC is judged as .noise gives it at out, shaped by an ideal 1 us CR-RC. The
testbench's leakage source is noiseless, so the detector's own shot noise
is not part of ENC. It is printed beside it.

.. list-table::
   :header-rows: 1

   * - Figure (ext, tt, noise testbench of the same run)
     - Value
   * - ENC of the channel
     - 274.7 e-
   * - detector shot noise, 3 nA, 1 us CR-RC
     - 186.0 e-
   * - total with the detector
     - 331.7 e-
   * - Mf's share
     - 242.3 e-

The model draws its output noise from the .noise spectrum at out (1 Hz to
100 MHz, 0.13 mV rms up to 50 MHz at tt) and each event's reset current from
the .noise spectrum of the sink's output current while it drains (0.25 pA per
root hertz at 1 kHz and 0.21 at 1 MHz, tt). One stream of the sink's noise
runs through a whole line of 500 events at 1 kHz, so slow drifts carry from
event to event.

.. image:: noise.png

Model
-----

The model (fagre/model.py) is run by the model testbench (fagre/model_bench.py
with the decks in benches/model), which simulates the channel's blocks at the
same corner and sample and prints the model's figures. Every deck instantiates
the channel's five blocks in the channel's own order, so a mismatch sample
draws the same devices in each.

.. list-table:: Parameters from the block simulations (ext, sign-off run)
   :header-rows: 1

   * - Parameter
     - Simulation
     - tt
     - slow_cold
     - fast_hot
   * - charge gain at 1 MHz, as a capacitance
     - AC of the closed loop
     - 1.005 pF
     - 1.157 pF
     - 0.888 pF
   * - closed-loop bandwidth
     - AC of the closed loop
     - 28.9 MHz
     - 32.0 MHz
     - 23.9 MHz
   * - slew rate of out
     - 25 MeV transient
     - 50.9 V/us
     - 47.2 V/us
     - 54.3 V/us
   * - baseline of out
     - operating point of the channel
     - 2.346 V
     - 1.929 V
     - 2.775 V
   * - lowest out while saturated
     - whole channel, 100 MeV
     - 16 mV
     - 2 mV
     - 52 mV
   * - sink current while draining
     - operating point of the sink
     - 1.1965 uA
     - 1.1058 uA
     - 1.3236 uA
   * - trigger, below the baseline
     - core's out driven by a slow fall, through the divider's own unit
     - 1.218 V
     - 1.082 V
     - 1.385 V
   * - release, below the baseline
     - detector driven by a slow climb
     - 18.0 mV
     - 15.0 mV
     - 21.9 mV
   * - release delay at the sink's ramp
     - detector driven by the ramp
     - 14.7 ns
     - 14.4 ns
     - 15.5 ns
   * - 100 MeV reset, model and transistors
     - whole channel
     - 3.704, 3.708 us
     - 4.009, 4.011 us
     - 3.348, 3.353 us

.. list-table:: FWHM of the reset lines (model, 500 events each)
   :header-rows: 1

   * - Energy
     - tt
     - slow_cold
     - fast_hot
   * - 50 MeV
     - 0.0171%
     - 0.0160%
     - 0.0184%
   * - 100 MeV
     - 0.0130%
     - 0.0122%
     - 0.0140%
   * - 150 MeV
     - 0.0114%
     - 0.0108%
     - 0.0121%
   * - 200 MeV
     - 0.0104%
     - 0.0098%
     - 0.0110%
   * - 250 MeV
     - 0.0089%
     - 0.0084%
     - 0.0093%

.. image:: model_lines.png

The trigger's level is measured with the core's out driven and the loop open,
so div follows out through the divider's own unit in the core, and the model
keeps it as a depth below the baseline of out. The model's own limits: the front edge is a one-pole loop at the simulated
bandwidth, limited by the simulated slew rate; the ramp's Cf is taken from the
small-signal charge gain; output noise during a reset is taken from the
idle spectrum; noise above 50 MHz is not aliased into the samples; and the
trigger's walk with overdrive is not modelled (the trigger delay is taken at
the slew rate).

Records
-------

The records below are too long for CI and are made by make targets; their
results are committed under doc/records with the run that made them. Every
record was made on the circuit before the capacitor array and was not rerun
since, so its figures describe that circuit, not the one whose rows are given
above.

.. list-table::
   :header-rows: 1

   * - Record
     - Target
     - Result
   * - the model's spectrum from 0.5 to 250 MeV, 200 events a line
     - ``make model-records`` (tt, ext)
     - doc/records/model_spectrum.csv: 1.7 to 2.1 keV FWHM for linear lines
       (0.042% at 5 MeV), 7.8 to 24.7 keV for the reset lines from 50 to
       250 MeV (0.0099 to 0.0162%), 65.2 keV (0.22%) at 30 MeV next to the
       trigger
   * - full linearity at 1 MeV steps through the model
     - ``make model-records`` (tt, ext, no noise)
     - doc/records/model_linearity.csv: linear range within 0.25 keV
       (0.0034% of energy from 2 MeV); reset range from 28 MeV, within
       0.014% from 50 MeV and up to 0.27% low from 28 to 32 MeV
   * - the 5 MeV line at 1 and 5 kHz, Poisson arrivals
     - ``make rate-records`` (tt, ext)
     - doc/records/model_rate.csv, described below
   * - 100 mismatch samples of the short testbenches
     - ``make mismatch-records`` (tt, ext)
     - doc/records/mismatch_100.csv: ENC 266.8 to 287.2 e- (limit 300 e-;
       sample 81 lies 2 e- over the 285 e- design budget), rise 8.34 to
       8.97 ns at 4 pF, overshoot at most 3.03% (2 pF), power 2.18 to
       2.36 mW, sink loop overshoot at most 0.003%

The record at rate places 5 MeV linear pulses at Poisson times on one
continuous record for each rate, 600 pulses expected, and compares them with
600 isolated pulses, each in a record of its own. It is made by ``make
rate-records`` from the model with its parameters from ``signoff sim
signoff/fagre.toml model --corner tt --samples 0`` (extracted core), seed 7.
Each pulse follows the simulated return for 300 us and the return's fit after
that, up to 1.5 ms. Every pulse is read as the linear pulses of the spectrum
are. The record is deconvolved by the measured return, and the moving window
is read at the middle of its flat top, against the baseline of a 10.5 ms idle
record of the model. The record starts on an idle channel and holds 5 MeV
pulses only, without over-range events and their resets. A pulse whose reading
would lie past the record's end is dropped. None was, and 624 pulses were read
at 1 kHz and 580 at 5 kHz.

.. list-table:: The 5 MeV line at rate (model, tt, ext)
   :header-rows: 1

   * - Pulses
     - Read
     - Joined
     - Shift, all
     - FWHM, all
     - Shift, alone
     - FWHM, alone
   * - isolated
     - 600
     -
     -
     - 1.90 keV (0.038%)
     -
     - 1.90 keV (0.038%)
   * - 1 kHz
     - 624
     - 6
     - +34.3 keV (+0.69%)
     - 872 keV (17.4%)
     - -0.11 keV (-0.002%)
     - 2.51 keV (0.050%)
   * - 5 kHz
     - 580
     - 4
     - +33.3 keV (+0.67%)
     - 940 keV (18.8%)
     - +0.06 keV (+0.001%)
     - 3.98 keV (0.080%)

The reading has no pile-up rejection, and over all read pulses the line is far
off. Its mean lies 0.7% high at both rates and its FWHM (2.355 standard
deviations, as for every line of the model) is 17 to 19% of the energy. Both
figures come from the few pulses that another pulse joined within the 2.5 us
of their reading (6 at 1 kHz, 4 at 5 kHz), which read up to about twice the
energy. The pulses read alone are picked by the model's known arrival times,
which a digitizer does not have. Their shift lies within two standard errors
of zero (0.06 keV at 1 kHz, 0.08 keV at 5 kHz), so the slow tail, deconvolved
by its measured return, does not move the line. Their FWHM grows with the
rate, to twice the isolated width at 5 kHz. The six-mode fit of the return
does not follow the simulated return exactly in the first tens of
microseconds, so a pulse that follows another within that time reads slightly
off.

Plots
-----

The plots are made by ``make plots`` (fagre/plots.py) from one ``signoff sim``
of the tail, reset, noise and model testbenches at tt with the core extracted. The
plots in this document, those of the Noise and Model sections included, were
made on the circuit before the capacitor array and were not remade since.

A linear pulse and its return (tail testbench, 5 and 25 MeV):

.. image:: pulse.png

A 250 MeV reset on transistors with its 100 MHz samples and the ramp fit back
to the tip (reset testbench, reconstruction of the model):

.. image:: reset_fit.png

The reset line at tt with its residuals (reset testbench):

.. image:: reset_line.png

Layout and area
---------------

The csa cell is drawn by layout/csa.py: the input device as interleaved
fingers with dummies, the fold sink and load as common-centroid groups, Cf and
its banks with the trigger divider's units as a 7 by 7 array of identical MIM
units inside a dummy ring (every bank's and the divider's centroid on the
array's centre), the bank switches beside the array, Cboot as an array of MIM
units with a dummy ring, Mf beside its replica in the same orientation, and
guard rings around the input device and Mf. It passes DRC in KLayout and Magic
and LVS in netgen (signoff/csa.toml), and the planted missing via of the input
node is caught by LVS.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - core area (csa.area_um2)
     - 165,466 um2
     - extraction, sign-off run of signoff/csa.toml
   * - wiring on the input node
     - 142.3 fF (limit 150 fF)
     - extracted netlist of the sign-off run
   * - wiring on div
     - 16.2 fF
     - extracted netlist of the sign-off run
   * - estimated channel area
     - about 0.65 mm2
     - ``python3 -m fagre.area 165466``

The channel's area is an estimate: the other blocks' device footprints scaled
by the drawn core's own ratio of area to footprint (5.21). It is likely high
for the bias cell and the detector, whose area is mostly MIM capacitors, which
can sit over other devices.

.. image:: csa_layout.png

Verification
------------

CI runs the measurement and model tests, draws the core, and runs ``signoff
run`` on signoff/csa.toml and signoff/fagre.toml. Every row is judged at tt,
slow_cold and fast_hot on the extracted core, each binding row's twin on 10
mismatch samples at tt, and the mode rows in their ranges. Four circuit faults
are planted as patches to a copy: the steering pair driven in the wrong phase
and the sink's dump switch held on are caught by the channel testbench
(function), Mf left connected during a reset by the reset line (design note
33), and bank b decoded from range0 is aimed at the 16 MeV range's reset line
but its reruns on the drawn core give no value, so it is on the pending list.
The layout fault is caught by LVS. In the sign-off run named above, csa gave
SIGNOFF PASS and fagre SIGNOFF OPEN.

Outside CI, the shortest testbenches were run at the crossings of the corners
on the circuit before the capacitor array (design notes), the reset testbench
once with a 2 pF detector at fast_hot on that circuit (input peak 5.436 V,
every reset complete, 250 MeV within 0.02% of 4 pF), the reset testbench at a
0.5 ns step (Results), the noise testbench on 10 mismatch samples with ss
devices at 3.0 V and 70 C (283.0 to 297.2 e- against 289.7 e- without mismatch,
extracted core, design note 53). Not simulated: silicon's gate-oxide spread,
which the kit's models hold fixed over the process corners.