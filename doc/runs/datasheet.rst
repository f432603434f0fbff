..
   ------------------------------------------------------------------
   datasheet.rst   datasheet runs record
   ------------------------------------------------------------------

Datasheet runs
==============

Written by tools/datasheet_plots.py (``make datasheet-plots``) from the runs that tools/datasheet_runs.py (``make datasheet-runs``) made with datasheet/datasheet.toml on commit f004acd, from 2026-12-26 06:52 to 2026-12-26 06:56 UTC. Every figure comes from the extracted core, that is sb_core simulated from its extracted layout (capacitance only) and sb_bias, sb_output and sb_comp from their schematics with estimated wire loads. Every run is at tt (5.0 V, 27 C) with two exceptions. The open-loop curves also ran at ss_cold and ff_hot, and the supply sweeps vary VDD at 27 C and the temperature at 5.0 V, at tt process. The load sweep, steps, supply rejection, noise and mismatch runs were not made at the other corners.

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
     - 5
   * - build/datasheet/loadcap
     - ``signoff sim datasheet/datasheet.toml loadcap --corner tt --at cload=1p,1.5p,2p,3p,5p,7p,10p,15p,20p,30p,50p,70p,100p,150p,200p,300p,500p,700p,1n -j 2 --out build/datasheet/loadcap``
     - 0
     - 18
   * - build/datasheet/slew
     - ``signoff sim datasheet/datasheet.toml slew --corner tt -j 2 --out build/datasheet/slew``
     - 0
     - 59
   * - build/datasheet/mismatch
     - ``signoff sim datasheet/datasheet.toml cmrr offset --corner tt --samples 50 -j 2 --out build/datasheet/mismatch``
     - 0
     - 107
   * - build/datasheet/supply_vdd
     - ``signoff sim datasheet/datasheet.toml supply --corner tt --at vdd=4.5,4.75,5,5.25,5.5 -j 2 --out build/datasheet/supply_vdd``
     - 0
     - 10
   * - build/datasheet/supply_temp
     - ``signoff sim datasheet/datasheet.toml supply --corner tt --at temp=-40,-20,0,27,50,85 -j 2 --out build/datasheet/supply_temp``
     - 0
     - 10
   * - build/datasheet/psrr
     - ``signoff sim datasheet/datasheet.toml psrr --corner tt -j 2 --out build/datasheet/psrr``
     - 0
     - 3
   * - build/datasheet/noise
     - ``signoff sim datasheet/datasheet.toml noise --corner tt -j 2 --out build/datasheet/noise``
     - 0
     - 3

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
     - 68.36
     - 87.4
     - 11.46
     - 5.31
   * - ss_cold
     - 70.82
     - 90.5
     - 11.24
     - 4.21
   * - ff_hot
     - 65.23
     - 83.9
     - 11.67
     - 6.95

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
     - 91.8
     - 15.67
     - 5.3
   * - 1.5
     - 91.7
     - 15.45
     - 5.3
   * - 2
     - 91.6
     - 15.25
     - 5.3
   * - 3
     - 91.3
     - 14.86
     - 5.3
   * - 5
     - 90.9
     - 14.17
     - 5.3
   * - 7
     - 90.4
     - 13.59
     - 5.3
   * - 10
     - 89.7
     - 12.89
     - 5.31
   * - 15
     - 88.6
     - 12.03
     - 5.31
   * - 20
     - 87.4
     - 11.46
     - 5.31
   * - 30
     - 85.2
     - 10.80
     - 5.3
   * - 50
     - 80.8
     - 10.42
     - 5.24
   * - 70
     - 76.7
     - 10.52
     - 5.16
   * - 100
     - 71.2
     - 10.93
     - 4.99
   * - 150
     - 63.9
     - 11.75
     - 4.68
   * - 200
     - 58.3
     - 12.51
     - 4.37
   * - 300
     - 50.4
     - 13.80
     - 3.87
   * - 500
     - 41.1
     - 15.65
     - 3.2
   * - 700
     - 35.5
     - 16.97
     - 2.78
   * - 1000
     - 30.3
     - 18.42
     - 2.38

4. Step response
----------------

The slew bench steps IN through 50 Ohm with 10 ns edges in unity gain, into 1 kOhm || 20 pF. The small step is 100 mV about mid-supply and the large step 2 V, from 1.5 V to 3.5 V. Times and rates are taken from 10 % to 90 % of the settled OUT step.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - Small step rise time
     - 68.9
     - ns
   * - Small step fall time
     - 67.6
     - ns
   * - Small step overshoot, larger edge
     - 0.23
     - %
   * - Slew rate up, large step
     - 10.57
     - V/us
   * - Slew rate down, large step
     - 7.91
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
     - 68.5
     - 101.5
   * - 100 kHz
     - 34.6
     - 68.9

6. Noise
--------

The noise bench runs ``.noise`` from the signal source to OUT in unity gain, KLU off. The 50 Ohm source adds 0.9 nV/sqrt(Hz). The bench refuses a negative or NaN device share, a source resistor off its 4kTR, and an integral that differs from ngspice's own total by more than 2 %.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - Input noise density at 1 kHz
     - 254.0
     - nV/sqrt(Hz)
   * - Input noise density at 100 kHz
     - 46.3
     - nV/sqrt(Hz)
   * - Integrated input noise, 10 Hz to 1 MHz
     - 46.0
     - uV rms

7. Quiescent supply current
---------------------------

The supply bench averages the supply current over the last 5 us of a supply start with IN at mid-supply, at tt process. The first table sweeps the supply at 27 C.

.. list-table::
   :header-rows: 1

   * - VDD (V), at 27 C
     - Current (mA)
   * - 4.5
     - 0.4448
   * - 4.75
     - 0.4529
   * - 5
     - 0.4626
   * - 5.25
     - 0.4747
   * - 5.5
     - 0.4905

The second table sweeps the temperature at 5.0 V.

.. list-table::
   :header-rows: 1

   * - Temperature (C), at 5.0 V
     - Current (mA)
   * - -40
     - 0.3325
   * - -20
     - 0.3705
   * - 0
     - 0.4093
   * - 27
     - 0.4626
   * - 50
     - 0.5084
   * - 85
     - 0.5782

8. Mismatch
-----------

The cmrr and offset benches ran on 50 fixed mismatch seeds at tt. The 3-sigma bounds are those of spec/values.csv of the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Unit
   * - CMRR, least seed
     - 111.2
     - dB
   * - CMRR, median seed
     - 121.0
     - dB
   * - CMRR, greatest seed
     - 144.6
     - dB
   * - Share of seeds at 90 dB or more
     - 1.00
     - 
   * - Offset, mean
     - 0.199
     - mV
   * - Offset, standard deviation
     - 2.259
     - mV
   * - Offset, least and greatest seed
     - -5.839 and 5.518
     - mV
   * - Offset, mean less and plus 3 sigma
     - -6.580 and 6.977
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
