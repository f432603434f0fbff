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
takes about 10 s a run. The DC sweep was later replaced by a traced
transient (note 12), because a DC sweep cannot show a latch as two curves.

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

12. DC sweep blind to a latch
-----------------------------

With the Lee cross devices at 1.1 times the diodes (a planted copy), the up
and down DC sweeps agreed within 0.13 uV at every point, because each point
starts from the last and Newton follows the unstable middle branch both ways.
The lee bench now traces the first stage with a slow transient triangle, in
which the node capacitances pick a stable branch, and the 1.1 copy reads 14
to 32 mV. A DC curve that turns back also gives no figure (note 25 gives its
present form).

13. False gaps from the solver tolerance
----------------------------------------

The first transient triangle read 250 uV on the sound amplifier, with gaps of
random sign along the curve. At the default reltol of 1e-3, Newton stops
within about 4 mV on the 4 to 5 V Lee nodes. With reltol = 1e-6 and
vntol = 1e-12 the gaps take the sign of a lag and fall to about 1.5 uV at tt,
at no extra run time.

14. Miller lag at balance
-------------------------

Where X is linear in open loop, the Miller loop slows N1A to a time constant
of about 74 us at tt, so the traced curves part by twice the sweep rate times
that time constant. The sweep was shaped as vd = 10 mV sinh(k U), which holds
about 10 mV/s over the ±10 mV that every seed's balance point falls in, with
8 s a direction. The gap of a sound stage is then 1.1 to 2.4 uV over the 150
runs of the row at tt (schematic), and a run takes about 4 s on one core.

15. Unsettled start of the traced sweep
---------------------------------------

After a 20 us hold at -0.3 V the up trace started 11 mV away from the down
trace, because the off side of the Lee load runs at nanoamperes there and
settles in about 100 us. The hold before the triangle is now 1 ms.

16. Gain margin under 7 dB at every corner
------------------------------------------

The amplifier of note 11 met the phase margin row with 81 to 88 degrees, but
its loop gain fell only from -1.8 to -6.3 dB between 10 and 30 MHz at ff_hot
while the phase reached -180 degrees near 30 MHz, which left 6.5 to 7.2 dB of
gain margin. Each candidate was measured with the loop bench on the schematic
at tt and ff_hot (``signoff sim``), and the table gives the gain margin.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Gain margin (dB)
     - Phase margin (deg)
     - GBW (MHz)
   * - As it was
     - 6.9 / 6.5
     - 84.9 / 81.5
     - 5.65 / 7.50
   * - Shunt 3.6 pF (2 Cc) on each Lee node
     - 8.9 / 8.3
     - 43.0 / 41.0
     - 4.90 / 6.37
   * - Cc driven from OUT as the buffered copy of X
     - oscillates
     - none
     - none
   * - Cc from OUT, plus 1.25 pF at X
     - 4.1 / 3.9
     - 85.7 / 81.5
     - 8.4 / 11.0
   * - Lower plateau, M1 and M2 at 6.7 um by 6 um
     - 10.7 / 10.4
     - 87.5 / 85.6
     - 3.43 / 4.47
   * - Lower crossover, Cc of 42 um by 42 um
     - 8.9 / 8.6
     - 94.0 / 92.1
     - 2.76 / 3.64
   * - Rz of 2 kOhm with the old mirror and followers
     - 6.2 / 5.8
     - 91.1 / 88.5
     - 5.88 / 7.88
   * - Chosen (below)
     - 12.5 / 12.2
     - 91.4 / 88.7
     - 5.14 / 6.77

With the crossover held, cutting gm1 by about 40 % moved the margin by only
0.5 dB, so the Lee plateau was not the main limit. The poles near the 30 MHz
phase crossing were: the mirror (about 47 MHz), the followers and the output.
M13 and M14 went to 15 um by 1.5 um, M7 and M8 to 16 um by 0.5 um on 20 uA
sinks, and a res_high_po resistor of about 1.7 kOhm was put in series with a
1.9 pF Cc, which adds 0.4 to 0.8 dB once the mirror is fast. Lowering the
plateau alone cost the stretch GBW at ss_cold, and the buffered Cc and the
shunt capacitors lost phase margin.

17. Output quiescent current off its drawn ratio
------------------------------------------------

M21 and M22 ran at 16 times the string current against a drawn 10, because
the string diodes sat at a Vds of about 1 V while the output devices sat at
VDD/2, and drain-induced barrier lowering counts at L = 0.5 um. M18 now takes
its drain from VDD like M21, so it is a follower of X and the string feed M17
is gone, and M19 and M22 moved to L = 1 um. The ratio is 14.0 against a drawn
14.3 at tt and within 3 % at ss_cold and ff_hot, the output runs 289 uA and
the supply current falls from 0.453 to 0.435 mA at tt (operating-point tables
and supply bench, schematic).

18. A dead bias escapes sooner without M17
------------------------------------------

