Records
=======

These files are generated outside CI and committed with the run that made
them. Each was made on the revision that adds it, with the csa cell extracted
from its layout and every other cell as a schematic.

.. list-table::
   :header-rows: 1

   * - File
     - Made by
     - Run
   * - model_spectrum.csv
     - ``make model-records`` (fagre/records.py)
     - the model at tt, its parameters from ``signoff sim signoff/fagre.toml
       model --corner tt``; 200 events a line, seed 7
   * - model_linearity.csv
     - ``make model-records`` (fagre/records.py)
     - the same parameters without noise, one event at each MeV from 1 to 250
   * - model_rate.csv
     - ``make rate-records`` (fagre/records.py)
     - the model at tt, its parameters from the model testbench on the
       extracted core (``signoff sim signoff/fagre.toml model --corner tt
       --samples 0``); 5 MeV linear pulses at Poisson times at 1 and 5 kHz,
       600 expected a rate, against 600 isolated pulses, seed 7
   * - mismatch_100.csv
     - ``make mismatch-records``
     - ``signoff sim signoff/fagre.toml step power sink noise --corner tt
       --samples 100`` (the values table that signoff writes)
