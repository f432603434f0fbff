..
   ------------------------------------------------------------------
   crossings.rst   block runs at the corner crossings
   ------------------------------------------------------------------

Corner crossings
================

Written by tools/crossings.py (``make crossings``), started 2026-12-26 23:57 UTC on commit 3d60585. Each block's shortest benches (loop, startup, supply, swing, step, track, short, short_range, enable, power_down, threshold, vdd_first) ran once at every crossing below, and the offset and lee rows ran on their 50 seeds at ss_cold and ff_hot. The current-limit benches (short, short_range) ran on 20 seeds at tt, for the sense ratio under mismatch. Netlists as signoff reports them: configured, that is as crossings/crossings.toml takes them from the sign-off configuration, in which a cell with a layout is simulated from its extraction. Each table is the spec table of that run, with every row's limit and status. Rows that the specification binds at typical alone (quiescent current and settling) are judged here at every crossing against the same limit.

1. Summary
----------

The rows below were missed, and stand as they were measured.

- ff_hot (ff, 5.5 V, 85 C, DVDD 1.98 V, R low, C low): Quiescent supply current at typical, 0.82503 mA (missed, limit at most 0.75)
- ff_hot_4v5 (ff, 4.5 V, 85 C, DVDD 1.98 V, R low, C low): Quiescent supply current at typical, 0.76089 mA (missed, limit at most 0.75)
- ff_hot mismatch, 50 seeds (ff, 5.5 V, 85 C, DVDD 1.98 V, R low, C low): Quiescent supply current at typical, 0.82503 mA (missed, limit at most 0.75)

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
     - 0.2647
     - 0.2266
     - 0.2595
     - 0.3014
     - 0.0172
   * - ff_hot
     - 0.825
     - 0.7661
     - 0.8173
     - 0.8752
     - 0.0257

3. Runs
-------