With the start-up device disabled, the K = 4 multiplier still leaves its
near-zero state slowly by leakage. Removing M17 took about 0.3 pF off PB, and
the faulted copy then comes alive after about 128 us at tt on the 1 us ramp,
where it stayed dead before. A copy with 0.3 pF added back on PB stayed dead,
which confirms the cause. The startup row still fails under the fault, every
other bench still sees the amplifier dead in its 20 us liveness run, and the
product keeps its start-up device.

19. Layout units stacked at the origin
--------------------------------------

The first layout script moved each unit with ``move by`` in micrometres,
which Magic did not parse ("Coordinate value cannot be parsed: assuming 0"),
so every unit landed at the origin and Magic dropped the duplicates without
stopping. The script now computes each lower-left corner and uses
``move to``, and ``snap internal``, which silently changed the units, was
removed.

20. Via1 enclosure errors on the generator's stripes
----------------------------------------------------

Magic's full rules reported 1760 "Metal1 overlap of Via1 < 0.03um in one
direction" errors. The kit generator's drain and source stripes and gate
contact bars are 0.23 um wide, narrower than the via1 landing, and Magic does
not count a subcell's metal as the via's surround. A 0.32 um metal 1 pad is
now painted in the top cell under every via1.

21. Magic exits 0 after a script error
--------------------------------------

Run with its input from /dev/null, Magic exits 0 even when the Tcl script
stops partway, so a broken script could leave an old GDS behind. ``make
layout`` deletes the old GDS first and fails when no new one is written.

22. Layout fault with no strap of its own
-----------------------------------------

With one gate strap for each Lee row, the gates of the cross devices could
not be swapped without the diodes. The cross units now take their gates on
the bottom contact bars, on a strap of their own, and the planted layout
fault swaps the nets of those straps, so that M5 and M6 become diodes and
LVS fails.

23. Lee wiring above the estimate
---------------------------------

The first drawn core gave 83 fF from N1A and 99 fF from N1B to VDD, against
the 30 fF estimated on the schematic, because the Lee straps and tracks run
about 150 um. The two halves also differed by 10 %. The phase margin at
ff_hot fell from 81.5 to 78.3 degrees and the gain did not move (loop bench,
extracted core, before the recompensation of note 16).

24. Lee array split across two rows
-----------------------------------

The first drawn Lee load put M3 and M5 in one row and M4 and M6 in the next,
each gate-sharing pair interdigitated. A vertical gradient then went straight
into the offset, because the two diodes sat in different rows. The load is
now four rows in the order A, B, B, A of 1.6 um units, 10 diode and 9 cross
units a row, so all four devices share one centroid and the ratio stays 18
to 20 units by geometry. Each node now carries about 280 fF of wiring, and
N1A and N1B differ by 2.3 % (extracted core).

25. Second latch sign blind to short folds
------------------------------------------

The first form of the second sign swept the DC curve in the input and flagged
an output that turned back by more than 1 mV. On the 1.02 copy it missed
three of the seven latching runs (traced gaps of 0.95 to 1.5 mV, which the
row still failed), because a DC sweep in the input jumps across a short fold
instead of following it. The DC curve is now swept in N1A - N1B by a servo of
gain 100 on the input, so each output has one solution and the input turns
back by the width of the fold. On the planted copies that reversal agrees
with the traced gap within 5 %, and an input that turns back by more than
5 uV gives no figure (lee-latch record in doc/runs, schematic). The servo is
a linear controlled source and stays inside the outputs that the input span
reaches, found first by a two-point sweep. A tanh-limited servo took 38 s a
run on the extracted core, because the kit's HSPICE-compatible mode slowed
every DC point, and the linear one takes 12 s.

26. Planted cross devices off the unit finger
---------------------------------------------

The lee-latch script first widened the cross devices at their own finger
count, so after the Lee array was drawn in 1.6 um units the cross fingers of
the 1.02 copy were 1.81 um wide against the diodes' 1.6 um. The model's
narrow-width terms then moved the current ratio away from the planted one,
and the bench showed no latch in any of the nine runs of that copy. The
planted cross devices now take the diodes' finger count, so their fingers
differ in width by the planted ratio alone. Two runs of the 1.02 copy (seeds
1 and 3 at -40 C) still do not latch: their servo-swept DC curve does not
turn back, and their traced gap of 49 uV is the lag of a stage near its
latch point. In the record made again on commit 1f9fa79, after the
power-down devices joined the netlist, one run of that copy does not latch
(seed 2 at -40 C, traced gap 46 uV) and the other eight do. The record
made on commit 30256ac, with the faster second-stage mirror, gives the same
with a gap of 45 uV.


27. Model X limits loading the high-gain node
---------------------------------------------

