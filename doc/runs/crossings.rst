..
   ------------------------------------------------------------------
   crossings.rst   block runs at the corner crossings
   ------------------------------------------------------------------

Corner crossings
================

Written by tools/crossings.py (``make crossings``), started 2026-12-26 06:52 UTC on commit f004acd. Each block's shortest benches (loop, startup, supply, swing, step, track, short, short_range, enable, power_down, threshold, vdd_first) ran once at every crossing below, and the offset and lee rows ran on their 50 seeds at ss_cold and ff_hot. The current-limit benches (short, short_range) ran on 20 seeds at tt, for the sense ratio under mismatch. Netlists as signoff reports them: configured, that is as crossings/crossings.toml takes them from the sign-off configuration, in which a cell with a layout is simulated from its extraction. Each table is the spec table of that run, with every row's limit and status. Rows that the specification binds at typical alone (quiescent current and settling) are judged here at every crossing against the same limit.

1. Summary
----------

The rows below were missed, and stand as they were measured.

- ff_hot (ff, 5.5 V, 85 C, DVDD 1.98 V, R low, C low): Quiescent supply current at typical, 0.80587 mA (missed, limit at most 0.75)
- ff_hot_rc_high (ff, 5.5 V, 85 C, DVDD 1.98 V, R high, C high): Gain-bandwidth, every corner, 3.9259 MHz (missed (stretch), limit at least 4)
- ff_hot mismatch, 50 seeds (ff, 5.5 V, 85 C, DVDD 1.98 V, R low, C low): Quiescent supply current at typical, 0.80587 mA (missed, limit at most 0.75)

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
     - 0.2594
     - 0.2086
     - 0.2583
     - 0.2998
     - 0.0221
   * - ff_hot
     - 0.8059
     - 0.7319
     - 0.8043
     - 0.8639
     - 0.0329

3. Runs
-------

