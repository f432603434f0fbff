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
S1 from the second. Figures are from the schematic netlists unless a row says
otherwise.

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
     - startup row at every corner on both ramps (``signoff run``); the
       planted start-up fault must fail it (``[[fault]]``); unit tests of the
       startup measurement in ``tests/test_measure.py``.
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
       bench runs at tt; the dead-bias record lists each bench with no figure.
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
       down curves. Every Lee device is 173 um2 or more. Interdigitating the
       gate-sharing pairs comes with the layout.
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

2. Open
-------

No finding is open in the schematic. The parts that each review asks of the
layout (interdigitated gate-sharing pairs, the cross-quad input pair) and of
the model come with those parts and stand in the pending list.