The first model bench run put the model's open-loop gain 0.71, 0.34 and
1.40 dB below the transistors' at tt, ss_cold and ff_hot, while the product
of the block figures matched the transistors within 0.1 dB. The soft limits
on X used a hyperbolic knee, whose algebraic tail still conducted 80 nS at
rest against the 1 uS of the X node itself. The knee is now a softplus, whose
tail falls exponentially, and the error is 0.05, 0.01 and 0.08 dB (model
bench, extracted core, ``signoff sim`` at each corner).

28. Tail current still rising at the end of the steering sweep
--------------------------------------------------------------

At ff_hot the pair and stage-2 steering sweeps of the model bench did not
level off within 0.75 V and 0.5 V, because the tail devices' output
conductance keeps adding current as the common source rises. The bench
refused the figures (the outer tenth of a sweep must hold less than 2 % of
its span). The sweeps now run to 1 V and 0.8 V, which stays inside the
saturation of the input and stage-2 devices at every corner.

29. Reversed Lee ratio and the loop's operating point
-----------------------------------------------------

With the cross devices at 1/0.9 of the diodes, the operating point of the
transistor loop is the balanced state of a latching first stage, so the
open-loop gain there has the wrong sign (phase -180 degrees at 1 Hz) but a
normal size. The model with the same block figures finds a latched state
instead, and the gain difference reads 277 dB at tt. The model bench
therefore prints the DC phase of both loops beside the gains, and the Lee
ratio that the block simulation gives (0.895 sound, 1.104 planted, tt), on
which a project row of at most 0.95 stands.

30. Start-up pull-up gates off the supply rail
----------------------------------------------

The three pull-ups of the start-up circuit had their gates on VSS, so at
5.5 V the top one held 5.5 V from gate to source, above the 5 V gate rating
of the g5v0d10v5 devices in the kit's device list. Their gates now sit on NB.
NB is at VSS until the bias starts, so the start-up path is the same, and at
1.2 V once biased, which leaves at most 4.3 V across any of their gates. The
startup figure moved from 0.117 us to 0.127 us at ss_cold and the supply
current at tt from 0.4339 mA to 0.4332 mA (``signoff sim`` of the startup and
supply benches, extracted core).

The gates of the pull-ups now also couple a fast supply ramp into NB. With the
start-up device planted dead, a 1 us ramp started the bias within 1.5 us at
tt and 0.43 us at ff_hot, where it had taken 63.5 us at tt before, and only
ss_cold stays dead long enough to fail the startup row (56.0 us against
50 us). The planted start-up fault is still caught, at ss_cold alone, and the
dead-bias record now runs at ss_cold, where the faulted amplifier stays dead
through the liveness run of every bench (``signoff sim`` of the startup bench
in the planted copy, extracted core).

31. Current limit threshold tracking the bias
---------------------------------------------

The first output current limit compared the mirrored sense current with an
NB reference sink. Its trip followed the bias current, which the
constant-gm cell moves by three times over the corners (the string sink
carried 12 uA at ss_cold and 36 uA at ff_hot), so the short-circuit current
ran from 3.0 mA at ss_cold to 9.3 mA at ff_hot. The threshold is now the
clamp's own threshold voltage across a poly resistor, in which the process
and temperature shifts of the threshold and of the resistor partly cancel.

32. Voltage coefficient of res_xhigh_po in a DC solution
--------------------------------------------------------

With the threshold resistors drawn as res_xhigh_po, the operating point of
the loop bench at ff_hot came out of gmin stepping at a state that cannot
exist: the clamp gate at 151 V and the supply delivering 0.25 A into VDD.
The kit's res_xhigh_po model scales its body resistance by a voltage term
with a negative coefficient, which turns the resistance negative above about
180 V across a 26 um resistor, and the solver passed through that region.
With ideal resistors of the same value the same bench converged at once.
The resistors are res_high_po, whose model is linear.

33. Source clamp pulling current through the second stage
---------------------------------------------------------

With OUT shorted to VSS the clamp holds X near 1.3 V, below the second
stage's common source T2 (2.4 V), so M12, its gate on a high FA, conducts
backwards from T2 into X. The clamp then sinks the whole current that M13,
M11 and M12 pass from VDD, close to 1 mA at ff, 5.5 V, -40 C, and with a
4 um clamp the extra gate drive that this needs let the output current rise
to 10.6 mA there. The clamp is 40 um wide, so it takes that current with
little drive past the trip, and the output current at the same corner is
7.7 mA. The current through the second stage is counted in the short_circuit
row, because the row reads the VDD pin.

34. GP pulled below VSS at the onset of a short
-----------------------------------------------

When OUT is shorted to VSS within nanoseconds, M22's gate capacitance drags
GP down with it. Without the limit GP went 0.21 V below VSS at ss_cold, and
the limit's first cut made it 0.26 V at ss_cold and 0.33 V at sf, 4.5 V,
-40 C. The string bypass CF, added for the gain margin (note 35), ties GP to
SM at these speeds, and GP now stays within 0.15 V of VSS at every corner
tried.

