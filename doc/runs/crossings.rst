..
   ------------------------------------------------------------------
   crossings.rst   block runs at the corner crossings
   ------------------------------------------------------------------

Corner crossings
================

Written by tools/crossings.py (``make crossings``), started 2026-12-25 16:02 UTC. Each block's shortest benches (loop, startup, supply, swing, step, track) ran once at every crossing below, and the offset and lee rows ran on their 50 seeds at ss_cold and ff_hot. Netlists as signoff reports them: configured, that is as crossings/crossings.toml takes them from the sign-off configuration, in which a cell with a layout is simulated from its extraction. Each table is the spec table of that run, with every row's limit and status. Rows that the specification binds at typical alone (quiescent current and settling) are judged here at every crossing against the same limit.

1. Summary
----------

The rows below were missed, and stand as they were measured.

- ff_hot (ff, 5.5 V, 85 C, R low, C low): Quiescent supply current at typical, 0.75267 mA (missed, limit at most 0.75)
- ff_hot_rc_high (ff, 5.5 V, 85 C, R high, C high): Gain-bandwidth, every corner, 3.9402 MHz (missed (stretch), limit at least 4)

2. Runs
-------

2.1. ss_cold (ss, 4.5 V, -40 C, R high, C high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track --corner ss_cold -j 5 --out build/crossings/ss_cold`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 70.809 dB
     - ss_cold
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 90.285 deg
     - ss_cold
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.12732 us
     - ss_cold ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 68.125 dB
     - ss_cold temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.2439 mA
     - ss_cold
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.34319 us
     - ss_cold
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.3886 mV
     - ss_cold
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 4.2291 MHz
     - ss_cold
     - met (stretch)
   * - Gain margin of the unity-gain loop, every corner
     - at least 10
     - 11.875 dB
     - ss_cold
     - met

2.2. ss_cold_5v5 (ss, 5.5 V, -40 C, R high, C high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track --corner ss_cold_5v5 -j 5 --out build/crossings/ss_cold_5v5`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 71.574 dB
     - ss_cold_5v5
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 91.277 deg
     - ss_cold_5v5
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.12824 us
     - ss_cold_5v5 ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 68.125 dB
     - ss_cold_5v5 temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.27292 mA
     - ss_cold_5v5
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.31522 us
     - ss_cold_5v5
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.3828 mV
     - ss_cold_5v5
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 4.5847 MHz
     - ss_cold_5v5
     - met (stretch)
   * - Gain margin of the unity-gain loop, every corner
     - at least 10
     - 11.949 dB
     - ss_cold_5v5
     - met

2.3. ss_cold_rc_low (ss, 4.5 V, -40 C, R low, C low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track --corner ss_cold_rc_low -j 5 --out build/crossings/ss_cold_rc_low`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 69.738 dB
     - ss_cold_rc_low
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 83.806 deg
     - ss_cold_rc_low
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.065271 us
     - ss_cold_rc_low ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 66.199 dB
     - ss_cold_rc_low temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.41707 mA
     - ss_cold_rc_low
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.17333 us
     - ss_cold_rc_low
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 0.84037 mV
     - ss_cold_rc_low
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 7.6634 MHz
     - ss_cold_rc_low
     - met (stretch)
   * - Gain margin of the unity-gain loop, every corner
     - at least 10
     - 10.645 dB
     - ss_cold_rc_low
     - met

2.4. ff_hot (ff, 5.5 V, 85 C, R low, C low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track --corner ff_hot -j 5 --out build/crossings/ff_hot`` (exit 1; signoff sim exits 1 when a binding row is missed).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 65.386 dB
     - ff_hot
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 84.008 deg
     - ff_hot
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.073333 us
     - ff_hot ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 67.174 dB
     - ff_hot temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.75267 mA
     - ff_hot
     - missed
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.14427 us
     - ff_hot
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.1895 mV
     - ff_hot
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 6.9868 MHz
     - ff_hot
     - met (stretch)
   * - Gain margin of the unity-gain loop, every corner
     - at least 10
     - 11.611 dB
     - ff_hot
     - met

2.5. ff_hot_4v5 (ff, 4.5 V, 85 C, R low, C low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track --corner ff_hot_4v5 -j 5 --out build/crossings/ff_hot_4v5`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 64.375 dB
     - ff_hot_4v5
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 83.452 deg
     - ff_hot_4v5
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.069621 us
     - ff_hot_4v5 ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 67.174 dB
     - ff_hot_4v5 temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.69501 mA
     - ff_hot_4v5
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.15102 us
     - ff_hot_4v5
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 0.99447 mV
     - ff_hot_4v5
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 6.6327 MHz
     - ff_hot_4v5
     - met (stretch)
   * - Gain margin of the unity-gain loop, every corner
     - at least 10
     - 11.597 dB
     - ff_hot_4v5
     - met

2.6. ff_hot_rc_high (ff, 5.5 V, 85 C, R high, C high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track --corner ff_hot_rc_high -j 5 --out build/crossings/ff_hot_rc_high`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 66.207 dB
     - ff_hot_rc_high
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 89.382 deg
     - ff_hot_rc_high
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.14346 us
     - ff_hot_rc_high ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 68.831 dB
     - ff_hot_rc_high temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.43425 mA
     - ff_hot_rc_high
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.27081 us
     - ff_hot_rc_high
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.7793 mV
     - ff_hot_rc_high
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 3.9402 MHz
     - ff_hot_rc_high
     - missed (stretch)
   * - Gain margin of the unity-gain loop, every corner
     - at least 10
     - 12.955 dB
     - ff_hot_rc_high
     - met

2.7. sf_cold (sf, 4.5 V, -40 C, R and C nominal)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track --corner sf_cold -j 5 --out build/crossings/sf_cold`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 70.841 dB
     - sf_cold
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 87.412 deg
     - sf_cold
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.092375 us
     - sf_cold ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 68.758 dB
     - sf_cold temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.28746 mA
     - sf_cold
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.25528 us
     - sf_cold
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.0861 mV
     - sf_cold
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 5.4944 MHz
     - sf_cold
     - met (stretch)
   * - Gain margin of the unity-gain loop, every corner
     - at least 10
     - 11.331 dB
     - sf_cold
     - met

2.8. fs_cold (fs, 4.5 V, -40 C, R and C nominal)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track --corner fs_cold -j 5 --out build/crossings/fs_cold`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 69.966 dB
     - fs_cold
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 87.47 deg
     - fs_cold
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.091694 us
     - fs_cold ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 66.599 dB
     - fs_cold temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.30776 mA
     - fs_cold
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.25141 us
     - fs_cold
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.0695 mV
     - fs_cold
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 5.5277 MHz
     - fs_cold
     - met (stretch)
   * - Gain margin of the unity-gain loop, every corner
     - at least 10
     - 11.386 dB
     - fs_cold
     - met

2.9. sf_hot (sf, 5.5 V, 85 C, R and C nominal)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track --corner sf_hot -j 5 --out build/crossings/sf_hot`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 66.023 dB
     - sf_hot
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 87.195 deg
     - sf_hot
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.10255 us
     - sf_hot ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 68.758 dB
     - sf_hot temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.55293 mA
     - sf_hot
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.20292 us
     - sf_hot
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.4085 mV
     - sf_hot
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 5.1792 MHz
     - sf_hot
     - met (stretch)
   * - Gain margin of the unity-gain loop, every corner
     - at least 10
     - 12.194 dB
     - sf_hot
     - met

2.10. fs_hot (fs, 5.5 V, 85 C, R and C nominal)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml loop startup supply swing step track --corner fs_hot -j 5 --out build/crossings/fs_hot`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Open-loop DC gain at mid-supply, every corner
     - at least 60
     - 66.091 dB
     - fs_hot
     - met
   * - Phase margin of the unity-gain loop, every corner
     - at least 50
     - 87.158 deg
     - fs_hot
     - met
   * - Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner
     - at most 50
     - 0.099277 us
     - fs_hot ramp_us=1
     - met
   * - Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C
     - at least 50
     - 66.599 dB
     - fs_hot temp=-40 vdd=4.5
     - met
   * - Quiescent supply current at typical
     - at most 0.75
     - 0.5894 mA
     - fs_hot
     - met
   * - 1 V step, up and down, settling to within 10 mV, at typical
     - at most 2
     - 0.19832 us
     - fs_hot
     - met
   * - Largest |OUT - IN| on a 1 Vpp 10 kHz sine about mid-supply, every corner
     - at most 10
     - 1.3938 mV
     - fs_hot
     - met
   * - Gain-bandwidth, every corner
     - at least 4
     - 5.213 MHz
     - fs_hot
     - met (stretch)
   * - Gain margin of the unity-gain loop, every corner
     - at least 10
     - 12.291 dB
     - fs_hot
     - met

2.11. ss_cold mismatch, 50 seeds (ss, 4.5 V, -40 C, R high, C high)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml offset lee --corner ss_cold -j 5 --out build/crossings/ss_cold_mismatch --samples 50`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Input offset, mean plus and minus 3 sigma, before trim
     - at least -9, at most 9
     - -5.932 mV
     - ss_cold, 3sigma of 50 samples
     - met
   * - First stage up and down differential sweep, largest input-referred gap between the two curves, every seed
     - at most 100
     - 4.0807 uV
     - ss_cold temp=-40 sample 36
     - met

2.12. ff_hot mismatch, 50 seeds (ff, 5.5 V, 85 C, R low, C low)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Command: ``signoff sim crossings/crossings.toml offset lee --corner ff_hot -j 5 --out build/crossings/ff_hot_mismatch --samples 50`` (exit 0).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
     - Status
   * - Input offset, mean plus and minus 3 sigma, before trim
     - at least -9, at most 9
     - -6.0226 mV
     - ff_hot, 3sigma of 50 samples
     - met
   * - First stage up and down differential sweep, largest input-referred gap between the two curves, every seed
     - at most 100
     - 1.8342 uV
     - ff_hot temp=-40 sample 36
     - met