3.1. ss_cold (ss, 4.5 V, -40 C, DVDD 1.62 V, R high, C high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short short_range enable power_down threshold vdd_first --corner ss_cold -j 3 --out build/crossings/ss_cold --samples 0`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 70.817 dB
     - ss_cold
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 90.451 deg
     - ss_cold
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.12664 us
     - ss_cold ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 68.135 dB
     - ss_cold temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.25936 mA
     - ss_cold
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.34138 us
     - ss_cold
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.3899 mV
     - ss_cold
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 4.2109 MHz
     - ss_cold
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 11.242 dB
     - ss_cold
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 89.511 deg
     - ss_cold
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 4.708 mA
     - ss_cold
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.059722 V
     - ss_cold
     - met
   * - Largest current driven in IN's direction into a source that forces OUT from VSS to VDD, IN at VDD and at VSS, at the corner's supply and at 2 V, every corner
     - at most 10
     - 6.6718 mA
     - ss_cold
     - met
   * - Largest 10 us mean of the output current into a 0.5 Ohm short to either rail while VDD ramps in 1 us and in 1 ms, IN at 0.55 VDD, every corner
     - at most 10
     - 5.4202 mA
     - ss_cold
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.00035452 uA
     - ss_cold
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 1.8561e-05 uA
     - ss_cold
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.23941 us
     - ss_cold off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.06558 us
     - ss_cold off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.00059038 uA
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

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short short_range enable power_down threshold vdd_first --corner ss_cold_5v5 -j 3 --out build/crossings/ss_cold_5v5 --samples 0`` (exit 0).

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
     - 91.465 deg
     - ss_cold_5v5
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.12765 us
     - ss_cold_5v5 ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 68.135 dB
     - ss_cold_5v5 temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.29066 mA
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
     - 4.5634 MHz
     - ss_cold_5v5
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 11.132 dB
     - ss_cold_5v5
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 90.614 deg
     - ss_cold_5v5
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 5.9301 mA
     - ss_cold_5v5
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.11462 V
     - ss_cold_5v5
     - met
   * - Largest current driven in IN's direction into a source that forces OUT from VSS to VDD, IN at VDD and at VSS, at the corner's supply and at 2 V, every corner
     - at most 10
     - 6.6718 mA
     - ss_cold_5v5
     - met
   * - Largest 10 us mean of the output current into a 0.5 Ohm short to either rail while VDD ramps in 1 us and in 1 ms, IN at 0.55 VDD, every corner
     - at most 10
     - 5.64 mA
     - ss_cold_5v5
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.00049169 uA
     - ss_cold_5v5
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 0.00067848 uA
     - ss_cold_5v5
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.22366 us
     - ss_cold_5v5 off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.064913 us
     - ss_cold_5v5 off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.00083306 uA
     - ss_cold_5v5 ramp_us=1
     - met
   * - EN level as a share of DVDD where the amplifier switches on in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.45713
     - ss_cold_5v5
     - met
   * - EN level as a share of DVDD where the amplifier switches off in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.43134
     - ss_cold_5v5
     - met

3.3. ss_cold_rc_low (ss, 4.5 V, -40 C, DVDD 1.62 V, R low, C low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short short_range enable power_down threshold vdd_first --corner ss_cold_rc_low -j 3 --out build/crossings/ss_cold_rc_low --samples 0`` (exit 0).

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
     - 83.72 deg
     - ss_cold_rc_low
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.064119 us
     - ss_cold_rc_low ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 66.212 dB
     - ss_cold_rc_low temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.44304 mA
     - ss_cold_rc_low
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.17211 us
     - ss_cold_rc_low
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 0.84118 mV
     - ss_cold_rc_low
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 7.6175 MHz
     - ss_cold_rc_low
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 10.48 dB
     - ss_cold_rc_low
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 83.423 deg
     - ss_cold_rc_low
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 6.6757 mA
     - ss_cold_rc_low
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.12475 V
     - ss_cold_rc_low
     - met
   * - Largest current driven in IN's direction into a source that forces OUT from VSS to VDD, IN at VDD and at VSS, at the corner's supply and at 2 V, every corner
     - at most 10
     - 7.9575 mA
     - ss_cold_rc_low
     - met
   * - Largest 10 us mean of the output current into a 0.5 Ohm short to either rail while VDD ramps in 1 us and in 1 ms, IN at 0.55 VDD, every corner
     - at most 10
     - 7.5671 mA
     - ss_cold_rc_low
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.00035494 uA
     - ss_cold_rc_low
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 1.8023e-05 uA
     - ss_cold_rc_low
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.19733 us
     - ss_cold_rc_low off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.064057 us
     - ss_cold_rc_low off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.00059094 uA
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

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short short_range enable power_down threshold vdd_first --corner ff_hot -j 3 --out build/crossings/ff_hot --samples 0`` (exit 1; signoff sim exits 1 when a binding row is missed).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 65.234 dB
     - ff_hot
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 83.948 deg
     - ff_hot
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.072159 us
     - ff_hot ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 67.189 dB
     - ff_hot temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.80587 mA
     - ff_hot
     - missed
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.14379 us
     - ff_hot
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.1867 mV
     - ff_hot
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 6.9459 MHz
     - ff_hot
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 11.669 dB
     - ff_hot
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 83.622 deg
     - ff_hot
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 5.596 mA
     - ff_hot
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.055593 V
     - ff_hot
     - met
   * - Largest current driven in IN's direction into a source that forces OUT from VSS to VDD, IN at VDD and at VSS, at the corner's supply and at 2 V, every corner
     - at most 10
     - 5.4961 mA
     - ff_hot
     - met
   * - Largest 10 us mean of the output current into a 0.5 Ohm short to either rail while VDD ramps in 1 us and in 1 ms, IN at 0.55 VDD, every corner
     - at most 10
     - 5.5234 mA
     - ff_hot
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.005628 uA
     - ff_hot
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 0.00061448 uA
     - ff_hot
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.19641 us
     - ff_hot off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.061179 us
     - ff_hot off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.0054637 uA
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

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short short_range enable power_down threshold vdd_first --corner ff_hot_4v5 -j 3 --out build/crossings/ff_hot_4v5 --samples 0`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 64.292 dB
     - ff_hot_4v5
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 83.343 deg
     - ff_hot_4v5
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.065268 us
     - ff_hot_4v5 ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 67.189 dB
     - ff_hot_4v5 temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.74361 mA
     - ff_hot_4v5
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.15018 us
     - ff_hot_4v5
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 0.99254 mV
     - ff_hot_4v5
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 6.598 MHz
     - ff_hot_4v5
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 11.852 dB
     - ff_hot_4v5
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 83.343 deg
     - ff_hot_4v5
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 4.7111 mA
     - ff_hot_4v5
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.10654 V
     - ff_hot_4v5
     - met
   * - Largest current driven in IN's direction into a source that forces OUT from VSS to VDD, IN at VDD and at VSS, at the corner's supply and at 2 V, every corner
     - at most 10
     - 5.4961 mA
     - ff_hot_4v5
     - met
   * - Largest 10 us mean of the output current into a 0.5 Ohm short to either rail while VDD ramps in 1 us and in 1 ms, IN at 0.55 VDD, every corner
     - at most 10
     - 5.5235 mA
     - ff_hot_4v5
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.0042051 uA
     - ff_hot_4v5
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 0.00022761 uA
     - ff_hot_4v5
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.22773 us
     - ff_hot_4v5 off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.060963 us
     - ff_hot_4v5 off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.0039927 uA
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

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short short_range enable power_down threshold vdd_first --corner ff_hot_rc_high -j 3 --out build/crossings/ff_hot_rc_high --samples 0`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 66.006 dB
     - ff_hot_rc_high
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 89.532 deg
     - ff_hot_rc_high
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.14276 us
     - ff_hot_rc_high ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 68.844 dB
     - ff_hot_rc_high temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.46596 mA
     - ff_hot_rc_high
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.27006 us
     - ff_hot_rc_high
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.7763 mV
     - ff_hot_rc_high
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 3.9259 MHz
     - ff_hot_rc_high
     - missed (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 12.668 dB
     - ff_hot_rc_high
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 88.974 deg
     - ff_hot_rc_high
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 5.2558 mA
     - ff_hot_rc_high
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.056067 V
     - ff_hot_rc_high
     - met
   * - Largest current driven in IN's direction into a source that forces OUT from VSS to VDD, IN at VDD and at VSS, at the corner's supply and at 2 V, every corner
     - at most 10
     - 4.4176 mA
     - ff_hot_rc_high
     - met
   * - Largest 10 us mean of the output current into a 0.5 Ohm short to either rail while VDD ramps in 1 us and in 1 ms, IN at 0.55 VDD, every corner
     - at most 10
     - 4.4115 mA
     - ff_hot_rc_high
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.0057005 uA
     - ff_hot_rc_high
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 0.00061446 uA
     - ff_hot_rc_high
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.22449 us
     - ff_hot_rc_high off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.061757 us
     - ff_hot_rc_high off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.0055426 uA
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

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short short_range enable power_down threshold vdd_first --corner sf_cold -j 3 --out build/crossings/sf_cold --samples 0`` (exit 0).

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
     - 87.603 deg
     - sf_cold
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.092071 us
     - sf_cold ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 68.772 dB
     - sf_cold temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.30985 mA
     - sf_cold
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.25323 us
     - sf_cold
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.0853 mV
     - sf_cold
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 5.4781 MHz
     - sf_cold
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 10.936 dB
     - sf_cold
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 86.693 deg
     - sf_cold
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 5.4836 mA
     - sf_cold
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.12163 V
     - sf_cold
     - met
   * - Largest current driven in IN's direction into a source that forces OUT from VSS to VDD, IN at VDD and at VSS, at the corner's supply and at 2 V, every corner
     - at most 10
     - 8.7042 mA
     - sf_cold
     - met
   * - Largest 10 us mean of the output current into a 0.5 Ohm short to either rail while VDD ramps in 1 us and in 1 ms, IN at 0.55 VDD, every corner
     - at most 10
     - 7.9883 mA
     - sf_cold
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.0003629 uA
     - sf_cold
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 3.2902e-05 uA
     - sf_cold
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.2016 us
     - sf_cold off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.064323 us
     - sf_cold off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.021705 uA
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

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short short_range enable power_down threshold vdd_first --corner fs_cold -j 3 --out build/crossings/fs_cold --samples 0`` (exit 0).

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
     - 87.537 deg
     - fs_cold
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.091507 us
     - fs_cold ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 66.611 dB
     - fs_cold temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.32614 mA
     - fs_cold
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.25037 us
     - fs_cold
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.071 mV
     - fs_cold
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 5.4976 MHz
     - fs_cold
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 10.695 dB
     - fs_cold
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 86.671 deg
     - fs_cold
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 4.7928 mA
     - fs_cold
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.065498 V
     - fs_cold
     - met
   * - Largest current driven in IN's direction into a source that forces OUT from VSS to VDD, IN at VDD and at VSS, at the corner's supply and at 2 V, every corner
     - at most 10
     - 5.9274 mA
     - fs_cold
     - met
   * - Largest 10 us mean of the output current into a 0.5 Ohm short to either rail while VDD ramps in 1 us and in 1 ms, IN at 0.55 VDD, every corner
     - at most 10
     - 5.483 mA
     - fs_cold
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.00035174 uA
     - fs_cold
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 1.7081e-05 uA
     - fs_cold
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.19941 us
     - fs_cold off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.059184 us
     - fs_cold off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.00038282 uA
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

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short short_range enable power_down threshold vdd_first --corner sf_hot -j 3 --out build/crossings/sf_hot --samples 0`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 65.601 dB
     - sf_hot
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 87.266 deg
     - sf_hot
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.10193 us
     - sf_hot ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 68.772 dB
     - sf_hot temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.59388 mA
     - sf_hot
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.20235 us
     - sf_hot
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.4008 mV
     - sf_hot
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 5.1557 MHz
     - sf_hot
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 12.105 dB
     - sf_hot
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 86.788 deg
     - sf_hot
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 5.3868 mA
     - sf_hot
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.055911 V
     - sf_hot
     - met
   * - Largest current driven in IN's direction into a source that forces OUT from VSS to VDD, IN at VDD and at VSS, at the corner's supply and at 2 V, every corner
     - at most 10
     - 5.1492 mA
     - sf_hot
     - met
   * - Largest 10 us mean of the output current into a 0.5 Ohm short to either rail while VDD ramps in 1 us and in 1 ms, IN at 0.55 VDD, every corner
     - at most 10
     - 5.2349 mA
     - sf_hot
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.011275 uA
     - sf_hot
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 0.00060466 uA
     - sf_hot
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.24008 us
     - sf_hot off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.06648 us
     - sf_hot off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.011003 uA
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

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short short_range enable power_down threshold vdd_first --corner fs_hot -j 3 --out build/crossings/fs_hot --samples 0`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 66.093 dB
     - fs_hot
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 87.144 deg
     - fs_hot
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.099402 us
     - fs_hot ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 66.611 dB
     - fs_hot temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.62564 mA
     - fs_hot
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.19783 us
     - fs_hot
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.3958 mV
     - fs_hot
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 5.1856 MHz
     - fs_hot
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 12.179 dB
     - fs_hot
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 86.726 deg
     - fs_hot
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 5.2875 mA
     - fs_hot
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.055907 V
     - fs_hot
     - met
   * - Largest current driven in IN's direction into a source that forces OUT from VSS to VDD, IN at VDD and at VSS, at the corner's supply and at 2 V, every corner
     - at most 10
     - 5.3009 mA
     - fs_hot
     - met
   * - Largest 10 us mean of the output current into a 0.5 Ohm short to either rail while VDD ramps in 1 us and in 1 ms, IN at 0.55 VDD, every corner
     - at most 10
     - 5.2946 mA
     - fs_hot
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.0012339 uA
     - fs_hot
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 0.00060495 uA
     - fs_hot
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.22352 us
     - fs_hot off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.061812 us
     - fs_hot off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.001304 uA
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
     - 3.7158 uV
     - ss_cold temp=-40 sample 8
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.25936 mA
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
     - 7.3829 mV
     - ff_hot, 3sigma of 50 samples
     - met
   * - First stage up and down differential sweep, largest input-referred gap between the two curves, every seed
     - at most 100
     - 1.933 uV
     - ff_hot temp=-40 sample 28
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.80587 mA
     - ff_hot
     - missed

3.13. tt mismatch, 20 seeds (tt, 5 V, 27 C, DVDD 1.8 V, R and C nominal)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml short short_range --corner tt -j 3 --out build/crossings/tt_mismatch --samples 20`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 4.5326 mA
     - tt
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.077227 V
     - tt
     - met
   * - Largest current driven in IN's direction into a source that forces OUT from VSS to VDD, IN at VDD and at VSS, at the corner's supply and at 2 V, every corner
     - at most 10
     - 5.4114 mA
     - tt
     - met
   * - Largest 10 us mean of the output current into a 0.5 Ohm short to either rail while VDD ramps in 1 us and in 1 ms, IN at 0.55 VDD, every corner
     - at most 10
     - 5.3132 mA
     - tt
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, on 20 mismatch seeds at typical
     - at most 10
     - 4.647 mA
     - tt sample 1
     - met
   * - Largest 10 us mean of the output current into a short through a VDD ramp, on 20 mismatch seeds at typical
     - at most 10
     - 5.419 mA
     - tt sample 1
     - met
   * - Largest current into a source forcing OUT from VSS to VDD, on 20 mismatch seeds at typical
     - at most 10
     - 5.4905 mA
     - tt sample 9
     - met