35. Gain margin at the low end of the output range
--------------------------------------------------

With OUT 0.5 V below mid-supply the output sinks 0.5 mA and M21 backs off,
so the loop's high-frequency path runs through the string into M22's large
gate. The pole at GP, set by M19's transconductance at the 20 uA string
current, lowered the gain margin to 8.6 dB at ff, 4.5 V, -40 C and to
10.0 dB at tt, against 10.6 to 12.9 dB at mid-supply. The string current was
raised, with M18 and M19 widened by the same factor so that the output
quiescent current stays at its ratio, and a bypass capacitor CF was put
from SM to GP. The table gives the lowest margin of the three points over
the corners each change was run at (the corners are listed below).

.. list-table::
   :header-rows: 1

   * - Change
     - Corners run
     - Lowest margin (dB)
     - Supply current added at tt
   * - none
     - A, B, and four more
     - 8.57
     - none
   * - string at 40 uA
     - A, B
     - 9.90
     - 20 uA
   * - string at 60 uA
     - A, B
     - 10.81
     - 40 uA
   * - string at 80 uA
     - A
     - 11.31
     - 60 uA
   * - CF of 2 pF alone
     - A
     - 10.33
     - none
   * - string at 40 uA and CF of 1 pF
     - A, ff_hot, sf and fs
     - 10.50
     - 20 uA
   * - string at 40 uA and CF of 2 pF
     - A, sf and fs
     - 10.84
     - 20 uA

A 1 pF capacitor from X straight to GP lowered the margin at every corner of
set A, to 8.8 dB at worst, because it loads the Miller node. The string at
40 uA with CF of 2 pF was kept.

The figures in notes 31 to 35 come from prototype runs made while the limit
was designed: the short and loop benches of this project run by ngspice
outside ``signoff``, on the extracted core, with the output cell written as a
SPICE netlist outside the repository. In note 35, set A is tt, ss_cold, ff at
4.5 V and -40 C, and ss with low R and C at 4.5 V and -40 C. Set B adds
ff_hot, ss with high R and C at 5.5 V and -40 C, and sf and fs at 4.5 V and
-40 C. The four more of the first line are ff at 4.5 V and 85 C with low R
and C, ff at 5.5 V and 85 C with high R and C, and sf and fs at 5.5 V and
85 C. The figures of the design as built are in the crossings record and the
README.

36. Planted Lee fault no longer seen by the model gain row
----------------------------------------------------------

With the Lee ratio reversed, the transistor loop sits at the balanced state of
a latching first stage, and the earlier model found a latched state in its
place, so the model gain row read a difference of 277 dB and failed. Once the
model's output was bounded at both ends (review finding T8), the model latches
along with the transistors and the gain difference under the planted fault is
0.058 dB at tt. The fault is still seen. OUT's limits with IN at each rail swap
places in the model, so the model_clip row misses by about 2.6 V, and the Lee
ratio row reads 1.10. The planted fault's first entry now names model_clip in
place of model_gain. These figures come from ``signoff run
signoff/slope_buffer.toml --only faults`` on three cores, in which each of the
three patched copies failed its row. The clean reference of that check did
not finish within its 60 minutes on three cores, so that check was complete
only in the CI run of the README, section 2.1.

37. Model sink bound above VSS at ff_hot
----------------------------------------

The sink bound was meant as M22 with its gate at VSS, but at ff_hot with IN at
VSS GP stops at 0.19 V, because X does not reach the rail. The bound is
therefore taken as M22 with X at its measured lower limit, from a block
simulation of sb_core and sb_output with IN at each rail. The bound is applied
to each follower's overdrive with a sharp knee. A knee as wide as GP's floor
(0.15 V) brought the model's THD at 2 Vpp and 10 kHz at tt from -91.4 to
-82.9 dB, nearer the transistors' -79.6 dB, but moved the low limit at ff_hot
by 29 mV, so the sharp knee was kept. Near the low limit GP nears VSS and the
string shortens, which the model leaves out, so below the clip the model's
THD at 2 Vpp is about 12 dB better than the transistors'.

38. Model gain at ff_hot after the current limit
------------------------------------------------

With the current limit in sb_output, the core block simulation reads the X
node conductance as 1.73 uS at ff_hot where it read 1.55 uS before, and the
model's open-loop gain falls 0.95 dB below the transistors' there (0.08 dB
before). The figure is within the 2 dB of the model row and was left as it is.
With the earlier conductance the model gave 65.32 dB against the transistors'
65.28 dB. These figures come from ``signoff sim signoff/slope_buffer.toml
model`` at ff_hot, on the repository with and without the bounded model.

39. Second stage running backwards in power-down
------------------------------------------------

