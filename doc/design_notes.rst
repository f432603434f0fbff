..
   ------------------------------------------------------------------
   design_notes.rst   design failures met, with cause and fix
   ------------------------------------------------------------------

Design notes
============

Each note records a failure met while the amplifier was brought up at
typical, its cause and its fix. Figures come from ngspice runs of the
schematic (first-cut prototype netlists before the xschem cells existed).

1. Bias current seven times too high
------------------------------------

The first beta multiplier ran at 73 uA a branch instead of 10 uA, and the
output stage followed at 2.2 mA. R_B had been sized from the weak-inversion
relation (47 mV across R_B), but the K = 4 units run in moderate inversion,
where the current goes as 1/R_B squared. R_B was lengthened to 68 um at
1.41 um width, which gives 10.0 uA at tt.

2. Output quiescent current off its ratio
-----------------------------------------

With the string diodes at 1/12.5 of the output followers, M21 and M22 drew
394 uA at a 20.5 uA string, a ratio of 19, and the supply current was
0.52 mA. The string diodes sit at a Vds of one Vgs, the followers at 2.5 V,
and at L = 0.5 um the drain-induced barrier lowering of the followers raises
their current. The string diodes were widened to 1/10 of the followers, which
gives 328 uA (a ratio of 16) and 0.453 mA in all at tt.

3. Start-up pull-up outside the model bins
------------------------------------------

A single 0.5 um by 40 um pull-up for the start-up inverter stopped ngspice
with "could not find a valid modelname", because the kit's
pfet_g5v0d10v5 bins end at 20 um of length. Three 0.42 um by 20 um devices
in series give the same weak pull-up (1.4 uA at tt).

4. Second-stage mirror eating the X headroom
--------------------------------------------

M13 and M14 at 10 um by 4 um ran at 0.59 V of Vdsat, which left X too little
room for the output-high swing at 4.5 V. They were widened to 40 um, which
gives 0.30 V of Vdsat.

5. A dead bias still draws current
----------------------------------

With the start-up device disabled, the bias settles near NB = 0.26 V, X and
the PMOS gate float, and both output followers conduct. The supply current is
then 0.75 mA at tt, above the 0.2 mA that the liveness test asks. The test
therefore also requires OUT to follow an IN held 0.3 V away from mid-supply,
which the dead amplifier cannot do (it stays 0.4 to 0.5 V away).

6. Lee sweep too slow in HSPICE-compatible mode
-----------------------------------------------

The sign-off runs ngspice with the kit's ``ngbehavior=hsa``, in which each
point of this circuit's DC sweep takes about 38 Newton iterations instead of
2. A uniform 20 uV sweep over 0.6 V then took about 70 s a run, and the lee
row runs 150 times. The sweep variable was made cubic (20 uV steps at
balance, 55 uV at 5 mV, 0.3 V at the ends), 2001 points a direction, which
takes about 10 s a run. The up and down curves still share every point, so
a fold still shows.

7. CMRR lost in printed digits
------------------------------

The differential input moves by about 80 nV for a 100 mV common-mode step,
below the seven digits of ngspice's print. The cmrr bench writes its data
with ten digits and runs its DC points at reltol = 1e-6, so the worst of 50
seeds is resolved (106.9 dB at tt in the sign-off run of CI).

8. Supply ramp parameter out of reach of the control script
-----------------------------------------------------------

The startup bench first computed its stop time from ``ramp_us`` inside the
control section, where netlist parameters are not visible, and ngspice
stopped with an invalid TSTOP. The stop time is now passed with
``.csparam``.

9. Liveness test passed by a dead amplifier
-------------------------------------------

The first dead-bias record showed the swing bench printing a figure for the
faulted copy at -40 C and 4.5 V. There the dead bias leaks enough to hold OUT
38 mV from an IN raised 0.3 V, inside the first 50 mV tolerance, and the
0.26 mA of supply current was all load current. The liveness run was split
in two. IN is raised 0.3 V for 20 us, and OUT must be within 20 mV of it 1 us
before IN returns. IN is then back at mid-supply for 10 us, and the supply
current less the load current must be at least 0.2 mA.

10. Healthy amplifier read as dead at ss_cold
---------------------------------------------

Judging the supply current while OUT sources the load flagged the healthy
amplifier at ss_cold as dead. With OUT sourcing 0.23 mA, the class-AB PMOS
backs off and the amplifier's own current falls to 0.165 mA. The current is
now judged with IN back at mid-supply, where it is 0.246 mA at ss_cold. The
startup bench returns IN to mid-supply after its timed window for the same
reason.

11. Gain margin under 1 dB at ff_hot
------------------------------------

The first cut met the phase margin row with 73 to 93 degrees, but its loop
gain sat near 0 dB from 10 to 30 MHz and the phase passed -180 degrees there.
The gain margin was 1.8 dB at tt and 0.9 dB at ff_hot. The cause is the Lee
plateau of the compensation: with gm1 = 124 uS against 2g = 168 uS, the
plateau A_out gm1/(2g) was 0.62 at tt and about 0.9 at ff_hot, so the
crossover rode the plateau into the Lee common-mode pole, the mirror pole of
M13/M14 (29 MHz) and the output pole.

A shunt capacitor of 2 Cc on each Lee node was tried first. The phase margin
fell to 24 degrees, because N1B carries no Miller capacitor and its shunt
made a pole near 120 kHz, so the shunts were removed. The fix lowers the
plateau instead. M1 and M2 go from W/L = 10 to 2.5 at the same 40 um2
(gm1 = 68 uS, plateau 0.34 at tt), M13 and M14 go from 40 um by 4 um to
30 um by 3 um, and Cc from 2.9 pF to 1.8 pF to hold the crossover. The
sign-off run of CI on the schematic then gave 6.5 to 7.2 dB of gain margin,
81 to 88 degrees of phase margin and 65.3 to 69.9 dB of open-loop gain over
the three corners. The cost is about 6 dB of open-loop gain and an offset 3-sigma of
6.5 mV instead of 5.4 mV (offset bench, 50 seeds at tt).
