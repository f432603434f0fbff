..
   ------------------------------------------------------------------
   crossings.rst   block runs at the corner crossings
   ------------------------------------------------------------------

Corner crossings
================

Written by tools/crossings.py (``make crossings``), started 2026-12-25 21:27 UTC. Each block's shortest benches (loop, startup, supply, swing, step, track, short) ran once at every crossing below, and the offset and lee rows ran on their 50 seeds at ss_cold and ff_hot. Netlists as signoff reports them: configured, that is as crossings/crossings.toml takes them from the sign-off configuration, in which a cell with a layout is simulated from its extraction. Each table is the spec table of that run, with every row's limit and status. Rows that the specification binds at typical alone (quiescent current and settling) are judged here at every crossing against the same limit.

1. Summary
----------

The rows below were missed, and stand as they were measured.

- ff_hot (ff, 5.5 V, 85 C, R low, C low): Quiescent supply current at typical, 0.80716 mA (missed, limit at most 0.75)
- ff_hot_rc_high (ff, 5.5 V, 85 C, R high, C high): Gain-bandwidth, every corner, 3.9327 MHz (missed (stretch), limit at least 4)
- ff_hot mismatch, 50 seeds (ff, 5.5 V, 85 C, R low, C low): Quiescent supply current at typical, 0.80716 mA (missed, limit at most 0.75)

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
     - 0.2595
     - 0.2152
     - 0.2579
     - 0.3054
     - 0.0204
   * - ff_hot
     - 0.8072
     - 0.7428
     - 0.8049
     - 0.8775
     - 0.0304

3. Runs
-------