The first power-down pulled X itself to VSS. With NB at VSS the follower sinks
are off, so FA and FB float up to about 4 V, and with X held low M12 conducts
from its source side. Current then ran from VDD through the mirror diode M13,
M11, the tail node and M12 into the X pull-down, 0.59 mA at tt, and X stopped
at 2.15 V. sb_core has no port at FA, FB or the mirror, so the fix is in
sb_output: the follower gates (M18, M21, M23) now sit on their own node XG,
joined to X by the pass gate M31 and M32 while enabled and held at VSS by M33
in power-down, and X floats. The operating point in power-down then draws
0.2 nA at tt and 4 nA at ff_hot. The pass gate puts a pole near 2 GHz on XG
(0.24 to 0.32 degrees of lag at 10 MHz over the three corners), and the loop
bench at tt gave a gain margin of 11.45 dB and a phase margin of 87.4 degrees
with it, against 11.65 dB and 88.1 degrees before.

40. CF lifting SM above VDD at shut-down
----------------------------------------

When M34 pulls GP to VDD at shut-down, the 2 pF bypass CF carries the step to
SM, which nothing drives once M18's gate is low. SM rose to 5.42 V at tt, and
M18's p-well, which is on SM, conducted into the deep n-well on VDD. The VDD
pin then took back 18 uA, falling to 12 uA over 100 us. M35 now pulls SM to
VDD with GP, and the supply current in power-down settles within the
shut-down time.

41. Level shifter default lost on a fast VDD ramp
-------------------------------------------------

With DVDD and EN at zero and VDD ramped in 1 us, the first latch came up
enabled at tt and ff_hot (EN_H at 4.8 V, GP at 2.3 V, 46 uA and 93 uA from
VDD), although the weak pull-down on EN_H was meant to set it off. The gates
of the PMOS switches on EN_H couple it to VDD during the ramp, far harder than
a pull-down of a few uA holds it. The latch was made unequal (ML1P, which
lifts ENB_H, is the stronger load), and two gate capacitors (MC1 from ENB_H to
VDD, MC2 from EN_H to VSS) make the ramp itself push the latch the right way.
The vdd_first bench then reads under 5 nA at every corner and at the level
shifter crossings, on both ramps.

42. EN_H pull-down drawing current while enabled
------------------------------------------------

The pull-down on EN_H first had its gates on VDD, two devices of L = 20 um in
series. While enabled it drew 6.0 to 7.1 uA over the three corners and held
EN_H 0.27 to 0.32 V below VDD, where the PMOS switches on EN_H begin to
conduct. The upper device's gate is now on ENB_H, so the pull-down acts only
while ENB_H is high, which is exactly the power-down state it must hold, and
draws nothing while enabled.

43. Trapezoidal ring in switched gate currents
----------------------------------------------

In the first shut-down runs the VDD current stayed near 10 uA for tens of
microseconds, in either sign. A gate capacitor switched from 0 to 5 V alone in
a deck showed 1.6 uA 20 us after the step and 0.4 uA after 70 us with the
trapezoidal rule, and 5e-17 A with Gear integration; its operating point
draws nothing. The ring is a property of the integration method, not of the
circuit. The enable, power_down, threshold and vdd_first benches use Gear
integration (``.options method=gear``).

44. Bias that starts without its start-up device
------------------------------------------------

With the planted fault that ties MS1's gate to its source, the startup bench
gave 2.08 us at tt and 0.51 us at ff_hot on the 1 us ramp, and 0 us on the
1 ms ramp, because leakage and coupling through the new switches start the
beta multiplier in the end. At ss_cold it gave 86.8 us and 59.4 us against
the 50 us row, where it had printed no figure before. The fault is still
caught there. The new planted fault, which holds the start-up off while
enabled, shows the other side: the bias still starts from the supply ramp at
tt, but never after a power-down, and the enable bench prints no wake-up.

The figures of notes 39 to 43 come from ngspice runs of prototype netlists of
sb_bias and sb_output, written outside the repository before the schematics
were changed, with sb_core extracted; those of note 44 and the loop figures
of note 39 from ``signoff sim`` on the schematics of commit 0b0f730 and its
patched copies, before the change of note 42.

45. xschem exit code on a pin direction mismatch
------------------------------------------------

sb_bias first had DVDD as an input pin in the schematic and as an inout pin
in its symbol. xschem then wrote a complete netlist but exited with code 10,
so ``make netlist`` failed, and the netlist that it left behind made the next
``make`` see nothing to do. DVDD is now an inout pin in both, as the supplies
are, and the Makefile deletes the target of a failed recipe
(``.DELETE_ON_ERROR``).

46. NaN noise of the branch cut
-------------------------------

