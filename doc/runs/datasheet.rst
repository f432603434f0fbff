..
   ------------------------------------------------------------------
   datasheet.rst   datasheet runs record
   ------------------------------------------------------------------

Datasheet runs
==============

Written by tools/datasheet_plots.py (``make datasheet-plots``) from the runs that tools/datasheet_runs.py (``make datasheet-runs``) made with datasheet/datasheet.toml on commit 30256ac, from 2026-12-26 22:57 to 2026-12-26 23:24 UTC. Every figure comes from the four cells simulated from their extracted layouts (capacitance only), each cell extracted on its own. Every run is at tt (5.0 V, 27 C) with two exceptions. The open-loop curves also ran at ss_cold and ff_hot, and the supply sweeps vary VDD at 27 C and the temperature at 5.0 V, at tt process. The load sweep, steps, supply rejection, noise and mismatch runs were not made at the other corners.

1. Runs
-------

Each run is one ``signoff sim`` command with its own folder.

.. list-table::
   :header-rows: 1
   :widths: 14 70 6 10

   * - Folder
     - Command
     - Exit
     - Time (s)
   * - build/datasheet/loop
     - ``signoff sim datasheet/datasheet.toml loop --corner tt,ss_cold,ff_hot -j 2 --out build/datasheet/loop``
     - 0
     - 36
   * - build/datasheet/loadcap
     - ``signoff sim datasheet/datasheet.toml loadcap --corner tt --at cload=1p,1.5p,2p,3p,5p,7p,10p,15p,20p,30p,50p,70p,100p,150p,200p,300p,500p,700p,1n -j 2 --out build/datasheet/loadcap``
     - 0
     - 152
   * - build/datasheet/slew
     - ``signoff sim datasheet/datasheet.toml slew --corner tt -j 2 --out build/datasheet/slew``
     - 0
     - 476
   * - build/datasheet/mismatch
     - ``signoff sim datasheet/datasheet.toml cmrr offset --corner tt --samples 50 -j 2 --out build/datasheet/mismatch``
     - 0
     - 667
   * - build/datasheet/supply_vdd
     - ``signoff sim datasheet/datasheet.toml supply --corner tt --at vdd=4.5,4.75,5,5.25,5.5 -j 2 --out build/datasheet/supply_vdd``
     - 0
     - 63
   * - build/datasheet/supply_temp
     - ``signoff sim datasheet/datasheet.toml supply --corner tt --at temp=-40,-20,0,27,50,85 -j 2 --out build/datasheet/supply_temp``
     - 0
     - 103
   * - build/datasheet/psrr
     - ``signoff sim datasheet/datasheet.toml psrr --corner tt -j 2 --out build/datasheet/psrr``
     - 0
     - 39
   * - build/datasheet/noise
     - ``signoff sim datasheet/datasheet.toml noise --corner tt -j 2 --out build/datasheet/noise``
     - 0
     - 38

2. Open-loop gain
-----------------

The loop bench breaks the unity-gain loop for AC at INN, with the 1 kOhm || 20 pF load.

.. list-table::
   :header-rows: 1

   * - Corner
     - DC gain (dB)
     - Phase margin (deg)
     - Gain margin (dB)
     - GBW (MHz)
   * - tt
     - 67.04
     - 86.3
     - 11.38
     - 5.87
   * - ss_cold
     - 69.64
     - 89.4
     - 11.12
     - 4.66
   * - ff_hot
     - 64.01
     - 82.6
     - 11.60
     - 7.66

3. Phase margin against load capacitance
----------------------------------------

The loadcap bench is the loop bench with the load capacitance replaced, the 1 kOhm kept.

.. list-table::
   :header-rows: 1

   * - Load (pF)
     - Phase margin (deg)
     - Gain margin (dB)
     - GBW (MHz)
   * - 1
     - 91.1
     - 16.06
     - 5.85
   * - 1.5
     - 90.9
     - 15.82
     - 5.85
   * - 2
     - 90.8
     - 15.59
     - 5.86
   * - 3
     - 90.6
     - 15.15
     - 5.86
   * - 5
     - 90.1
     - 14.39
     - 5.86
   * - 7
     - 89.6
     - 13.75
     - 5.86
   * - 10
     - 88.8
     - 12.97
     - 5.87
   * - 15
     - 87.6
     - 12.02
     - 5.87
   * - 20
     - 86.3
     - 11.38
     - 5.87
   * - 30
     - 83.8
     - 10.63
     - 5.85
   * - 50
     - 79.1
     - 10.13
     - 5.79
   * - 70
     - 74.8
     - 10.15
     - 5.68
   * - 100
     - 69.1
     - 10.49
     - 5.47
   * - 150
     - 61.7
     - 11.23
     - 5.08
   * - 200
     - 56.1
     - 11.94
     - 4.73
   * - 300
     - 48.4
     - 13.15
     - 4.15
   * - 500
     - 39.4
     - 14.92
     - 3.41
   * - 700
     - 34.1
     - 16.17
     - 2.96
   * - 1000
     - 29.0
     - 17.55
     - 2.52

