..
   ------------------------------------------------------------------
   design_review.rst   review findings and what covers them
   ------------------------------------------------------------------

Design review
=============

1. Findings
-----------

The plan was reviewed before design work, and a second review of the plan
followed. The table holds every finding that held for the plan, with its fix
and the test or run that covers it now. R1 to R7 come from the first review and
S1 from the second. T1 to T5 come from a review of the whole amplifier, whose
cases were measured with ``signoff sim`` on the schematic netlists at tt,
ss_cold and ff_hot before the core was drawn. T6 came from setting the
device ratings of the kit against the operating points for the datasheet.
T7 to T13 come from a review of the signed-off amplifier (commit d667317,
sb_core extracted, the other cells from their schematics), which looked at
what the sign-off does not: shorts at the output, the model beside the
transistors, and the stability over the output range. P1 to P7 come from a
review of the plan for the power-down mode and the output current limit
before they were built, and E1 to E6 from a review of the power-down mode as
built, which worked mode changes through the circuit by reading and by short
runs of the enable, startup, power_down and vdd_first benches with their
parameters moved (``signoff sim ... --at``), with E7 read from the wake-up
waveforms of the CI run. T14 to T19 come from a review of the signed-off
amplifier with its current limit (commit 914f51b), which simulated the limit
where the short bench did not look: OUT forced anywhere in its range,
power-up into a short, steps into 1 nF, clamp leakage and device voltages,
with T19 from a run of the cmrr bench outside CI. T20 came from the
crossings at 85 C with slow transistors. Figures are from the schematic
netlists with sb_core extracted unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run that covers it
   * - R1
     - The start-up figure timed from the start of a 1 ms ramp reads 700 to
       870 us for a healthy part, and a first entry into the 10 mV band
       reads 0 us for a dead one.
     - serious
     - The startup bench times from VDD at 99 % of its final value to the last
       exit of OUT from the band, and prints nothing when OUT is out of the
       band at the end of a run of the ramp plus 150 us.
     - startup row at every corner on both ramps (``signoff run``); unit
       tests of the startup measurement in ``tests/test_measure.py``. The
       planted start-up fault failed the row on the schematic bias. The drawn
       bias starts without its start-up device through its wiring on a
       supply ramp, so the fault is now judged on the wake_up row
       (``[[fault]]``, design notes, section 53).
   * - R2
     - With the bias dead, OUT sits at mid-supply through the load, so
       offset, supply, cmrr and lee read as perfect or as no crossing.
     - serious
     - Every bench first runs a supply start with IN 0.3 V above mid-supply
       for 20 us and back at mid-supply for 10 us. It prints no figure unless
       OUT is within 20 mV of the raised IN and the supply current less the
       load current is at least 0.2 mA at the end. The cmrr bench prints
       nothing when the differential input did not move. The dead state of
       this design can draw 0.75 mA through the output stage (see the design
       notes), so the current test alone would not catch it.
     - ``make dead-bias``: the start-up fault is planted in a copy and every
       bench runs at ss_cold on the schematics; the dead-bias record lists
       each bench with no figure.
   * - R3
     - With the follower bodies at VSS the level chain needs 4.4 to 4.5 V at
       ss_cold, 4.5 V.
     - serious
     - M7 and M8 sit in their own p-well in deep n-well with body to source,
       and so do the string diode M18 and the output NMOS M21. M1 and M2 do
       too (S1).
     - Operating-point table at ss_cold in the README; gain_dc at every
       corner and swing at 4.5 V, -40 C (``signoff run``).
   * - R4
     - Cc on one Lee node moves both Lee nodes in common mode, which gives a
       zero at 2g/Cc and a loop-gain plateau up to the Lee common-mode pole.
     - minor
     - gmd is 0.65 gm1 and the plateau A_out gm1/(2g) is 0.34 at tt (from
       the tt operating-point table), well under the 0.7 of the plan,
       because the first cut at 0.62 left a gain margin under 1 dB at ff_hot
       (design notes, section 11). Rz is zero, so sb_comp holds Cc alone.
     - loop row (pm_deg, gbw_mhz) at every corner (``signoff run``).
   * - R5
     - At a large input the off-side Lee pair runs in weak inversion, where
       the latch margin is about 6 to 8 mV, and a fold away from balance is
       missed by a zero-crossing figure.
     - minor
     - The figure is the largest input-referred gap between the whole up and
       down curves, traced by a slow transient (T2). Every Lee device is
       173 um2 or more, and each gate-sharing pair is interdigitated in the
       drawn core.
     - lee_hysteresis row, 50 seeds at -40, 27 and 85 C (``signoff run``).
   * - R6
     - R_B and Cc corners move the crossover by -20 % and +30 %.
     - minor
     - The typical crossover is 5.6 MHz (loop bench at tt, schematic), at the
       5.5 MHz aim, and the phase margin is judged at every corner.
     - gbw stretch row and phase_margin row at every corner
       (``signoff run``).
   * - R7
     - A Lee overdrive of 0.3 to 0.4 V leaves gmd/gm1 at 0.21 to 0.28 and no
       margin on A1 at ff_hot.
     - minor
     - The Lee devices run at about 0.21 V of Vdsat with gmd/gm1 of 0.65
       (tt operating-point table), and the second stage carries the rest of
       the gain.
     - gain_dc at every corner and offset_3sigma (``signoff run``).
   * - S1
     - M1 and M2 with bodies at VSS take body-effect mismatch into the CMRR,
       which the kit's mismatch model (zero-bias Vth only) does not show.
     - serious
     - M1 and M2 share one p-well in deep n-well tied to TAIL, so their
       source-body voltage stays zero and the body factors drop out. The
       p-well capacitance is carried as a 100 fF load on TAIL. The pair's
       output-conductance mismatch is not modelled by the kit either. At the
       tt operating point gm1 is 68 uS and gds is 34 nS, so a 10 % gds
       mismatch limits the CMRR to about 20 log(68 uS / 3.4 nS) = 86 dB,
       which is above the 75 dB row and is added to the budget by hand.
     - cmrr_worst and cmrr_median rows, 50 seeds at tt (``signoff run``);
       the gds term is an estimate and is not simulated.

   * - T1
     - Gain margin 6.5 dB at ff_hot and 6.9 dB at tt. Past the crossover the
       loop gain stays within 2 to 6 dB of unity from 10 to 30 MHz while the
       phase passes -180 degrees near 31.6 MHz, so the closed loop peaks by
       about 5.6 dB and a small lift of the plateau eats the rest.
     - serious
     - The mirror (M13 and M14 at 15 um by 1.5 um) and the followers (M7 and
       M8 at 16 um by 0.5 um, 20 uA sinks) were made faster, and a res_high_po
       Rz of about 1.7 kOhm was put in series with a 1.9 pF Cc. Shunt
       capacitors on the Lee nodes, a buffered Cc, a lower plateau and a
       lower crossover were measured and rejected (design notes, section 16).
       T20 later took the mirror to 12 um by 1.2 um, Cc to 1.69 pF and Rz
       to 2.12 kOhm.
     - gain_margin row (at least 10 dB, every corner) in the sign-off
       configuration (``signoff run``); the gain_margin row at every crossing
       (``make crossings``, crossings record in doc/runs).
   * - T2
     - With the Lee cross devices at 1.1 times the diodes the first stage
       latches, but the lee row read 13.6 to 38 mV from a kink while the up
       and down DC sweeps agreed within 0.13 uV: both followed the unstable
       middle branch. A latch where the solver jumps at the same input both
       ways would read zero and pass.
     - serious
     - The lee bench traces the curves with a slow transient triangle (8 s a
       direction, supply started from zero, reltol 1e-6), in which the node
       capacitances choose a stable branch. A DC first-stage curve, swept in
       N1A - N1B by a servo on the input so that it has one solution at each
       point, gives no figure when its input turns back by more than 5 uV,
       so the row fails without relying on the solver's choice of branch.
     - lee_hysteresis row, 50 seeds at -40, 27 and 85 C (``signoff run``);
       ``make lee-latch`` (cross devices at 1.1 and 1.02 times the diodes,
       three seeds at each temperature, run on commit 30256ac: every
       planted run that latches gave no figure and two curves, and one run
       of the 1.02 copy at -40 C, seed 2, does not latch); lee tests in
       ``tests/test_measure.py``.
   * - T3
     - Supply current 0.258 mA at ss_cold, 0.453 mA at tt and 0.810 mA at
       ff_hot, because M21 and M22 carried 16 times the string current
       against a drawn 10 (drain-induced barrier lowering at L = 0.5 um with
       the string diodes at 0.8 V and the outputs at VDD/2).
     - minor
     - M18 takes its drain from VDD like M21 (M17 removed), and M19 and M22
       moved to L = 1 um. The drawn ratio was 14.3 and held within 3 % at
       the three corners (design notes, section 17). The repair of T9 later
       doubled M18 and M19 with the string current, so the ratio is 7.14.
     - Operating-point tables at tt and ss_cold (``make optable``); quiescent
       row at tt (``signoff run``); supply current at every corner in the
       README from the supply bench.
   * - T4
     - sb_core had a port PB that no device in it used, and LVS matches
       ports.
     - minor
     - PB was removed from sb_core and from its instance in the top level.
     - ``make netlist`` checks every cell's port line; LVS of the drawn
       core in ``signoff run`` of the drawn-core configuration.
   * - T5
     - Cc's metal 3 bottom plate (the second terminal of cap_mim_m3_1) sat
       on N1A, the high-impedance node, where its plate capacitance to the
       substrate would load the Lee stage once drawn.
     - minor
     - Cc was turned: the top plate is on N1A and the bottom plate on X,
       the driven side. The loop bench at tt gave the same figures before
       and after, because the kit's model carries no plate parasitic.
     - ``tests/test_schematics.py`` reads the netlist's terminals against
       the device list that it holds.

   * - T6
     - The gates of the start-up pull-ups MS2A to MS2C sat on VSS, so MS2C
       held all of VDD from gate to source (5.5 V at the top of the supply
       range) and all three held it from gate to body, against the 5 V gate
       rating that the kit's device list gives for g5v0d10v5 devices.
     - minor
     - The pull-up gates moved to NB, which is 0 V until the bias starts, so
       the pull-ups still turn the start-up device on, and 1.2 V once biased. MS2C's source-gate
       voltage is 3.79 V at tt and the pull-up current 0.73 uA in place of
       1.37 uA (operating-point table on commit f004acd), still far below
       what MS3 sinks.
     - Operating-point tables (``make optable``); startup row at every corner
       on both ramps (``signoff run``); the planted start-up fault, which
       failed the row at ss_cold alone on the schematic bias, because the
       pull-up gates couple a 1 us ramp into NB (design notes, section 30),
       and is judged on wake_up with the bias drawn (section 53); the
       dead-bias record, run at ss_cold on the schematics.

   * - T7
     - With OUT shorted to a rail through 0.5 Ohm for 20 us and IN 0.5 V
       from mid-supply towards the other rail, the output sourced 57 to
       66 mA and sank 82 to 96 mA over the three corners (125 mA at ff,
       5.5 V, -40 C). M21's gate-source voltage reached 5.47 V and M22's
       5.43 V, above the 5 V gate rating. On release from a short to VSS
       at ff_hot, GP rose 1.6 V above VDD and SM 0.66 V above it, and OUT
       overshot to 4.5 V against 3.25 V.
     - serious
     - An output current limit in sb_output. Sense copies M23 and M27 at
       1/100 of M21 and M22 feed mirrors into res_high_po resistors RL1
       and RL2. When the voltage on a resistor passes the threshold of its
       clamp, M26 pulls X down or M30 lifts GP, which holds the output
       current near 5 mA (design notes, sections 31 to 34). In the shorts
       X stays within 2.6 V of OUT and GP within 1.9 V, and no node leaves
       the rails by more than the excursion row allows. With OUT at VDD and
       X low, M21 holds up to 3.7 V from source to gate, reversed, which
       is within the rating.
     - short bench, rows short_circuit (at most 10 mA) and short_excursion
       (at most 0.3 V) at every corner (``signoff run``) and at every
       crossing (``make crossings``, crossings record in doc/runs);
       short measurement tests in ``tests/test_measure.py``.
   * - T8
     - The model had no low output limit. OUT's low limit at tt with IN at
       VSS was 1.323 V on the transistors and 0.982 V on the model, a short
       to VSS drew 62.5 mA against 230 mA, and the model's THD at 2.5 Vpp
       and 10 kHz at tt was -93.8 dB where the transistors gave -35.3 dB,
       so the distortion curves were wrong wherever the transistors clip.
     - serious
     - The model's output is bounded at both ends. The source current
       cannot exceed what M21 gives with X at its upper limit, the sink
       current what M22 gives with X at its lower limit, where GP sits at
       VSS, and both are capped by the current limit. The X limits are
       referred to VDD and VSS. Each bound comes from a block simulation
       with IN at that rail, at the corner of use. The distortion record
       now runs the transistors at 1, 2 and 2.5 Vpp at 10 kHz and 1 Vpp at
       100 kHz at tt and ss_cold beside the model, and the THD curves mark
       the transistor points.
     - model bench, project row model_clip (at most 50 mV) at every corner
       (``signoff run``); the distortion record runs the transistors beside
       the model at 2 Vpp and 2.5 Vpp at 10 kHz and 1 Vpp at 100 kHz, at tt
       and ss_cold (``make distortion``).
   * - T9
     - With IN moved so that OUT sits 0.5 V below mid-supply, the gain
       margin was 8.57 dB at ff, 4.5 V, -40 C, 8.99 dB at ss_cold and
       9.99 dB at tt, against 10.7 to 11.9 dB at mid-supply.
     - serious
     - The string runs at 40 uA in place of 20 uA, with M18 and M19 twice
       as wide so that the output stage keeps its rest current, and a 2 pF
       capacitor CF bypasses M19 from SM to GP. The pole at GP, which sets
       the loop's high-frequency path while OUT sinks, moves up (design
       notes, section 35). The supply current rose by about 30 uA at tt,
       10 uA of it in the current limit's sense branches.
     - loop bench at OUT = mid-supply and 0.5 V either side; gain_margin is
       the lowest of the three and phase_margin_range (at least 50 degrees)
       their lowest phase margin, at every corner (``signoff run``) and at
       every crossing (``make crossings``); loop measurement tests in
       ``tests/test_measure.py``.
   * - T10
     - Slew was 9.98 V/us rising and 7.73 V/us falling at tt (2 V step),
       and the datasheet did not give the cause of the difference.
     - minor
     - Both are given in the datasheet, section 4.2, with the cause.
     - ``slew`` run of the datasheet (``make datasheet-runs``).
   * - T11
     - The follower rows M7 and M8 had no dummies, while every other
       matched row has them.
     - minor
     - layout/sb_core.tcl closes each follower row with a dummy at each end,
       tied to the row's source and p-well, at a pitch of 1.5 um inside the
       unchanged p-well rings.
     - DRC and LVS in ``signoff run`` of the drawn-core configuration.
   * - T12
     - The FB route was longer than FA (48.0 against 46.6 fF extracted).
     - minor
     - The FA and FB routes to the second-stage pair are drawn as mirror
       images, which brings them to 47.6 and 47.7 fF.
     - Extracted netlist of ``signoff extract signoff/sb_core.toml sb_core``
       (README, section 3).
   * - T13
     - Supply current over 50 seeds at tt ranged from 0.391 to 0.483 mA
       (sigma 5.4 %), so mean plus 3 sigma at ff_hot was near 0.87 mA by
       hand, and no seed run was made at the other corners.
     - minor
     - The supply bench runs on the 50 seeds at ss_cold and ff_hot, and the
       datasheet gives least, mean and greatest from those runs. The
       open item for the supply current at ff_hot stays with its figure.
     - ``make crossings`` (crossings record, section 2).
   * - P1
     - Power-down pulls NB to VSS, which turns the start-up pull-up string
       (gates on NB) fully on, 1.5 to 1.8 uA, and SU then drives MS1
       against the PB pull-up, so both 1 uA rows fail at every corner.
     - serious
     - MD4 cuts the string at its top and MD5 holds SU low, both on ENB_H.
       The PB pull-up MD2 is weak (W 0.42 um, L 4 um), so that MS1 wins on
       enable while EN_H is still low.
     - shutdown_current and wake_up rows at every corner, wake_up after 1 us
       and 100 us off (``signoff run``); the planted fault that holds the
       start-up off while enabled must fail wake_up (``[[fault]]``).
   * - P2
     - VDD up with DVDD and EN at zero: both latch outputs follow VDD, a
       pull-up on ENB_H leaves EN_H high and GP floating, and M22 sinks
       about 1.2 mA from the load while the VDD current reads nothing.
     - serious
     - A weak pull-down on EN_H (MLD1 and MLD2) is the default. On a 1 us
       ramp it was not enough (design notes, section 41), so the latch is
       unequal and two gate capacitors push it the right way.
     - vdd_first row on 1 us and 1 ms ramps at every corner, which prints no
       figure unless EN_H, ENB_H and GP are within 0.1 V of their off rails
       and OUT carries under 1 uA (``signoff run``); the level-shifter
       crossings (``make crossings``).
   * - P3
     - The plan put Cc's bottom plate on X, against the schematic's order
       N1A, Cc, RZ, Rz, X with the metal 3 plate (c1) on RZ, so LVS of
       sb_comp would fail.
     - serious
     - sb_comp keeps the schematic's order: the top plates (c0) of the four
       Cc units on N1A and one metal 3 plate under them on RZ.
     - LVS of sb_comp (``signoff run signoff/sb_comp.toml``), whose planted
       fault swaps the plates and must fail LVS (``[[fault]]``); LVS of the
       whole amplifier (``signoff run signoff/slope_buffer_drawn.toml``).
   * - P4
     - A short-circuit peak counts the load resistor, the 20 pF discharge
       and the clamp's own delay, so any limit fails a peak reading.
     - serious
     - The figure is the VDD or VSS pin current less the quiescent current,
       averaged over the last 10 us of a 20 us short.
     - short_circuit row (``signoff run``); short measurement tests in
       ``tests/test_measure.py``.
   * - P5
     - A wake-up bench with IN at mid-supply reads 0 us for an amplifier
       that never wakes, because the load holds OUT at mid-supply.
     - minor
     - The enable bench holds IN at 0.55 VDD, prints no wake-up unless OUT
       left the 10 mV band in power-down, and none when OUT ends outside it.
     - wake_up row (``signoff run``); the planted start-up fault gives no
       wake-up figure; enable measurement tests in ``tests/test_measure.py``.
   * - P6
     - The level shifter's hardest pairings (VDD 5.5 V with DVDD 1.62 V at
       ss, -40 C, and VDD 4.5 V with DVDD 1.98 V at ff, 85 C) lie at no
       sign-off corner.
     - minor
     - Both are crossings of crossings/crossings.toml (ss_cold_5v5 and
       ff_hot_4v5 carry those DVDD levels), and the enable, power_down,
       threshold and vdd_first benches run at every crossing. In the run
       on commit afeadf5, on the extracted core (sb_core extracted, the
       other cells from their schematics), every power-down row was met
       at both: EN thresholds 0.431 to 0.469 of DVDD, wake-up at most
       0.229 us, shut-down at most 0.065 us, power-down current at most
       0.004 uA, VDD current with VDD up first at most 0.004 uA.
     - ``make crossings`` (Corner crossings record, run started
       2026-12-26 04:01 UTC on commit afeadf5, sections 3.2 and 3.5).
   * - P7
     - The sense copies carry their share of the rest current, the output
       leakage figure would read the load with it in place, and on enable
       ENB_H falls before EN_H rises, so MS1 meets the PB pull-up.
     - minor
     - The limit is judged by the rows it must not move. The power_down
       bench removes the load by a switch before it forces OUT. MD2 is
       weak against MS1.
     - quiescent, swing, function and loop rows (``signoff run``);
       output_off_leakage and wake_up rows.
   * - P8
     - The class-AB ratios, 100/7 of M21 to M18 and 500/35 of M22 to M19 as
       planned, fit one finger size only with 1 um and 5 um units.
     - minor
     - The followers and the string were re-sized to whole numbers of one
       unit each and signed off again: M21 fourteen and M18 two fingers of
       7 um, M22 fourteen and M19 two fingers of 35 um, a ratio of 7 for
       both (design notes, section 48).
     - Device table of ``tests/test_schematics.py``; LVS of sb_output and
       its swing row on the extracted cell (``signoff run
       signoff/sb_output.toml``); every row of ``signoff run
       signoff/slope_buffer.toml`` with the four cells extracted.
   * - E1
     - EN low during the supply ramp, from 20 % to 70 % of it, then high.
     - minor, found sound
     - None needed. The start-up times were 0.094, 0.026 and 0.074 us on
       the 1 us ramp and 0 us on the 1 ms ramp at tt, ss_cold and ff_hot.
     - ``signoff sim signoff/slope_buffer.toml startup --corner CORNER --at
       toggle=1`` on commit 7412eb1.
   * - E2
     - A 100 ns EN pulse low.
     - minor, found sound
     - None needed. The VDD current fell under 10 uA in 0.063, 0.065 and
       0.060 us, and OUT was back within 10 mV of IN 0.175, 0.203 and
       0.173 us after EN rose, at tt, ss_cold and ff_hot.
     - ``signoff sim signoff/slope_buffer.toml enable --corner CORNER --at
       off_us=0.1`` on commit 7412eb1.
   * - E3
     - EN held high at 1.98 V while DVDD is absent and VDD ramps.
     - minor, found sound
     - None needed. Both inverters on DVDD are unpowered, so both latch
       inputs are off and the default holds the power-down. The VDD
       current after the ramp was 0.0013 uA at tt with EN_H, ENB_H and GP
       at their off rails.
     - ``signoff sim signoff/slope_buffer.toml vdd_first --corner CORNER
       --at en_hold=1.98`` on commit 7412eb1.
   * - E4
     - DVDD above VDD, during every supply ramp of the benches (DVDD is up
       first) and with VDD held at zero.
     - minor, found sound
     - None needed. No junction joins the two domains: MI1P and MI2P sit in
       an n-well on DVDD, and their outputs reach only gates in the VDD
       domain. With VDD at zero and DVDD and EN at their corner level, the
       DVDD current was 6 pA, 3 pA and 0.16 nA at tt, ss_cold and ff_hot.
     - Every bench's supply start; the static case from a prototype deck
       of the amplifier netlists of commit 7412eb1 with VDD at zero, run
       outside the benches and not kept.
   * - E5
     - OUT shorted to either rail while disabled.
     - minor, found sound
     - None needed. With XG at VSS and GP at VDD, M21, M23, M22 and M27 see
       no gate drive at any OUT level inside the rails. OUT forced at VSS
       and then at VDD drew 0.00017, 0.000015 and 0.012 uA at tt, ss_cold
       and ff_hot.
     - ``signoff sim signoff/slope_buffer.toml power_down --corner CORNER
       --at inside=0`` on commit 7412eb1.
   * - E6
     - The power-down switches and the level shifter's latch hold the whole
       supply from gate to source in one of the two states (MD1, MD5 and
       M33 with ENB_H at VDD, MD2, MD3, M34 and M35 with EN_H or ENB_H at
       VSS, MC1, MC2, MD6 and MLD2 always), up to 5.5 V at ff_hot, above
       the 5 V that the
       datasheet, section 3.1, gives as the device rating.
     - minor, closed at the edge of the models' range in steady operation
     - The datasheet, section 3.1, now sets the 5 V of the device class
       (the kit's device list) beside the range in which the kit's models
       are valid, 0 to 5.5 V from gate to source (SkyWater SKY130 PDK
       documentation, device details of the 5.0V/10.5V NMOS and PMOS FET).
       In steady operation these devices hold at most VDD, 5.5 V at the
       top of the supply range: inside that range, at its top, with no
       margin, and above the 5 V class. At each rising edge of EN, EN_H is
       coupled below VSS for a few nanoseconds, and M34, M35, MD2 and ML1P
       then hold more than 5.5 V from gate to source, outside the range in
       which the models are valid. The datasheet says so. No device was
       changed.
     - Reading of the schematics and of the two documents named; EN_H
       saved in a copy of the enable bench of the sign-off run on commit
       85b74f5 at tt and ff_hot (datasheet, section 3.1).
   * - E7
     - Wake-up into the rated load: OUT overshoots IN by 0.46 to 0.51 V at
       tt, 0.40 to 0.44 V at ss_cold and 0.53 to 0.58 V at ff_hot, about
       80 ns after EN rises, for about 20 ns above 50 mV, and the VDD
       current peaks at 3.1 to 3.6 mA. The peak comes as the bias starts,
       with X still near VDD, where it floated in power-down.
     - minor, open
     - None yet. The wake-up row is met, and the overshoot lies within the
       wake-up time. A start of the output stage held back until the bias
       runs would remove it. The figure stands in the open items.
     - enable.dat of the enable bench in the CI runs of commits 1bc896f and
       afeadf5 (figures from the latter), all three corners, read for the
       largest OUT - IN after EN rises; the
       wake-up plot of the README, section 6.
   * - T14
     - IN at VDD, load removed, OUT forced by a source swept from VSS to
       VDD: the amplifier sourced up to 11.08 mA with OUT at 3.10 V at tt,
       13.18 mA at 2.48 V at ss_cold and 9.12 mA at 3.73 V at ff_hot,
       against 4.6 to 5.9 mA into a short, and 8.69 mA into 1 nF on a 1 V
       step at tt. The sense diode M24 (W 2 um) held SD 1.97 V under VDD,
       so M23 left saturation as OUT neared SD and the clamp let go. The
       sink side peaked at 5.6 mA.
     - serious
     - M24, M25, M28 and M29 at W 20 um, so SD sits 1.27 V under VDD at
       the trip at tt (design notes, section 47). The short_range bench
       sweeps OUT from VSS to VDD with IN at each rail, at the corner's
       supply and at 2 V, and row short_range holds the largest current
       to 10 mA at every corner. In the sign-off run on commit f004acd it
       gave 5.41, 6.67 and 5.50 mA at tt, ss_cold and ff_hot, and at most
       8.70 mA over the crossings (sf, 4.5 V, -40 C). On commit 85b74f5,
       with the four cells extracted, it gave 5.41, 6.64 and 5.39 mA, and
       at most 8.77 mA over the crossings (commit 3d60585). The 1 nF step
       drew 4.42 mA at tt.
     - short_range row at every corner and the planted fault
       tests/faults/sense_mirror_narrow.patch, which returns the four
       devices to W 2 um and failed the row at all three corners (10.9 to
       13.4 mA) in that run (``signoff run``); the Corner crossings record
       on commit f004acd; unit tests of the range measurement in
       ``tests/test_measure.py``. The failing case and the 1 nF steps come
       from decks run outside the repository on the schematic netlists.
   * - T15
     - VDD ramped from zero in 1 ms into a 0.5 Ohm short to VSS, IN at
       0.55 VDD: M21 carried 12.55 mA (10 us mean) at VDD 2.04 V at tt,
       14.31 mA at ss_cold and 10.91 mA at ff_hot, because the sense path
       had no headroom below about 2.2 V of supply.
     - serious
     - The repair of T14. The short bench ramps VDD in 1 us and in 1 ms
       with OUT shorted to VSS and to VDD from the start, and row
       short_power_up holds the largest 10 us mean to 10 mA at every
       corner. The sign-off run on commit f004acd gave 5.31, 5.42 and
       5.52 mA, and the crossings at most 7.99 mA (sf, 4.5 V, -40 C). On
       commit 85b74f5, with the four cells extracted, it gave 5.21, 5.31
       and 5.41 mA, and the crossings at most 7.72 mA (commit 3d60585). The
       short_range sweep at 2 V stands in for OUT held at any level while
       the supply ramps. Sweeps at 1.5 to 4 V of supply, run outside the
       repository, peaked at 2 V (6.67 mA at ss_cold).
     - short_power_up and short_range rows at every corner (``signoff
       run``); the Corner crossings record; unit tests of the power-up
       measurement. With the old sizes the 1 ms run gave 12.55 mA at tt in
       a deck outside the repository; the planted fault is judged on
       short_range alone.
   * - T16
     - The datasheet rated gate-source at 5 V without setting it beside the
       kit's own figures.
     - minor
     - The datasheet, section 3.1, gives the device class of g5v0d10v5
       (10.5 V drain-source, 5 V gate-source, the kit's device list) beside
       the range in which the kit's models are valid (0 to 11.0 V
       drain-source, 0 to 5.5 V gate-source and body-source, SkyWater
       SKY130 PDK documentation, device details of the 5.0V/10.5V NMOS and
       PMOS FET). E6 is set against the latter.
     - Reading of the two documents.
   * - T17
     - The sense ratio under mismatch was not run. M23 is one 1 um finger
       against M21's ten 10 um fingers, and M27 one finger against M22's
       ten.
     - minor
     - The short and short_range benches run on 20 fixed seeds at tt in
       the crossings record. On commit f004acd, with the cells other than
       the core from their schematics, the worst seed gave 4.65 mA into a
       short, 5.42 mA through power-up and 5.49 mA into OUT forced, against
       4.53, 5.31 and 5.41 mA without mismatch. On commit 3d60585, with the
       four cells extracted, it gave 4.69, 5.46 and 5.69 mA against 4.42,
       5.21 and 5.41 mA. In the drawn sb_output M23, one
       1 um finger of L 0.5 um, stands at the end of M21's row beside its
       last finger, with the same length and orientation and a dummy
       beyond, and M27, one 5 um finger of L 1 um, likewise beside M22's
       last finger. The sense fingers are narrower than the followers' 7 um
       and 35 um units, as in the schematic, so the ratio of 1/98 rests on
       the model of the narrow finger and on the 20 seeds above.
     - Corner crossings record, section 3.13 on commit f004acd and section
       3.15 on commit 3d60585 (``make crossings``); LVS of sb_output and the short and short_range
       rows with sb_output extracted (``signoff run``).
   * - T18
     - The netlist holds neither the deep n-well tie nor the junction from
       the p-well on OUT to the deep n-well.
     - minor
     - sb_output's schematic carries a layout note: the deep n-well under
       the p-wells of M18, M21 and M23 is tied to VDD, the p-wells on OUT
       and SM each form a junction to it, and the n-well of M22 and M27 on
       OUT one to the substrate. The drawn cell does so, with the deep
       n-well ring on VDD, and its extraction carries the well junctions as
       capacitance in every simulation in place of the estimated CW_OUT.
     - LVS of sb_output and every row with sb_output extracted (``signoff
       run``). The junctions are extracted as capacitance only, so their
       forward conduction is not simulated.
   * - T19
     - A run of the cmrr bench outside CI gave a seed whose differential
       input moved 0.28 nV for the 0.1 V common-mode step, under the
       bench's 1 nV floor, so a live amplifier printed no figure and the
       row failed as not measured.
     - minor, but it can fail the sign-off of a better design
     - With the amplifier shown alive and OUT held within 1 mV, a move
       under 1 nV is taken as 1 nV. The bench then prints the lower bound,
       160 dB for the 0.1 V step, with cmrr_bound at 1. A dead amplifier
       still prints no figure, and OUT moved by the step still fails the
       run.
     - ``tests/test_measure.py``: test_cmrr_under_resolution_prints_lower_bound,
       test_cmrr_dead_amplifier_without_move_prints_no_figure and
       test_cmrr_out_not_held_without_move_fails; cmrr rows at tt in
       ``signoff run``. The review's seed was not run again here, because
       its corner and seed were not given.
   * - T20
     - GBW 3.58 MHz at ss, 4.5 V, 85 C, high R and C, four cells
       extracted.
     - minor, stretch
     - Cc 1.69 pF, M13 and M14 at 12/1.2, Rz 2.12 kOhm (design notes,
       section 57).
     - gbw row at the ss_hot crossings, Corner crossings record.

2. Open
-------

E7 is open, with its figure in signoff/pending. E6 is closed at the top of the range in which
the kit's models are valid, with no margin (T16), in steady operation. At each rising edge of EN
four devices pass that range for a few nanoseconds, which no row bounds. P3, P8, T17 and T18, which asked for the
layout of sb_comp and sb_output, are answered in the drawn cells, T17 with sense fingers as
narrow as the schematic's beside the followers' wider units. Every cell is drawn and the whole
amplifier is assembled as one layout, checked by DRC and LVS, and its phase and gain margins
are signed off with all of it extracted (``signoff run signoff/slope_buffer_drawn.toml``). The
model that the plan asks for is built, and the model bench runs at every corner in ``signoff
run`` (model_gain and model_clip rows). Its planted fault, the Lee ratio written the wrong way
round in the schematic and the layout alike, must fail both the project rows lee_ratio and
model_clip (``[[fault]]``). Before the model's output was bounded (T8) that fault failed
model_gain in place of model_clip (design notes, section 36).