The first cut of the MB3 branch was an NMOS (W 2 um, L 0.5 um) between MB3's
drain and NB, with its gate on EN_H. Fully on, it carries the 10 uA of the
branch at a few mV from drain to source, and the kit's noise model gave it a
NaN noise density, so the noise bench of the datasheet refused the run. An
NMOS of W 5 um and L 1 um gave a finite figure alone in a deck at all three
corners but NaN again in the amplifier. The cut is now a PMOS (MD3, W 20 um,
L 0.5 um) in MB3's source with its gate on ENB_H, and an equal PMOS (MD6)
always on in MB4's source keeps the mirror ratio. They drop 1.4 to 5.0 mV
over the three corners (2.8 and 2.7 mV at tt), and the noise bench at tt
gave 254 nV/sqrt(Hz) at 1 kHz with every device's share finite. These
figures come from a prototype deck of the amplifier netlists and from
``signoff sim datasheet/datasheet.toml noise --corner tt`` on the schematics
of this change.

47. Current limit letting go with OUT part-way up
-------------------------------------------------

A review of the limit forced OUT with a DC source swept from VSS to VDD,
IN at VDD and the load removed. The current that the amplifier sourced
peaked at 11.08 mA with OUT at 3.10 V at tt, 13.18 mA at 2.48 V at ss_cold
and 9.12 mA at 3.73 V at ff_hot, against 4.6 to 5.9 mA into a short to VSS.
Cause: the sense diode M24 (W 2 um, L 1 um) held SD 1.97 V under VDD at tt
(1.99 V at ss_cold, 2.06 V at ff_hot), far more than the 1 V that its note
gave. M23 shares M21's gate and source, so once OUT rose to within about
its overdrive of SD, M23 left saturation, its copy of M21's current fell,
C fell and M26 let X go. The same drop left the sense path without
headroom below VDD of about 2.2 V: with VDD ramped in 1 ms into a 0.5 Ohm
short to VSS, M21 carried 12.55 mA (10 us mean) at VDD 2.04 V at tt. The
sink side (M27 to M30) peaked at 5.6 mA and was sound.

Fix: M24 and M25 at W 20 um (two 10 um fingers, L 1 um), so the diode drops
little more than its threshold: SD 1.27 V under VDD at the trip at tt,
1.18 to 1.40 V at ff_hot and ss_cold. M28 and M29 got the same width, so the
sink side has the same headroom (SN 0.99 V over VSS at tt). The sweep then
peaks at 4.77 mA at tt, 6.18 mA at ss_cold (OUT 2.94 V) and 5.34 mA at
ff_hot, and the 1 ms power-up into a short at 4.34 mA at tt and 4.81 mA at
ss_cold. A 1 V step into 1 nF drew 8.69 mA before and 4.42 mA after, at tt.
The rest current is unchanged.

The wider mirrors move the model's gain at ff_hot further from the
transistors' (note 38): the core block simulation reads the X node
conductance as 1.81 uS where it read 1.73 uS, and the model row's gain error
grows from 0.94 to 1.31 dB, within its 2 dB. The transistors' open-loop gain
there moved from 65.29 to 65.23 dB.

These figures come from ngspice decks run outside the repository on the
schematic netlists with sb_core extracted (the DC sweep, the power-up and
the 1 nF step), and from ``signoff sim signoff/slope_buffer.toml model``
at ff_hot on the schematics before and after the change. The benches
short_range and short (power-up runs) now cover both cases at every
corner.

48. Class-AB ratio by geometry
------------------------------

sb_output could not be drawn from one finger size with the ratio it had:
M21 was ten 10 um fingers against M18's two 7 um fingers, and M22 ten 50 um
fingers against M19's four 17.5 um fingers. The followers and the string were
re-sized to whole numbers of one unit each: M21 fourteen and M18 two fingers
of 7 um (L 0.5 um), M22 fourteen and M19 two fingers of 35 um (L 1 um). Both
ratios are 7, where they were 7.14. The quiescent current rose from 0.4626
to 0.4743 mA at tt although the ratio fell. The operating-point tables at tt show why: M21
carried 7.05 times M18's current against a width ratio of 7.14, with its Vgs 7 mV above M18's,
and now carries 7.33 times against 7, with its Vgs 4 mV above. So the 10 um fingers carried
less current for their width than the string's 7 um fingers, and one finger size removes that
(``make optable`` on commits f004acd and f9b625c).
Every row that was met stayed met: swing 67.87 dB, phase margin 87.5
degrees, short circuit 4.43 mA and short range 5.41 mA at tt. These figures
come from ``signoff sim signoff/slope_buffer.toml`` with the supply, swing,
loop, short and short_range benches at tt, on the schematics before and
after the change, with sb_core extracted.

49. Miller capacitor units against one plate
--------------------------------------------

Cc was drawn as a 2 x 2 array of 15.4 um units, and LVS failed against the
single 31 x 31 um device of the schematic, because netgen compares the summed
area of the parallel units (948.6 against 961 um2, -1.3 %). The schematic
now holds the same four units at 15.42 um (CC1 to CC4), which give 1.9428 pF
by the kit model at tt, 0.02 % above the single plate (an ngspice .ac run of
the model outside the repository). The generator's option that joins the
bottom plates does so on metal 4, so the units are drawn without it, on one
painted metal 3 plate for RZ. Magic's extraction counts the metal 4 over each
unit's plate contact as metal 4 over metal 3, which adds about 92 fF across
Cc that the kit model already holds (4.7 %). That lowers the gain-bandwidth
by about 5 % and raises the phase margin slightly, so the extracted figures
are a little optimistic on phase and pessimistic on bandwidth. Nothing was
changed for it.

