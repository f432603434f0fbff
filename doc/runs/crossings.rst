..
   ------------------------------------------------------------------
   crossings.rst   block runs at the corner crossings
   ------------------------------------------------------------------

Corner crossings
================

Written by tools/crossings.py (``make crossings``), started 2026-12-26 04:01 UTC on commit afeadf5. Each block's shortest benches (loop, startup, supply, swing, step, track, short, enable, power_down, threshold, vdd_first) ran once at every crossing below, and the offset and lee rows ran on their 50 seeds at ss_cold and ff_hot. Netlists as signoff reports them: configured, that is as crossings/crossings.toml takes them from the sign-off configuration, in which a cell with a layout is simulated from its extraction. Each table is the spec table of that run, with every row's limit and status. Rows that the specification binds at typical alone (quiescent current and settling) are judged here at every crossing against the same limit.

1. Summary
----------

The rows below were missed, and stand as they were measured.

- ff_hot (ff, 5.5 V, 85 C, DVDD 1.98 V, R low, C low): Quiescent supply current at typical, 0.80469 mA (missed, limit at most 0.75)
- ff_hot_rc_high (ff, 5.5 V, 85 C, DVDD 1.98 V, R high, C high): Gain-bandwidth, every corner, 3.9259 MHz (missed (stretch), limit at least 4)
- ff_hot mismatch, 50 seeds (ff, 5.5 V, 85 C, DVDD 1.98 V, R low, C low): Quiescent supply current at typical, 0.80469 mA (missed, limit at most 0.75)

2. Supply current over the seeds
--------------------------------

The supply bench ran on the 50 mismatch seeds with the offset and lee rows. The nominal figure is the run without mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal (mA)
     - Least (mA)
     - Mean (mA)
     - Greatest (mA)
     - Sigma (mA)
   * - ss_cold
     - 0.2591
     - 0.2083
     - 0.2581
     - 0.2998
     - 0.0221
   * - ff_hot
     - 0.8047
     - 0.7307
     - 0.8031
     - 0.8629
     - 0.0329

3. Runs
-------