3.1. ss_cold (ss, 4.5 V, -40 C, R high, C high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short --corner ss_cold -j 8 --out build/crossings/ss_cold`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 70.814 dB
     - ss_cold
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 91.031 deg
     - ss_cold
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.12728 us
     - ss_cold ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 68.13 dB
     - ss_cold temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.25951 mA
     - ss_cold
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.34099 us
     - ss_cold
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.3881 mV
     - ss_cold
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 4.2131 MHz
     - ss_cold
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 11.407 dB
     - ss_cold
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 90.025 deg
     - ss_cold
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 4.8387 mA
     - ss_cold
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.060808 V
     - ss_cold
     - met

3.2. ss_cold_5v5 (ss, 5.5 V, -40 C, R high, C high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short --corner ss_cold_5v5 -j 8 --out build/crossings/ss_cold_5v5`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 71.579 dB
     - ss_cold_5v5
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 91.999 deg
     - ss_cold_5v5
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.12797 us
     - ss_cold_5v5 ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 68.13 dB
     - ss_cold_5v5 temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.29096 mA
     - ss_cold_5v5
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.31378 us
     - ss_cold_5v5
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.3822 mV
     - ss_cold_5v5
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 4.5677 MHz
     - ss_cold_5v5
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 11.293 dB
     - ss_cold_5v5
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 91.121 deg
     - ss_cold_5v5
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 6.3434 mA
     - ss_cold_5v5
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.059036 V
     - ss_cold_5v5
     - met

3.3. ss_cold_rc_low (ss, 4.5 V, -40 C, R low, C low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short --corner ss_cold_rc_low -j 8 --out build/crossings/ss_cold_rc_low`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 69.743 dB
     - ss_cold_rc_low
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 84.653 deg
     - ss_cold_rc_low
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.064543 us
     - ss_cold_rc_low ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 66.204 dB
     - ss_cold_rc_low temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.44339 mA
     - ss_cold_rc_low
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.17193 us
     - ss_cold_rc_low
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 0.84016 mV
     - ss_cold_rc_low
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 7.6207 MHz
     - ss_cold_rc_low
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 10.703 dB
     - ss_cold_rc_low
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 84.213 deg
     - ss_cold_rc_low
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 6.893 mA
     - ss_cold_rc_low
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.12916 V
     - ss_cold_rc_low
     - met

3.4. ff_hot (ff, 5.5 V, 85 C, R low, C low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short --corner ff_hot -j 8 --out build/crossings/ff_hot`` (exit 1; signoff sim exits 1 when a binding row is missed).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 65.279 dB
     - ff_hot
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 84.725 deg
     - ff_hot
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.071795 us
     - ff_hot ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 67.182 dB
     - ff_hot temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.80716 mA
     - ff_hot
     - missed
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.14379 us
     - ff_hot
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.1856 mV
     - ff_hot
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 6.9591 MHz
     - ff_hot
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 11.882 dB
     - ff_hot
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 84.363 deg
     - ff_hot
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 6.1093 mA
     - ff_hot
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.057241 V
     - ff_hot
     - met

3.5. ff_hot_4v5 (ff, 4.5 V, 85 C, R low, C low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short --corner ff_hot_4v5 -j 8 --out build/crossings/ff_hot_4v5`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 64.311 dB
     - ff_hot_4v5
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 84.177 deg
     - ff_hot_4v5
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.067412 us
     - ff_hot_4v5 ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 67.182 dB
     - ff_hot_4v5 temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.74424 mA
     - ff_hot_4v5
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.15029 us
     - ff_hot_4v5
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 0.99131 mV
     - ff_hot_4v5
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 6.6066 MHz
     - ff_hot_4v5
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 12.09 dB
     - ff_hot_4v5
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 84.177 deg
     - ff_hot_4v5
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 4.8804 mA
     - ff_hot_4v5
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.1237 V
     - ff_hot_4v5
     - met

3.6. ff_hot_rc_high (ff, 5.5 V, 85 C, R high, C high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short --corner ff_hot_rc_high -j 8 --out build/crossings/ff_hot_rc_high`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 66.064 dB
     - ff_hot_rc_high
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 90.025 deg
     - ff_hot_rc_high
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.14256 us
     - ff_hot_rc_high ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 68.839 dB
     - ff_hot_rc_high temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.46652 mA
     - ff_hot_rc_high
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.26975 us
     - ff_hot_rc_high
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.7741 mV
     - ff_hot_rc_high
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 3.9327 MHz
     - ff_hot_rc_high
     - missed (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 12.851 dB
     - ff_hot_rc_high
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 89.445 deg
     - ff_hot_rc_high
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 5.7115 mA
     - ff_hot_rc_high
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.057885 V
     - ff_hot_rc_high
     - met

3.7. sf_cold (sf, 4.5 V, -40 C, R and C nominal)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short --corner sf_cold -j 8 --out build/crossings/sf_cold`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 70.858 dB
     - sf_cold
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 88.285 deg
     - sf_cold
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.09192 us
     - sf_cold ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 68.767 dB
     - sf_cold temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.30993 mA
     - sf_cold
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.25295 us
     - sf_cold
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.0837 mV
     - sf_cold
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 5.4809 MHz
     - sf_cold
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 11.11 dB
     - sf_cold
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 87.272 deg
     - sf_cold
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 5.6449 mA
     - sf_cold
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.17763 V
     - sf_cold
     - met

3.8. fs_cold (fs, 4.5 V, -40 C, R and C nominal)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short --corner fs_cold -j 8 --out build/crossings/fs_cold`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 69.968 dB
     - fs_cold
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 88.226 deg
     - fs_cold
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.091163 us
     - fs_cold ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 66.604 dB
     - fs_cold temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.32638 mA
     - fs_cold
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.25005 us
     - fs_cold
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.0695 mV
     - fs_cold
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 5.5008 MHz
     - fs_cold
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 10.882 dB
     - fs_cold
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 87.318 deg
     - fs_cold
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 5.2432 mA
     - fs_cold
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.071449 V
     - fs_cold
     - met

3.9. sf_hot (sf, 5.5 V, 85 C, R and C nominal)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short --corner sf_hot -j 8 --out build/crossings/sf_hot`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 65.723 dB
     - sf_hot
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 87.89 deg
     - sf_hot
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.10217 us
     - sf_hot ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 68.767 dB
     - sf_hot temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.59471 mA
     - sf_hot
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.20218 us
     - sf_hot
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.3999 mV
     - sf_hot
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 5.1648 MHz
     - sf_hot
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 12.308 dB
     - sf_hot
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 87.379 deg
     - sf_hot
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 5.8256 mA
     - sf_hot
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.062283 V
     - sf_hot
     - met

3.10. fs_hot (fs, 5.5 V, 85 C, R and C nominal)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track short --corner fs_hot -j 8 --out build/crossings/fs_hot`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 66.088 dB
     - fs_hot
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 87.787 deg
     - fs_hot
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.099195 us
     - fs_hot ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 66.604 dB
     - fs_hot temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.62675 mA
     - fs_hot
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.19772 us
     - fs_hot
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.3934 mV
     - fs_hot
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 5.1943 MHz
     - fs_hot
     - met (stretch)
   * - Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 10
     - 12.389 dB
     - fs_hot
     - met
   * - Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner
     - at least 50
     - 87.333 deg
     - fs_hot
     - met
   * - Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner
     - at most 10
     - 5.7732 mA
     - fs_hot
     - met
   * - Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner
     - at most 0.3
     - 0.056923 V
     - fs_hot
     - met

3.11. ss_cold mismatch, 50 seeds (ss, 4.5 V, -40 C, R high, C high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
     - -6.7973 mV
     - ss_cold, 3sigma of 50 samples
     - met
   * - First stage up and down differential sweep, largest input-referred gap between the two curves, every seed
     - at most 100
     - 3.9689 uV
     - ss_cold temp=-40 sample 36
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.25951 mA
     - ss_cold
     - met

3.12. ff_hot mismatch, 50 seeds (ff, 5.5 V, 85 C, R low, C low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
     - -6.8183 mV
     - ff_hot, 3sigma of 50 samples
     - met
   * - First stage up and down differential sweep, largest input-referred gap between the two curves, every seed
     - at most 100
     - 1.8232 uV
     - ff_hot temp=-40 sample 48
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.80716 mA
     - ff_hot
     - missed