50. Drawing rules met in sb_comp and sb_output
----------------------------------------------

These were met while the cells were drawn, each found by the DRC or LVS of
``signoff run`` on the cell's configuration.

- The N1A landing of sb_comp sat 0.8 um from the capacitor layer, under the
  1.34 um of capm.11. The array moved up by 0.6 um.
- The MIM generator clips each side to 30 um by default. CF takes its
  31 um sides with the generator's wmax and lmax raised.
- In sb_output, GP first left CF from the metal 4 strip at the right of the
  MIM cell, which is the bottom-plate terminal, and shorted GP to SM (LVS).
  GP now leaves the top plate across the upper edge of the capacitor.
- The centre of the 35 um fingers of M22 lay more than 15 um from any n-tap
  (LU.3), and the NMOS mirror row more than 15 um from a p-tap (LU.2). An
  n-tap column now splits the M22 row, and a second p-tap column was added.
- Metal 2 wider than 3 um needs 0.28 um of space (m2.3b), and the high
  voltage n-tap needs 0.33 um of n-well round it (diff/tap.19).
- A tap run to the cell edge grows implant and thick-oxide layers past it,
  which widens the outline by 0.185 um in sb_comp, sb_output and sb_bias.
  Each tap stops 0.2 to 0.3 um inside, and only its metal reaches the edge.
- The first wiring of the followers left half of each finger's current, up
  to 0.36 mA, on the generator's 0.23 um metal 1 stripe. Every stripe now
  has a via column over its whole length, and like stripes of neighbouring
  fingers face each other.

51. Latch gates joined by the row helper
----------------------------------------

The row helper of the layout scripts joins every gate on a row's lower bar
into one metal 2 strap. Drawn as one row, ML1N and ML2N of the level shifter
had EN_L and ENB_L shorted, and LVS of sb_bias found one net too few. Each
latch device is now a row of its own.

52. Schematic faults that no longer reached the simulation
-----------------------------------------------------------

Once sb_bias and sb_output were simulated from their extractions, the three
planted faults that patched only their schematics (start-up gate to source,
start-up held off, sense mirrors at W 2) would have left the simulated
layout unchanged and made only LVS fail. Each patch now makes the same
change in the layout script, and each builds the layout. The patched
copies match their patched schematics in LVS.

53. Bias that starts through its wiring
---------------------------------------

With the start-up device's gate tied to its source in the drawn bias, the
startup bench gave 0.66 us at tt and 6.5 us at ss_cold on the 1 us ramp, and
0 us on the 1 ms ramp, so the startup row no longer caught the fault (note
44 gave 86.8 us at ss_cold on the schematic). The extraction puts 34.5 fF
from NB to VDD, 11.6 fF from NB to PB and 19.7 fF from NB to VSS, much of it
from the long gates of the start-up string over the VDD n-well, and the
supply ramp couples NB up. In hand-edited copies of that run the bias stayed
dead with the wiring capacitors removed, and started in about 65 us without
the one from NB to VDD. A further 200 fF from NB to VSS only delayed the
start to about 67 us, so no sensible layout change brings the old catch
back. After a power-down nothing couples NB up, and the enable bench prints
no wake-up at tt, ss_cold and ff_hot, so the fault is judged on the wake_up
row. These figures come from ``signoff sim`` on patched copies with sb_bias
and sb_core extracted, and from the extracted netlist of sb_bias.

54. Top assembly
----------------

The first placement put sb_bias under the core and sb_output beside it with
their bottoms in line, which left the space above sb_output empty and took
44922 um2. sb_output now stands with its top in line with sb_comp's and
sb_bias under it, which takes 33187 um2 (``signoff run
signoff/slope_buffer_drawn.toml --only drc,lvs``). The first DRC found the
metal 3 pads of the supply via towers under the 0.24 um2 of m3.6, a via3 of
the top set 0.04 um from the one that sb_comp already drops onto its N1A
landing (N1A now joins that metal 4), and a VSS tower within 0.3 um of the
NB riser. Each was mended in the script.

55. Sign-off time past 30 minutes
---------------------------------