3.1. ss_cold (ss, 4.5 V, -40 C, DVDD 1.62 V, R high, C high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short enable power_down threshold vdd_first --corner ss_cold -j 3 --out build/crossings/ss_cold`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 70.816 dB
     - ss_cold
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 90.449 deg
     - ss_cold
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.12663 us
     - ss_cold ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 68.134 dB
     - ss_cold temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.25912 mA
     - ss_cold
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.34139 us
     - ss_cold
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.39 mV
     - ss_cold
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 4.2107 MHz
     - ss_cold
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 11.245 dB
     - ss_cold
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 89.51 deg
     - ss_cold
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 4.8383 mA
     - ss_cold
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.062283 V
     - ss_cold
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.00029983 uA
     - ss_cold
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 1.8266e-05 uA
     - ss_cold
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.23985 us
     - ss_cold off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.065218 us
     - ss_cold off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.00052739 uA
     - ss_cold ramp_us=1
     - met
   * - EN level as a share of DVDD where the amplifier switches on in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.45727
     - ss_cold
     - met
   * - EN level as a share of DVDD where the amplifier switches off in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.43132
     - ss_cold
     - met

3.2. ss_cold_5v5 (ss, 5.5 V, -40 C, DVDD 1.62 V, R high, C high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short enable power_down threshold vdd_first --corner ss_cold_5v5 -j 3 --out build/crossings/ss_cold_5v5`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 71.581 dB
     - ss_cold_5v5
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 91.462 deg
     - ss_cold_5v5
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.12765 us
     - ss_cold_5v5 ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 68.134 dB
     - ss_cold_5v5 temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.29033 mA
     - ss_cold_5v5
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.31429 us
     - ss_cold_5v5
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.3845 mV
     - ss_cold_5v5
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 4.5633 MHz
     - ss_cold_5v5
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 11.137 dB
     - ss_cold_5v5
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 90.612 deg
     - ss_cold_5v5
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 6.3451 mA
     - ss_cold_5v5
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.063969 V
     - ss_cold_5v5
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.00040586 uA
     - ss_cold_5v5
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 0.00068065 uA
     - ss_cold_5v5
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.22692 us
     - ss_cold_5v5 off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.064531 us
     - ss_cold_5v5 off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.00073059 uA
     - ss_cold_5v5 ramp_us=1
     - met
   * - EN level as a share of DVDD where the amplifier switches on in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.45712
     - ss_cold_5v5
     - met
   * - EN level as a share of DVDD where the amplifier switches off in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.43134
     - ss_cold_5v5
     - met

3.3. ss_cold_rc_low (ss, 4.5 V, -40 C, DVDD 1.62 V, R low, C low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short enable power_down threshold vdd_first --corner ss_cold_rc_low -j 3 --out build/crossings/ss_cold_rc_low`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 69.747 dB
     - ss_cold_rc_low
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 83.716 deg
     - ss_cold_rc_low
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.064112 us
     - ss_cold_rc_low ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 66.212 dB
     - ss_cold_rc_low temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.44263 mA
     - ss_cold_rc_low
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.17211 us
     - ss_cold_rc_low
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 0.8412 mV
     - ss_cold_rc_low
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 7.6174 MHz
     - ss_cold_rc_low
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 10.488 dB
     - ss_cold_rc_low
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 83.421 deg
     - ss_cold_rc_low
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 6.8921 mA
     - ss_cold_rc_low
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.12877 V
     - ss_cold_rc_low
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.00030024 uA
     - ss_cold_rc_low
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 1.8274e-05 uA
     - ss_cold_rc_low
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.19813 us
     - ss_cold_rc_low off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.063714 us
     - ss_cold_rc_low off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.00052795 uA
     - ss_cold_rc_low ramp_us=1
     - met
   * - EN level as a share of DVDD where the amplifier switches on in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.45738
     - ss_cold_rc_low
     - met
   * - EN level as a share of DVDD where the amplifier switches off in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.43133
     - ss_cold_rc_low
     - met

3.4. ff_hot (ff, 5.5 V, 85 C, DVDD 1.98 V, R low, C low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short enable power_down threshold vdd_first --corner ff_hot -j 3 --out build/crossings/ff_hot`` (exit 1; signoff sim exits 1 when a binding row is missed).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 65.285 dB
     - ff_hot
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 83.942 deg
     - ff_hot
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.072194 us
     - ff_hot ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 67.188 dB
     - ff_hot temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.80469 mA
     - ff_hot
     - missed
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.14379 us
     - ff_hot
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.1874 mV
     - ff_hot
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 6.9463 MHz
     - ff_hot
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 11.678 dB
     - ff_hot
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 83.617 deg
     - ff_hot
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 6.1143 mA
     - ff_hot
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.05584 V
     - ff_hot
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.0053641 uA
     - ff_hot
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 0.00061625 uA
     - ff_hot
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.19858 us
     - ff_hot off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.060507 us
     - ff_hot off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.0051666 uA
     - ff_hot ramp_us=1
     - met
   * - EN level as a share of DVDD where the amplifier switches on in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.46723
     - ff_hot
     - met
   * - EN level as a share of DVDD where the amplifier switches off in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.4692
     - ff_hot
     - met

3.5. ff_hot_4v5 (ff, 4.5 V, 85 C, DVDD 1.98 V, R low, C low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short enable power_down threshold vdd_first --corner ff_hot_4v5 -j 3 --out build/crossings/ff_hot_4v5`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 64.318 dB
     - ff_hot_4v5
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 83.337 deg
     - ff_hot_4v5
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.065344 us
     - ff_hot_4v5 ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 67.188 dB
     - ff_hot_4v5 temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.74267 mA
     - ff_hot_4v5
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.15019 us
     - ff_hot_4v5
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 0.99295 mV
     - ff_hot_4v5
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 6.598 MHz
     - ff_hot_4v5
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 11.863 dB
     - ff_hot_4v5
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 83.337 deg
     - ff_hot_4v5
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 4.8789 mA
     - ff_hot_4v5
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.12431 V
     - ff_hot_4v5
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.0039927 uA
     - ff_hot_4v5
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 0.00022547 uA
     - ff_hot_4v5
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.22856 us
     - ff_hot_4v5 off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.060403 us
     - ff_hot_4v5 off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.0037535 uA
     - ff_hot_4v5 ramp_us=1
     - met
   * - EN level as a share of DVDD where the amplifier switches on in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.46709
     - ff_hot_4v5
     - met
   * - EN level as a share of DVDD where the amplifier switches off in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.46926
     - ff_hot_4v5
     - met

3.6. ff_hot_rc_high (ff, 5.5 V, 85 C, DVDD 1.98 V, R high, C high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short enable power_down threshold vdd_first --corner ff_hot_rc_high -j 3 --out build/crossings/ff_hot_rc_high`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 66.066 dB
     - ff_hot_rc_high
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 89.528 deg
     - ff_hot_rc_high
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.14278 us
     - ff_hot_rc_high ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 68.843 dB
     - ff_hot_rc_high temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.46526 mA
     - ff_hot_rc_high
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.27003 us
     - ff_hot_rc_high
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.777 mV
     - ff_hot_rc_high
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 3.9259 MHz
     - ff_hot_rc_high
     - missed (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 12.682 dB
     - ff_hot_rc_high
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 88.971 deg
     - ff_hot_rc_high
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 5.714 mA
     - ff_hot_rc_high
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.056437 V
     - ff_hot_rc_high
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.0054365 uA
     - ff_hot_rc_high
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 0.00061623 uA
     - ff_hot_rc_high
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.22961 us
     - ff_hot_rc_high off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.061009 us
     - ff_hot_rc_high off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.0052454 uA
     - ff_hot_rc_high ramp_us=1
     - met
   * - EN level as a share of DVDD where the amplifier switches on in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.46704
     - ff_hot_rc_high
     - met
   * - EN level as a share of DVDD where the amplifier switches off in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.46952
     - ff_hot_rc_high
     - met

3.7. sf_cold (sf, 4.5 V, -40 C, DVDD 1.8 V, R and C nominal)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short enable power_down threshold vdd_first --corner sf_cold -j 3 --out build/crossings/sf_cold`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 70.861 dB
     - sf_cold
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 87.599 deg
     - sf_cold
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.092081 us
     - sf_cold ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 68.771 dB
     - sf_cold temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.30943 mA
     - sf_cold
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.25325 us
     - sf_cold
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.0853 mV
     - sf_cold
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 5.4779 MHz
     - sf_cold
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 10.944 dB
     - sf_cold
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 86.691 deg
     - sf_cold
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 5.6443 mA
     - sf_cold
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.17192 V
     - sf_cold
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.000291 uA
     - sf_cold
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 3.0495e-05 uA
     - sf_cold
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.20292 us
     - sf_cold off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.063961 us
     - sf_cold off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.021618 uA
     - sf_cold ramp_us=1
     - met
   * - EN level as a share of DVDD where the amplifier switches on in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.39324
     - sf_cold
     - met
   * - EN level as a share of DVDD where the amplifier switches off in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.38835
     - sf_cold
     - met

3.8. fs_cold (fs, 4.5 V, -40 C, DVDD 1.8 V, R and C nominal)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short enable power_down threshold vdd_first --corner fs_cold -j 3 --out build/crossings/fs_cold`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 69.971 dB
     - fs_cold
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 87.535 deg
     - fs_cold
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.091517 us
     - fs_cold ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 66.61 dB
     - fs_cold temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.32584 mA
     - fs_cold
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.25038 us
     - fs_cold
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.071 mV
     - fs_cold
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 5.4974 MHz
     - fs_cold
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 10.7 dB
     - fs_cold
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 86.669 deg
     - fs_cold
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 5.2431 mA
     - fs_cold
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.069202 V
     - fs_cold
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.00031603 uA
     - fs_cold
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 1.7439e-05 uA
     - fs_cold
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.20043 us
     - fs_cold off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.05882 us
     - fs_cold off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.0003437 uA
     - fs_cold ramp_us=1
     - met
   * - EN level as a share of DVDD where the amplifier switches on in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.52196
     - fs_cold
     - met
   * - EN level as a share of DVDD where the amplifier switches off in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.51658
     - fs_cold
     - met

3.9. sf_hot (sf, 5.5 V, 85 C, DVDD 1.8 V, R and C nominal)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short enable power_down threshold vdd_first --corner sf_hot -j 3 --out build/crossings/sf_hot`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 65.725 dB
     - sf_hot
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 87.262 deg
     - sf_hot
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.10188 us
     - sf_hot ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 68.771 dB
     - sf_hot temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.59303 mA
     - sf_hot
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.20233 us
     - sf_hot
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.4022 mV
     - sf_hot
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 5.1562 MHz
     - sf_hot
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 12.117 dB
     - sf_hot
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 86.784 deg
     - sf_hot
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 5.8292 mA
     - sf_hot
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.056139 V
     - sf_hot
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.010955 uA
     - sf_hot
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 0.00060704 uA
     - sf_hot
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.24516 us
     - sf_hot off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.065854 us
     - sf_hot off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.010669 uA
     - sf_hot ramp_us=1
     - met
   * - EN level as a share of DVDD where the amplifier switches on in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.40705
     - sf_hot
     - met
   * - EN level as a share of DVDD where the amplifier switches off in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.40586
     - sf_hot
     - met

3.10. fs_hot (fs, 5.5 V, 85 C, DVDD 1.8 V, R and C nominal)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short enable power_down threshold vdd_first --corner fs_hot -j 3 --out build/crossings/fs_hot`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 66.094 dB
     - fs_hot
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 87.141 deg
     - fs_hot
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.099401 us
     - fs_hot ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 66.61 dB
     - fs_hot temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.62494 mA
     - fs_hot
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.19784 us
     - fs_hot
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.3958 mV
     - fs_hot
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 5.1855 MHz
     - fs_hot
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 12.191 dB
     - fs_hot
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 86.723 deg
     - fs_hot
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 5.7767 mA
     - fs_hot
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.056205 V
     - fs_hot
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.001019 uA
     - fs_hot
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 0.00060624 uA
     - fs_hot
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.2236 us
     - fs_hot off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.061108 us
     - fs_hot off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.0010499 uA
     - fs_hot ramp_us=1
     - met
   * - EN level as a share of DVDD where the amplifier switches on in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.53779
     - fs_hot
     - met
   * - EN level as a share of DVDD where the amplifier switches off in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.53658
     - fs_hot
     - met

3.11. ss_cold mismatch, 50 seeds (ss, 4.5 V, -40 C, DVDD 1.62 V, R high, C high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml offset lee supply --corner ss_cold -j 3 --out build/crossings/ss_cold_mismatch --samples 50`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Input offset, mean plus and minus 3 sigma, before trim
     - at least -9, at most 9
     - 6.6652 mV
     - ss_cold, 3sigma of 50 samples
     - met
   * - First stage up and down differential sweep, largest input-referred gap between the two curves, every seed
     - at most 100
     - 3.7147 uV
     - ss_cold temp=-40 sample 8
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.25912 mA
     - ss_cold
     - met

3.12. ff_hot mismatch, 50 seeds (ff, 5.5 V, 85 C, DVDD 1.98 V, R low, C low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml offset lee supply --corner ff_hot -j 3 --out build/crossings/ff_hot_mismatch --samples 50`` (exit 1; signoff sim exits 1 when a binding row is missed).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Input offset, mean plus and minus 3 sigma, before trim
     - at least -9, at most 9
     - 7.384 mV
     - ff_hot, 3sigma of 50 samples
     - met
   * - First stage up and down differential sweep, largest input-referred gap between the two curves, every seed
     - at most 100
     - 1.8009 uV
     - ff_hot temp=-40 sample 36
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.80469 mA
     - ff_hot
     - missed