3.1. ss_cold (ss, 4.5 V, -40 C, DVDD 1.62 V, R high, C high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short short_range enable power_down threshold vdd_first --corner ss_cold -j 8 --out build/crossings/ss_cold --samples 0`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 69.64 dB
     - ss_cold
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 89.415 deg
     - ss_cold
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.11106 us
     - ss_cold ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 66.197 dB
     - ss_cold temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.26468 mA
     - ss_cold
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.3128 us
     - ss_cold
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.274 mV
     - ss_cold
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 4.6608 MHz
     - ss_cold
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 11.119 dB
     - ss_cold
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 88.41 deg
     - ss_cold
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 4.5962 mA
     - ss_cold
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.058392 V
     - ss_cold
     - met
   * - Largest current driven in IN's direction into a source that forces OUT from VSS to VDD, IN at VDD and at VSS, at the corner's supply and at 2 V, every corner
     - at most 10
     - 6.6419 mA
     - ss_cold
     - met
   * - Largest 10 us mean of the output current into a 0.5 Ohm short to either rail while VDD ramps in 1 us and in 1 ms, IN at 0.55 VDD, every corner
     - at most 10
     - 5.309 mA
     - ss_cold
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.00050456 uA
     - ss_cold
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 6.6532e-05 uA
     - ss_cold
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.29266 us
     - ss_cold off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.067041 us
     - ss_cold off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.0017981 uA
     - ss_cold ramp_us=1
     - met
   * - EN level as a share of DVDD where the amplifier switches on in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.46396
     - ss_cold
     - met
   * - EN level as a share of DVDD where the amplifier switches off in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.42537
     - ss_cold
     - met

3.2. ss_cold_5v5 (ss, 5.5 V, -40 C, DVDD 1.62 V, R high, C high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short short_range enable power_down threshold vdd_first --corner ss_cold_5v5 -j 8 --out build/crossings/ss_cold_5v5 --samples 0`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 71.237 dB
     - ss_cold_5v5
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 90.562 deg
     - ss_cold_5v5
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.12167 us
     - ss_cold_5v5 ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 66.197 dB
     - ss_cold_5v5 temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.29673 mA
     - ss_cold_5v5
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.28802 us
     - ss_cold_5v5
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.292 mV
     - ss_cold_5v5
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 5.0625 MHz
     - ss_cold_5v5
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 11.011 dB
     - ss_cold_5v5
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 89.38 deg
     - ss_cold_5v5
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 5.7919 mA
     - ss_cold_5v5
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.057166 V
     - ss_cold_5v5
     - met
   * - Largest current driven in IN's direction into a source that forces OUT from VSS to VDD, IN at VDD and at VSS, at the corner's supply and at 2 V, every corner
     - at most 10
     - 6.6419 mA
     - ss_cold_5v5
     - met
   * - Largest 10 us mean of the output current into a 0.5 Ohm short to either rail while VDD ramps in 1 us and in 1 ms, IN at 0.55 VDD, every corner
     - at most 10
     - 5.5498 mA
     - ss_cold_5v5
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.00068516 uA
     - ss_cold_5v5
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 0.00072325 uA
     - ss_cold_5v5
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.26973 us
     - ss_cold_5v5 off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.065977 us
     - ss_cold_5v5 off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.0031808 uA
     - ss_cold_5v5 ramp_us=1
     - met
   * - EN level as a share of DVDD where the amplifier switches on in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.46362
     - ss_cold_5v5
     - met
   * - EN level as a share of DVDD where the amplifier switches off in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.42552
     - ss_cold_5v5
     - met

3.3. ss_cold_rc_low (ss, 4.5 V, -40 C, DVDD 1.62 V, R low, C low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short short_range enable power_down threshold vdd_first --corner ss_cold_rc_low -j 8 --out build/crossings/ss_cold_rc_low --samples 0`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 68.2 dB
     - ss_cold_rc_low
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 81.658 deg
     - ss_cold_rc_low
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.059456 us
     - ss_cold_rc_low ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 63.97 dB
     - ss_cold_rc_low temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.44958 mA
     - ss_cold_rc_low
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.15759 us
     - ss_cold_rc_low
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 0.78809 mV
     - ss_cold_rc_low
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 8.4044 MHz
     - ss_cold_rc_low
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 10.326 dB
     - ss_cold_rc_low
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 81.424 deg
     - ss_cold_rc_low
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 6.5142 mA
     - ss_cold_rc_low
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.08619 V
     - ss_cold_rc_low
     - met
   * - Largest current driven in IN's direction into a source that forces OUT from VSS to VDD, IN at VDD and at VSS, at the corner's supply and at 2 V, every corner
     - at most 10
     - 7.9011 mA
     - ss_cold_rc_low
     - met
   * - Largest 10 us mean of the output current into a 0.5 Ohm short to either rail while VDD ramps in 1 us and in 1 ms, IN at 0.55 VDD, every corner
     - at most 10
     - 7.409 mA
     - ss_cold_rc_low
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.0005049 uA
     - ss_cold_rc_low
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 6.6563e-05 uA
     - ss_cold_rc_low
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.23933 us
     - ss_cold_rc_low off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.06541 us
     - ss_cold_rc_low off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.0017986 uA
     - ss_cold_rc_low ramp_us=1
     - met
   * - EN level as a share of DVDD where the amplifier switches on in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.46398
     - ss_cold_rc_low
     - met
   * - EN level as a share of DVDD where the amplifier switches off in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.42551
     - ss_cold_rc_low
     - met

3.4. ss_hot_4v5 (ss, 4.5 V, 85 C, DVDD 1.62 V, R high, C high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short short_range enable power_down threshold vdd_first --corner ss_hot_4v5 -j 8 --out build/crossings/ss_hot_4v5 --samples 0`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 64.258 dB
     - ss_hot_4v5
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 88.322 deg
     - ss_hot_4v5
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.037534 us
     - ss_hot_4v5 ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 66.197 dB
     - ss_hot_4v5 temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.45194 mA
     - ss_hot_4v5
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.25988 us
     - ss_hot_4v5
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.4591 mV
     - ss_hot_4v5
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 4.1337 MHz
     - ss_hot_4v5
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 12.562 dB
     - ss_hot_4v5
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 87.853 deg
     - ss_hot_4v5
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 3.7761 mA
     - ss_hot_4v5
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.091605 V
     - ss_hot_4v5
     - met
   * - Largest current driven in IN's direction into a source that forces OUT from VSS to VDD, IN at VDD and at VSS, at the corner's supply and at 2 V, every corner
     - at most 10
     - 4.4114 mA
     - ss_hot_4v5
     - met
   * - Largest 10 us mean of the output current into a 0.5 Ohm short to either rail while VDD ramps in 1 us and in 1 ms, IN at 0.55 VDD, every corner
     - at most 10
     - 4.4101 mA
     - ss_hot_4v5
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.0015598 uA
     - ss_hot_4v5
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 0.00016324 uA
     - ss_hot_4v5
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.37204 us
     - ss_hot_4v5 off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.069569 us
     - ss_hot_4v5 off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.0027159 uA
     - ss_hot_4v5 ramp_us=1
     - met
   * - EN level as a share of DVDD where the amplifier switches on in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.47353
     - ss_hot_4v5
     - met
   * - EN level as a share of DVDD where the amplifier switches off in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.46806
     - ss_hot_4v5
     - met

3.5. ss_hot_5v5 (ss, 5.5 V, 85 C, DVDD 1.62 V, R high, C high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short short_range enable power_down threshold vdd_first --corner ss_hot_5v5 -j 8 --out build/crossings/ss_hot_5v5 --samples 0`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 65.894 dB
     - ss_hot_5v5
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 89.134 deg
     - ss_hot_5v5
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.13506 us
     - ss_hot_5v5 ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 66.197 dB
     - ss_hot_5v5 temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.49527 mA
     - ss_hot_5v5
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.24522 us
     - ss_hot_5v5
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.6051 mV
     - ss_hot_5v5
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 4.401 MHz
     - ss_hot_5v5
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 12.464 dB
     - ss_hot_5v5
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 88.469 deg
     - ss_hot_5v5
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 4.9692 mA
     - ss_hot_5v5
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.056755 V
     - ss_hot_5v5
     - met
   * - Largest current driven in IN's direction into a source that forces OUT from VSS to VDD, IN at VDD and at VSS, at the corner's supply and at 2 V, every corner
     - at most 10
     - 4.7856 mA
     - ss_hot_5v5
     - met
   * - Largest 10 us mean of the output current into a 0.5 Ohm short to either rail while VDD ramps in 1 us and in 1 ms, IN at 0.55 VDD, every corner
     - at most 10
     - 4.7776 mA
     - ss_hot_5v5
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.0019417 uA
     - ss_hot_5v5
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 0.0006434 uA
     - ss_hot_5v5
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.31771 us
     - ss_hot_5v5 off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.069539 us
     - ss_hot_5v5 off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.003468 uA
     - ss_hot_5v5 ramp_us=1
     - met
   * - EN level as a share of DVDD where the amplifier switches on in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.47373
     - ss_hot_5v5
     - met
   * - EN level as a share of DVDD where the amplifier switches off in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.46806
     - ss_hot_5v5
     - met

3.6. ff_hot (ff, 5.5 V, 85 C, DVDD 1.98 V, R low, C low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short short_range enable power_down threshold vdd_first --corner ff_hot -j 8 --out build/crossings/ff_hot --samples 0`` (exit 1; signoff sim exits 1 when a binding row is missed).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 64.013 dB
     - ff_hot
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 82.6 deg
     - ff_hot
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.069997 us
     - ff_hot ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 65.121 dB
     - ff_hot temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.82503 mA
     - ff_hot
     - missed
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.13181 us
     - ff_hot
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.2319 mV
     - ff_hot
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 7.6598 MHz
     - ff_hot
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 11.6 dB
     - ff_hot
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 82.152 deg
     - ff_hot
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 5.6024 mA
     - ff_hot
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.056257 V
     - ff_hot
     - met
   * - Largest current driven in IN's direction into a source that forces OUT from VSS to VDD, IN at VDD and at VSS, at the corner's supply and at 2 V, every corner
     - at most 10
     - 5.3889 mA
     - ff_hot
     - met
   * - Largest 10 us mean of the output current into a 0.5 Ohm short to either rail while VDD ramps in 1 us and in 1 ms, IN at 0.55 VDD, every corner
     - at most 10
     - 5.4121 mA
     - ff_hot
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.0058178 uA
     - ff_hot
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 0.00066029 uA
     - ff_hot
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.2382 us
     - ff_hot off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.062454 us
     - ff_hot off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.0058874 uA
     - ff_hot ramp_us=1
     - met
   * - EN level as a share of DVDD where the amplifier switches on in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.46744
     - ff_hot
     - met
   * - EN level as a share of DVDD where the amplifier switches off in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.46921
     - ff_hot
     - met

3.7. ff_hot_4v5 (ff, 4.5 V, 85 C, DVDD 1.98 V, R low, C low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short short_range enable power_down threshold vdd_first --corner ff_hot_4v5 -j 8 --out build/crossings/ff_hot_4v5 --samples 0`` (exit 1; signoff sim exits 1 when a binding row is missed).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 62.393 dB
     - ff_hot_4v5
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 81.913 deg
     - ff_hot_4v5
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.048878 us
     - ff_hot_4v5 ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 65.121 dB
     - ff_hot_4v5 temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.76089 mA
     - ff_hot_4v5
     - missed
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.13773 us
     - ff_hot_4v5
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 0.9979 mV
     - ff_hot_4v5
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 7.2571 MHz
     - ff_hot_4v5
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 11.798 dB
     - ff_hot_4v5
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 81.913 deg
     - ff_hot_4v5
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 4.5842 mA
     - ff_hot_4v5
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.11169 V
     - ff_hot_4v5
     - met
   * - Largest current driven in IN's direction into a source that forces OUT from VSS to VDD, IN at VDD and at VSS, at the corner's supply and at 2 V, every corner
     - at most 10
     - 5.3889 mA
     - ff_hot_4v5
     - met
   * - Largest 10 us mean of the output current into a 0.5 Ohm short to either rail while VDD ramps in 1 us and in 1 ms, IN at 0.55 VDD, every corner
     - at most 10
     - 5.4123 mA
     - ff_hot_4v5
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.0043943 uA
     - ff_hot_4v5
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 0.00017801 uA
     - ff_hot_4v5
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.28223 us
     - ff_hot_4v5 off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.062774 us
     - ff_hot_4v5 off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.004366 uA
     - ff_hot_4v5 ramp_us=1
     - met
   * - EN level as a share of DVDD where the amplifier switches on in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.46739
     - ff_hot_4v5
     - met
   * - EN level as a share of DVDD where the amplifier switches off in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.46929
     - ff_hot_4v5
     - met

3.8. ff_hot_rc_high (ff, 5.5 V, 85 C, DVDD 1.98 V, R high, C high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short short_range enable power_down threshold vdd_first --corner ff_hot_rc_high -j 8 --out build/crossings/ff_hot_rc_high --samples 0`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 65.498 dB
     - ff_hot_rc_high
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 89.085 deg
     - ff_hot_rc_high
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.13812 us
     - ff_hot_rc_high ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 67.101 dB
     - ff_hot_rc_high temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.48137 mA
     - ff_hot_rc_high
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.24765 us
     - ff_hot_rc_high
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.74 mV
     - ff_hot_rc_high
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 4.3433 MHz
     - ff_hot_rc_high
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 12.597 dB
     - ff_hot_rc_high
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 88.361 deg
     - ff_hot_rc_high
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 5.2937 mA
     - ff_hot_rc_high
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.056757 V
     - ff_hot_rc_high
     - met
   * - Largest current driven in IN's direction into a source that forces OUT from VSS to VDD, IN at VDD and at VSS, at the corner's supply and at 2 V, every corner
     - at most 10
     - 4.4749 mA
     - ff_hot_rc_high
     - met
   * - Largest 10 us mean of the output current into a 0.5 Ohm short to either rail while VDD ramps in 1 us and in 1 ms, IN at 0.55 VDD, every corner
     - at most 10
     - 4.4704 mA
     - ff_hot_rc_high
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.0059086 uA
     - ff_hot_rc_high
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 0.00066027 uA
     - ff_hot_rc_high
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.2666 us
     - ff_hot_rc_high off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.063253 us
     - ff_hot_rc_high off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.0059876 uA
     - ff_hot_rc_high ramp_us=1
     - met
   * - EN level as a share of DVDD where the amplifier switches on in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.46716
     - ff_hot_rc_high
     - met
   * - EN level as a share of DVDD where the amplifier switches off in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.46957
     - ff_hot_rc_high
     - met

3.9. sf_cold (sf, 4.5 V, -40 C, DVDD 1.8 V, R and C nominal)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short short_range enable power_down threshold vdd_first --corner sf_cold -j 8 --out build/crossings/sf_cold --samples 0`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 69.764 dB
     - sf_cold
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 86.316 deg
     - sf_cold
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.086524 us
     - sf_cold ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 66.964 dB
     - sf_cold temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.32677 mA
     - sf_cold
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.23096 us
     - sf_cold
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.0003 mV
     - sf_cold
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 6.1068 MHz
     - sf_cold
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 10.847 dB
     - sf_cold
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 85.484 deg
     - sf_cold
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 5.3543 mA
     - sf_cold
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.059079 V
     - sf_cold
     - met
   * - Largest current driven in IN's direction into a source that forces OUT from VSS to VDD, IN at VDD and at VSS, at the corner's supply and at 2 V, every corner
     - at most 10
     - 8.7669 mA
     - sf_cold
     - met
   * - Largest 10 us mean of the output current into a 0.5 Ohm short to either rail while VDD ramps in 1 us and in 1 ms, IN at 0.55 VDD, every corner
     - at most 10
     - 7.7176 mA
     - sf_cold
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.00049664 uA
     - sf_cold
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 6.7584e-05 uA
     - sf_cold
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.24973 us
     - sf_cold off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.065229 us
     - sf_cold off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.10001 uA
     - sf_cold ramp_us=1
     - met
   * - EN level as a share of DVDD where the amplifier switches on in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.39362
     - sf_cold
     - met
   * - EN level as a share of DVDD where the amplifier switches off in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.38804
     - sf_cold
     - met

3.10. fs_cold (fs, 4.5 V, -40 C, DVDD 1.8 V, R and C nominal)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short short_range enable power_down threshold vdd_first --corner fs_cold -j 8 --out build/crossings/fs_cold --samples 0`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 68.585 dB
     - fs_cold
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 86.107 deg
     - fs_cold
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.087621 us
     - fs_cold ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 64.443 dB
     - fs_cold temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.33106 mA
     - fs_cold
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.2292 us
     - fs_cold
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 0.98684 mV
     - fs_cold
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 6.0793 MHz
     - fs_cold
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 10.552 dB
     - fs_cold
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 85.036 deg
     - fs_cold
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 4.7984 mA
     - fs_cold
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.050411 V
     - fs_cold
     - met
   * - Largest current driven in IN's direction into a source that forces OUT from VSS to VDD, IN at VDD and at VSS, at the corner's supply and at 2 V, every corner
     - at most 10
     - 5.9075 mA
     - fs_cold
     - met
   * - Largest 10 us mean of the output current into a 0.5 Ohm short to either rail while VDD ramps in 1 us and in 1 ms, IN at 0.55 VDD, every corner
     - at most 10
     - 5.4344 mA
     - fs_cold
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.0005426 uA
     - fs_cold
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 6.5821e-05 uA
     - fs_cold
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.24128 us
     - fs_cold off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.060049 us
     - fs_cold off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.00061075 uA
     - fs_cold ramp_us=1
     - met
   * - EN level as a share of DVDD where the amplifier switches on in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.52259
     - fs_cold
     - met
   * - EN level as a share of DVDD where the amplifier switches off in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.51581
     - fs_cold
     - met

3.11. sf_hot (sf, 5.5 V, 85 C, DVDD 1.8 V, R and C nominal)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short short_range enable power_down threshold vdd_first --corner sf_hot -j 8 --out build/crossings/sf_hot --samples 0`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 65.094 dB
     - sf_hot
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 86.332 deg
     - sf_hot
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.096097 us
     - sf_hot ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 66.964 dB
     - sf_hot temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.61111 mA
     - sf_hot
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.18548 us
     - sf_hot
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.379 mV
     - sf_hot
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 5.7025 MHz
     - sf_hot
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 12.018 dB
     - sf_hot
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 85.691 deg
     - sf_hot
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 5.3886 mA
     - sf_hot
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.056591 V
     - sf_hot
     - met
   * - Largest current driven in IN's direction into a source that forces OUT from VSS to VDD, IN at VDD and at VSS, at the corner's supply and at 2 V, every corner
     - at most 10
     - 5.0642 mA
     - sf_hot
     - met
   * - Largest 10 us mean of the output current into a 0.5 Ohm short to either rail while VDD ramps in 1 us and in 1 ms, IN at 0.55 VDD, every corner
     - at most 10
     - 5.1302 mA
     - sf_hot
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.011527 uA
     - sf_hot
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 0.00064964 uA
     - sf_hot
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.28957 us
     - sf_hot off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.068188 us
     - sf_hot off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.011176 uA
     - sf_hot ramp_us=1
     - met
   * - EN level as a share of DVDD where the amplifier switches on in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.40714
     - sf_hot
     - met
   * - EN level as a share of DVDD where the amplifier switches off in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.40576
     - sf_hot
     - met

3.12. fs_hot (fs, 5.5 V, 85 C, DVDD 1.8 V, R and C nominal)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short short_range enable power_down threshold vdd_first --corner fs_hot -j 8 --out build/crossings/fs_hot --samples 0`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 64.732 dB
     - fs_hot
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 86.161 deg
     - fs_hot
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.096554 us
     - fs_hot ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 64.443 dB
     - fs_hot temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.62988 mA
     - fs_hot
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.18169 us
     - fs_hot
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.4021 mV
     - fs_hot
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 5.7119 MHz
     - fs_hot
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 12.091 dB
     - fs_hot
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 85.619 deg
     - fs_hot
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 5.2048 mA
     - fs_hot
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.05656 V
     - fs_hot
     - met
   * - Largest current driven in IN's direction into a source that forces OUT from VSS to VDD, IN at VDD and at VSS, at the corner's supply and at 2 V, every corner
     - at most 10
     - 5.2459 mA
     - fs_hot
     - met
   * - Largest 10 us mean of the output current into a 0.5 Ohm short to either rail while VDD ramps in 1 us and in 1 ms, IN at 0.55 VDD, every corner
     - at most 10
     - 5.2369 mA
     - fs_hot
     - met
   * - VDD and DVDD current together in power-down, every corner
     - at most 1
     - 0.0014973 uA
     - fs_hot
     - met
   * - Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner
     - at most 1
     - 0.0006511 uA
     - fs_hot
     - met
   * - EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner
     - at most 10
     - 0.26729 us
     - fs_hot off_us=100
     - met
   * - EN falling until the VDD current is under 10 uA, every corner
     - at most 10
     - 0.063626 us
     - fs_hot off_us=1
     - met
   * - VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner
     - at most 1
     - 0.0018437 uA
     - fs_hot ramp_us=1
     - met
   * - EN level as a share of DVDD where the amplifier switches on in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.53801
     - fs_hot
     - met
   * - EN level as a share of DVDD where the amplifier switches off in a slow sweep, every corner
     - at least 0.3, at most 0.7
     - 0.53643
     - fs_hot
     - met

3.13. ss_cold mismatch, 50 seeds (ss, 4.5 V, -40 C, DVDD 1.62 V, R high, C high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml offset lee supply --corner ss_cold -j 8 --out build/crossings/ss_cold_mismatch --samples 50`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Input offset, mean plus and minus 3 sigma, before trim
     - at least -9, at most 9
     - -6.5407 mV
     - ss_cold, 3sigma of 50 samples
     - met
   * - First stage up and down differential sweep, largest input-referred gap between the two curves, every seed
     - at most 100
     - 3.7952 uV
     - ss_cold temp=-40 sample 3
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.26468 mA
     - ss_cold
     - met

3.14. ff_hot mismatch, 50 seeds (ff, 5.5 V, 85 C, DVDD 1.98 V, R low, C low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml offset lee supply --corner ff_hot -j 8 --out build/crossings/ff_hot_mismatch --samples 50`` (exit 1; signoff sim exits 1 when a binding row is missed).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Input offset, mean plus and minus 3 sigma, before trim
     - at least -9, at most 9
     - -6.4377 mV
     - ff_hot, 3sigma of 50 samples
     - met
   * - First stage up and down differential sweep, largest input-referred gap between the two curves, every seed
     - at most 100
     - 1.6788 uV
     - ff_hot temp=-40 sample 3
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.82503 mA
     - ff_hot
     - missed

3.15. tt mismatch, 20 seeds (tt, 5 V, 27 C, DVDD 1.8 V, R and C nominal)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml short short_range --corner tt -j 8 --out build/crossings/tt_mismatch --samples 20`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 4.4171 mA
     - tt
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.062179 V
     - tt
     - met
   * - Largest current driven in IN's direction into a source that forces OUT from VSS to VDD, IN at VDD and at VSS, at the corner's supply and at 2 V, every corner
     - at most 10
     - 5.4115 mA
     - tt
     - met
   * - Largest 10 us mean of the output current into a 0.5 Ohm short to either rail while VDD ramps in 1 us and in 1 ms, IN at 0.55 VDD, every corner
     - at most 10
     - 5.2057 mA
     - tt
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, on 20 mismatch seeds at typical
     - at most 10
     - 4.6854 mA
     - tt sample 17
     - met
   * - Largest 10 us mean of the output current into a short through a VDD ramp, on 20 mismatch seeds at typical
     - at most 10
     - 5.4595 mA
     - tt sample 17
     - met
   * - Largest current into a source forcing OUT from VSS to VDD, on 20 mismatch seeds at typical
     - at most 10
     - 5.691 mA
     - tt sample 1
     - met