With all four cells extracted, CI on a clean clone of commit e7b4ab6 took 30 min 4 s on 8
cores, where it had taken 14 min 17 s with the core alone extracted. The extracted netlists
hold 263 transistors against 73 in the schematics, one a finger, and the dummies among them.
The spec rows took 1100 s, of which the lee bench's 150 runs of about 40 s each made up three
quarters, and the planted faults 600 s, most of it two model bench runs of 262 s at ss_cold in
turn. Under the kit's HSPICE compatibility mode, which ngspice needs for the kit's models,
every point of a DC sweep is solved as a new operating point from the junction start, not from
the point before, and mostly needs gmin stepping: the model bench's limits deck took 57 s in
that mode and 3 s without it, and the lee bench's DC curve 25 s against 1 s. The model bench's
sweeps now run at the steps that their fits need (limits at 20 mV, EN at 5 mV, the rails at
50 mV, of which only the end point is read), which took its slowest corner from 262 s to
150 s with its figures within 0.3 mV and 0.001 dB of before, and CI runs the five
configurations of the drawn cells beside the main one. The lee bench keeps its 500-point DC
curve.

56. VSS pin off the wide strap
------------------------------

A reading of the top script after sign-off found the VSS pin at the far left end of the 4 um
VSS strap under the core, so a short at OUT would have returned its current through 4 um of
metal 5 over some 160 um, against the 8 um that the layout section states for the
short-circuit path. The pin now sits on the VSS strap between sb_output and sb_bias, beside
sb_output's own strap, as the VDD pin sits on the VDD strap over sb_output. Only the label
moved, so the extraction is unchanged (3236.6 fF of wiring, ``signoff extract
signoff/slope_buffer_drawn.toml slope_buffer``), and DRC and LVS of the top still pass.

57. Gain-bandwidth under 4 MHz with slow transistors hot
--------------------------------------------------------

The sign-off corners and the crossings ran slow transistors only at -40 C.
At ss, 85 C, with high R and C, the gain-bandwidth was 3.58 MHz at 4.5 V
and 3.80 MHz at 5.5 V, under the 4 MHz stretch goal. The constant-gm bias
sets gm1 against R_B, and res_high_po rises by about 6 % from -40 to 85 C,
so gm1 falls from 61.2 to 57.1 uS at ss, 4.5 V, high R and C (the model
bench's block simulation of the extracted core, ``signoff sim
crossings/crossings.toml model`` on commit 3d60585). Every resistor of the
kit has a positive temperature coefficient, so the bias cannot cancel it.

A larger gm1/Cc also raises the crossover where R and C are low, and there
the gain margin is thinnest (10.52 dB at ss, 4.5 V, -40 C, low R and C), so
each attempt was judged on both ends. The table gives the three, each run
with the four cells extracted (``signoff sim crossings/crossings.toml``
with the loop, supply and enable benches). The overshoot is the largest
OUT - IN after EN rises in the enable bench at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Change
     - GBW at ss, 4.5 V, 85 C (MHz)
     - Lowest gain margin (dB)
     - Wake-up overshoot (V)
   * - None
     - 3.58
     - 10.52
     - 0.57
   * - Cc of four 14.4 um units
     - 4.11
     - 9.85
     - 0.56 (tt and ff_hot only)
   * - Cc of four 14.4 um units, M15 at six units
     - 4.18
     - 10.29
     - 0.63
   * - Cc of four 14.4 um units, M13 and M14 at 12 um by 1.2 um, Rz 8 um long
     - 4.13
     - 10.33
     - 0.57

Cc alone lost the gain margin row at the fast passives. The faster second
stage of the second attempt held it, but its larger current pulled X up
harder at wake-up and raised the overshoot by a tenth. The third keeps the
second stage's current and shortens its mirror, whose gate area falls from
22.5 to 14.4 um2 a device, and lengthens Rz from 1.66 to 2.12 kOhm at tt.
It costs about 2 dB of open-loop gain, 62.39 dB at worst (ff, 4.5 V,
85 C). The gain-bandwidth at ff, 5.5 V, 85 C with high R and C rose from
3.75 to 4.34 MHz with it.

With the third change the two planted start-up faults no longer hold the
bias off in every run of the wake_up row. At ff_hot after 100 us off it
starts late through leakage, and the amplifier woke in 5.4 us (gate on
source) and 6.2 us (start-up held off), under the row's 10 us, while the
five other runs printed no wake-up, so both faults still fail the row
(``signoff run`` on a clean clone of commit 85b74f5). The gate-on-source
copy of the commit before printed no wake-up at ff_hot after either time
off (``signoff sim`` of the enable bench on the patched copy).

58. Start-up figure taken for a missing unit prefix
---------------------------------------------------

With the third change of note 57, the first crossings run printed no
start-up figure at ss, 4.5 V, 85 C and at ff, 4.5 V, 85 C, where OUT settled
0.038 us and 0.049 us after VDD reached 99 % of its 1 us ramp. The sign-off
reads a figure this far under its 50 us limit as one printed without its
unit prefix and marks the row not measured. The bench prints microseconds,
so the startup bench of signoff/slope_buffer.toml and signoff/sb_bias.toml
now names t_start_us as printed. The figure at ff_hot in the sign-off run
was 0.070 us, close to the same line.