4. Step response
----------------

The slew bench steps IN through 50 Ohm with 10 ns edges in unity gain, into 1 kOhm || 20 pF. The small step is 100 mV about mid-supply and the large step 2 V, from 1.5 V to 3.5 V. Times and rates are taken from 10 % to 90 % of the settled OUT step.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - Small step rise time
     - 63.1
     - ns
   * - Small step fall time
     - 61.9
     - ns
   * - Small step overshoot, larger edge
     - 0.00
     - %
   * - Slew rate up, large step
     - 11.84
     - V/us
   * - Slew rate down, large step
     - 8.55
     - V/us

5. Supply rejection
-------------------

The psrr bench puts an AC source in series with the amplifier's own VDD pin, then its VSS pin, while the load returns to a quiet mid-supply. PSRR is the supply change over the output change, which in unity gain is also the rejection referred to the input.

.. list-table::
   :header-rows: 1

   * - Frequency
     - From VDD (dB)
     - From VSS (dB)
   * - 1 kHz
     - 67.5
     - 101.3
   * - 100 kHz
     - 35.4
     - 70.3

6. Noise
--------

The noise bench runs ``.noise`` from the signal source to OUT in unity gain, KLU off. The 50 Ohm source adds 0.9 nV/sqrt(Hz). The bench refuses a negative or NaN device share, a source resistor off its 4kTR, and an integral that differs from ngspice's own total by more than 2 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - Input noise density at 1 kHz
     - 253.9
     - nV/sqrt(Hz)
   * - Input noise density at 100 kHz
     - 46.3
     - nV/sqrt(Hz)
   * - Integrated input noise, 10 Hz to 1 MHz
     - 45.7
     - uV rms

7. Quiescent supply current
---------------------------

The supply bench averages the supply current over the last 5 us of a supply start with IN at mid-supply, at tt process. The first table sweeps the supply at 27 C.

.. list-table::
   :header-rows: 1

   * - VDD (V), at 27 C
     - Current (mA)
   * - 4.5
     - 0.4552
   * - 4.75
     - 0.4636
   * - 5
     - 0.4736
   * - 5.25
     - 0.4861
   * - 5.5
     - 0.5022

The second table sweeps the temperature at 5.0 V.

.. list-table::
   :header-rows: 1

   * - Temperature (C), at 5.0 V
     - Current (mA)
   * - -40
     - 0.3441
   * - -20
     - 0.3820
   * - 0
     - 0.4206
   * - 27
     - 0.4736
   * - 50
     - 0.5191
   * - 85
     - 0.5884

8. Mismatch
-----------

The cmrr and offset benches ran on 50 fixed mismatch seeds at tt. The 3-sigma bounds are those of spec/values.csv of the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - CMRR, least seed
     - 110.0
     - dB
   * - CMRR, median seed
     - 119.6
     - dB
   * - CMRR, greatest seed
     - 156.4
     - dB
   * - Share of seeds at 90 dB or more
     - 1.00
     - 
   * - Offset, mean
     - -0.300
     - mV
   * - Offset, standard deviation
     - 2.078
     - mV
   * - Offset, least and greatest seed
     - -3.960 and 4.813
     - mV
   * - Offset, mean less and plus 3 sigma
     - -6.535 and 5.935
     - mV

9. Figures
----------

The script wrote these plots, each about 640 by 420 pixels. The block diagram is drawn by the script itself and reads no run.

- doc/img/ds_block_diagram.png
- doc/img/ds_open_loop.png
- doc/img/ds_pm_load.png
- doc/img/ds_step_small.png
- doc/img/ds_step_large.png
- doc/img/ds_cmrr_hist.png
- doc/img/ds_offset_hist.png
- doc/img/ds_iq.png
- doc/img/ds_psrr.png
- doc/img/ds_noise.png
