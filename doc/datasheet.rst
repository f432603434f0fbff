..
   ------------------------------------------------------------------
   datasheet.rst   slope-buffer datasheet
   ------------------------------------------------------------------

slope-buffer datasheet
======================

5 V class-AB unity-gain buffer for SKY130

1. Description
--------------

slope-buffer is a 5 V class-AB buffer for SKY130 mixed-signal chips. With INN tied to OUT it
follows INP and drives 1 kOhm || 20 pF returned to mid-supply, from 4.5 to 5.5 V over -40 to
85 C. The NMOS input pair works into a Lee load, in which cross-coupled and diode-connected
PMOS cancel their conductances for differential signals and add them for common mode. One
stage therefore gives both a high differential gain and a high common-mode rejection. Source
followers shift the Lee nodes down by one Vgs into a mirror-loaded second stage, whose output X
drives a diode bias string and the gates of a common-drain push-pull output. A constant-gm
beta multiplier with a start-up circuit biases every block, and the Miller capacitor Cc with
its series resistor Rz runs from X back to the Lee node N1A.

An enable pin EN, driven by 1.8 V logic on the supply DVDD, switches the amplifier off. In
power-down the supply current falls under a nanoampere at typical, OUT is high-impedance, and
the load takes OUT to its return level. The amplifier wakes in 0.23 to 0.29 us at the three
sign-off corners (section 4.5).

Every device is a g5v0d10v5 transistor, a res_high_po resistor or a cap_mim_m3_1 capacitor of
the kit. Every cell is drawn in Magic and the four are assembled into one
layout (section 7). Every figure of this datasheet comes from the four cells extracted from
their layouts, each on its own, unless it names another source, and the phase and gain margins
are also given with the whole amplifier extracted as one. There is no trim, and every figure is
before trim.

The block diagram below is drawn by tools/datasheet_plots.py (``make datasheet-plots``). It is
a sketch of the signal path, not a figure read from the schematic.

.. figure:: img/ds_block_diagram.png
   :width: 640px

   Block diagram. The dashed box is the core sb_core.

The design is split into four leaf cells, which the table lists.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Cell
     - Contents
   * - sb_bias
     - Beta multiplier (K = 4, 10 uA a branch, R_B of res_high_po) with its start-up circuit, the
       EN level shifter (two inverters on DVDD, a latch on VDD) and the switches MD1 to MD6 that
       turn the bias off
   * - sb_core
     - Input pair M1/M2 and tail, Lee load M3 to M6, followers M7/M8 in their own p-wells in
       deep n-well with sinks M9/M10, second stage M11/M12 with mirror M13/M14 and tail M15
   * - sb_output
     - String follower M18, string diode M19 and sink M20 (40 uA) with the bypass capacitor CF,
       push-pull followers M21 (NMOS in its own p-well) and M22 (PMOS) at 7 times the
       string, the output current limit (sense copies M23 and M27, clamps M26 and M30), the pass
       gate M31 and M32 from X to the follower gates and the power-down switches M33 to M35
   * - sb_comp
     - Cc of 1.69 pF (cap_mim_m3_1) in series with Rz of 2.12 kOhm (res_high_po), both at tt

2. Pins
-------

The amplifier has seven pins, listed in the table.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - Positive supply, 4.5 to 5.5 V
   * - VSS
     - supply
     - Ground
   * - DVDD
     - supply
     - Logic supply that EN refers to, 1.62 to 1.98 V. It draws only leakage, and it may be up
       before VDD, after it or not at all
   * - EN
     - input
     - Enable, active high. The amplifier switches on at 0.464 to 0.467 of DVDD and off at
       0.425 to 0.469 of DVDD over the three corners (section 4.5). With DVDD absent the amplifier
       stays off whatever EN is
   * - INP
     - input
     - Non-inverting input
   * - INN
     - input
     - Inverting input, tied to OUT for a buffer
   * - OUT
     - output
     - Output, rated for 1 kOhm || 20 pF returned to mid-supply

3. Operating conditions
-----------------------

3.1. Absolute maximum ratings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

No absolute maximum rating of the amplifier itself is characterised, and the kit states no
reliability rating for the devices used. It states two figures for the g5v0d10v5 transistors,
set side by side below: the class in the device's name, which the kit's document "XSCHEM Device
symbols for the Google-Skywater SKY130 Process Design Kit (PDK)", section Device list, gives as
10.5 V drain-source and 5 V gate-source, and the range in which the kit's SPICE models are
valid, which the SkyWater SKY130 PDK documentation gives in its device details, pages
"5.0V/10.5V NMOS FET" and "5.0V/10.5V PMOS FET", section "Operating Voltages where SPICE models
are valid". Every figure of this datasheet comes from those models, so the design is held to
their range in steady operation.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Parameter
     - Device class
     - Models valid
     - Source
   * - Drain-source voltage, nfet_g5v0d10v5 and pfet_g5v0d10v5, magnitude
     - 10.5 V
     - 0 to 11.0 V
     - kit, Device list; SkyWater device details
   * - Gate-source voltage, nfet_g5v0d10v5 and pfet_g5v0d10v5, magnitude
     - 5 V
     - 0 to 5.5 V
     - kit, Device list; SkyWater device details
   * - Body-source voltage, nfet (negative) and pfet (positive), magnitude
     - none stated
     - 0 to 5.5 V
     - SkyWater device details
   * - Supply voltage, pin voltages, ESD, junction temperature
     - none characterised
     -
     -
   * - Output current
     - limited near 5 mA by the amplifier at any OUT level and through power-up (section 4.3)
     -
     - this design

The gates of the start-up pull-ups in sb_bias sit on NB. Once the bias runs, NB is about 1.2 V,
so the top pull-up holds at most VDD - 1.2 V from gate to source (3.79 V at tt, operating-point
table of the README). Until the bias starts NB is at VSS, so during the first microseconds of a
start-up at 5.5 V that pull-up holds the whole supply.

The power-down switches and the latch of the EN level shifter are logic in the VDD domain, so in
one of the two states each holds the whole supply from gate to source: at most 5.5 V, at the top
of the supply range. That is above the 5 V of the device class and at the top of the range in
which the models are valid, with no margin left. At each rising edge of EN, EN_H is coupled below
VSS for a few nanoseconds, and M34, M35, MD2 and ML1P then hold more than 5.5 V from gate to
source, outside the range in which the models are valid. With the four cells extracted and EN
from a 1 kOhm source with 1 ns edges, EN_H fell to -0.62 V at tt and -0.57 V at ff_hot, 5.62 V
and 6.07 V under VDD (enable bench of the sign-off run on commit 85b74f5, run again outside the
repository with EN_H saved). A supply above 5.5 V takes these devices out of that range in
steady operation too.

3.2. Recommended operating conditions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every figure in section 4 holds under the conditions in the table, which are those of the
specification.

.. list-table::
   :header-rows: 1
   :widths: 44 12 12 12 20

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage VDD - VSS
     - 4.5
     - 5.0
     - 5.5
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Load resistance to mid-supply
     -
     - 1
     -
     - kOhm
   * - Load capacitance to mid-supply, in parallel
     -
     - 20
     -
     - pF
   * - Input and output voltage, about mid-supply
     - -0.5
     -
     - 0.5
     - V
   * - Logic supply DVDD - VSS
     - 1.62
     - 1.8
     - 1.98
     - V
   * - EN low, share of DVDD
     -
     -
     - 0.3
     -
   * - EN high, share of DVDD
     - 0.7
     -
     -
     -

4. Electrical characteristics
-----------------------------

4.1. Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below holds every row of the specification, with the amplifier in unity gain into
1 kOhm || 20 pF at mid-supply unless the row says otherwise. The corners are tt (5.0 V, 27 C),
ss_cold (ss, 4.5 V, -40 C, high R and C) and ff_hot (ff, 5.5 V, 85 C, low R and C), and the
rows over mismatch seeds run at tt. A row whose specification names tt alone (quiescent current
and settling) is run at tt only. Section 5 and the supply current curve of section 6 give the
quiescent current at the other corners, and the gain-bandwidth, lowest with slow transistors at
85 C. The table comes from the sign-off run that its header names (``signoff run
signoff/slope_buffer.toml`` on a clean clone of commit 85b74f5, as CI runs it), in which every
row was met. The three model rows and the Lee ratio row are the
behavioural model's, section 8, and the rows on the gain margin, the phase margin over the
output range, the short circuit, the output current over the output range and through power-up,
and the power-down are the project's own (sections 4.3, 4.5 and 5).

.. include:: datasheet_characteristics.rst

The quiescent supply current over the 50 mismatch seeds at the other two corners comes from the
run of the Corner crossings record (section 2 of the record, run on commit 3d60585), with typical taken as the mean of
the seeds and the run without mismatch given beside it. The ff_hot figures lie above the 0.75 mA
that the specification sets at typical only.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Min (mA)
     - Typ (mA)
     - Max (mA)
     - No mismatch (mA)
   * - ss_cold
     - 0.227
     - 0.260
     - 0.301
     - 0.265
   * - ff_hot
     - 0.766
     - 0.817
     - 0.875
     - 0.825

4.2. Other characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below are no rows of the specification. Each is measured by a bench of
datasheet/datasheet.toml, outside CI, and the last column names the run folder. The Datasheet
runs record holds every point of each sweep and the command that made each run.

.. include:: datasheet_figures.rst

The slew rate is 11.8 V/us rising and 8.6 V/us falling at tt (2 V step, run ``slew``). Both
edges are set by the current that the input pair can put into the Miller capacitor, about
21 uA rising, when the whole tail current pulls N1A down, and about 18 uA falling, when the Lee
load must pull N1A up. On the falling edge OUT also lags X, because M21 turns off and M22 must
take over through the string, and in a copy of the slew bench at tt with the Miller
capacitor's current and X saved OUT fell at 7.9 V/us while X fell at 9.2 V/us. These currents
and rates come from that copy, run on the circuit before the follower dummies were added to the
core and before the other cells were drawn, and not committed.

4.3. Output short circuit
~~~~~~~~~~~~~~~~~~~~~~~~~

A current limit in sb_output holds the output current near 5 mA into a short to either rail,
into a source that forces OUT anywhere between the rails, and while the supply ramps up into a
short. Sense copies of M21 and M22 at 1/98 of their width feed mirrors into res_high_po
resistors, and once the voltage on a resistor passes the threshold of its clamp transistor, the
clamp pulls X down (source side) or lifts GP (sink side). The threshold is a transistor threshold
over a poly resistor, so it moves less over the corners than the bias current does. The sense
diodes M24 and M28 are 20 um wide, so that they drop little more than their threshold (SD
1.27 V under VDD at the trip at tt). The source sense copy M23 then stays saturated with OUT up
to the top of its range, and the sense path works from a low supply. With 2 um diodes the limit
let go with OUT part-way up and during power-up (design notes, section 47). The limit draws
about 10 uA of the rest current at tt. The lowest limited current over the corners run while it
was designed was 3.2 mA (design notes, sections 31 to 35), four times what the rated load draws
at the edge of the range of section 3.2 while slewing.

Two benches measure it. The short bench shorts OUT to VSS and then to VDD through 0.5 Ohm for
20 us each, with IN 0.5 V from mid-supply towards the other rail, and releases it. Its current
is the VDD pin current (short to VSS) or the VSS pin current (short to VDD) less the quiescent
current, averaged over the last 10 us of the short. The same bench then ramps VDD from zero in
1 us and in 1 ms with OUT shorted to VSS or to VDD from the start and IN at 0.55 VDD, and gives
the largest 10 us mean of the current that the amplifier drives into the short. The
short_range bench forces OUT with a source swept from VSS to VDD in 200 us, with IN at VDD and
then at VSS, at the corner's supply and again at 2 V, the supply at which the sense path has
least headroom while the bias runs. It gives the largest current that the amplifier drives in
the direction IN asks for. The figures come from the sign-off run that the README names in
section 2.1 (commit 85b74f5), with the four cells extracted. The power is VDD times the short
current plus the quiescent current at that corner (section 4.1), for the larger side.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Current, short to VSS (mA)
     - 4.23
     - 4.08
     - 5.60
   * - Current, short to VDD (mA)
     - 4.42
     - 4.60
     - 4.46
   * - Power in the amplifier, larger side (mW)
     - 24.5
     - 21.9
     - 35.4
   * - Largest excursion of X, GP, SM or OUT beyond a rail (V)
     - 0.062
     - 0.058
     - 0.056
   * - OUT forced over its range, largest sourced current (mA)
     - 5.41
     - 6.64
     - 5.37
   * - OUT forced over its range, largest sunk current (mA)
     - 5.21
     - 5.31
     - 5.39
   * - OUT level and supply of the larger peak (V)
     - 0.53 at 2 V
     - 0.42 at 2 V
     - 2.00 at 2 V
   * - Power-up into a short to VSS, largest 10 us mean (mA)
     - 4.36
     - 4.81
     - 5.37
   * - Power-up into a short to VDD, largest 10 us mean (mA)
     - 5.21
     - 5.31
     - 5.41

Over the twelve crossings of section 5 the short-circuit current stays between 3.78 and 6.51 mA
on the larger side, the current into OUT forced over its range at most 8.77 mA, and the power-up
current at most 7.72 mA (both sf, 4.5 V, -40 C). On 20 mismatch seeds at tt the worst seed gave
4.69 mA into a short, 5.69 mA into OUT forced and 5.46 mA through power-up, against 4.42, 5.41
and 5.21 mA without mismatch (Corner crossings record, section 3.15). The sense copies are single
fingers against the fourteen fingers of M21 and M22, drawn beside the last finger of their
follower with the same length and orientation (section 7).

The gate voltages of the output stage during a short and the recovery after a release were read
on commit afeadf5, with the 2 um sense diodes, from the short bench's waveforms by a script that
was not committed. They were not measured again after the change and are not given here. A short longer than the 20 us of the bench and a power-up ramp slower
than 1 ms were not simulated, and no thermal figure is characterised.

4.4. Output range
~~~~~~~~~~~~~~~~~

The table gives OUT with IN driven to each rail in unity gain into 1 kOhm || 20 pF, on the
transistors with the four cells extracted. The figures come from the model bench runs of the
Distortion record (section 1), each at the end of a DC sweep of IN from mid-supply to the rail.
The output clips on the low side where M22's gate reaches its floor near VSS, and on the high
side where X nears VDD. Every corner leaves a margin beyond the 0.5 V of section 3.2, least at
ss_cold on the low side. The model's limits lie within 12.2 mV of these (``make distortion`` on
commit 30256ac).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - OUT with IN at VSS (V)
     - 1.324
     - 1.408
     - 1.408
   * - OUT with IN at VDD (V)
     - 3.924
     - 3.369
     - 4.466
   * - Range about mid-supply (V)
     - -1.18 to +1.42
     - -0.84 to +1.12
     - -1.34 to +1.72

4.5. Power-down
~~~~~~~~~~~~~~~

EN enters sb_bias through two inverters on DVDD, whose outputs drive a cross-coupled latch on
VDD. The latch gives the complementary controls EN_H and ENB_H in the VDD domain. With EN low,
NB is pulled to VSS and PB to VDD, the branch of MB3 is cut, and the start-up is held off with
its pull-up string cut at the top. In sb_output a pass gate joins X to the follower gates XG
while enabled. In power-down XG is held at VSS and GP and SM at VDD, so neither follower nor its
sense copy conducts at any OUT level between the rails, and X is left to float. With DVDD absent
both latch inputs are off, and a weak pull-down on EN_H, gated by ENB_H, holds the latch in
power-down. The latch is unequal, and two gate capacitors tie ENB_H to VDD and EN_H to VSS, so
that a fast VDD ramp pushes it the same way. On enable the start-up starts the bias exactly as
after a supply ramp.

The three modes are given in the table.

.. list-table::
   :header-rows: 1
   :widths: 20 30 25 25

   * - Mode
     - Logic supply and EN
     - Bias and output
     - Supply current
   * - Enabled
     - DVDD 1.62 to 1.98 V, EN above 0.7 DVDD
     - running, OUT follows IN
     - quiescent current, section 4.1
   * - Power-down
     - DVDD 1.62 to 1.98 V, EN below 0.3 DVDD
     - off, OUT high-impedance
     - 0.0005 to 0.0058 uA, VDD and DVDD together
   * - VDD up before DVDD
     - DVDD absent, EN low or high
     - off, OUT high-impedance
     - 0.0010 to 0.0059 uA from VDD

The figures below come from the sign-off run that the README names in section 2.1 (commit
85b74f5), with the four cells extracted. The wake-up runs from EN rising through half of DVDD until OUT stays within 10 mV of IN,
with IN at 0.55 VDD and EN low for 1 us or 100 us before. The shut-down runs from EN falling
until the VDD current stays under 10 uA. The leakage is the largest current into OUT with the
load removed and OUT forced in nine steps from 0.5 V inside VSS to 0.5 V inside VDD. The
thresholds come from a slow sweep of EN, where the VDD current crosses half of its enabled
value.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Supply current in power-down, VDD and DVDD (uA)
     - 0.0009
     - 0.0005
     - 0.0058
   * - Current into OUT in power-down (uA)
     - 0.0002
     - 0.00007
     - 0.0007
   * - Wake-up after 1 us off (us)
     - 0.258
     - 0.285
     - 0.229
   * - Wake-up after 100 us off (us)
     - 0.262
     - 0.293
     - 0.238
   * - Shut-down (us)
     - 0.065
     - 0.067
     - 0.062
   * - EN threshold rising, share of DVDD
     - 0.466
     - 0.464
     - 0.467
   * - EN threshold falling, share of DVDD
     - 0.463
     - 0.425
     - 0.469
   * - VDD current, VDD up before DVDD, 1 us and 1 ms ramp (uA)
     - 0.0053, 0.0020
     - 0.0018, 0.0010
     - 0.0059, 0.0046

At the level shifter's crossings of the Corner crossings record, VDD 5.5 V with DVDD 1.62 V at
ss and -40 C and VDD 4.5 V with DVDD 1.98 V at ff and 85 C, every power-down row was met in the
run on commit 3d60585, with the four cells extracted. The EN thresholds were 0.464 rising and
0.426 falling (ss, 5.5 V) and 0.467 and 0.469 (ff, 4.5 V) of DVDD, the wake-up took 0.260 to
0.270 us and 0.267 to 0.282 us, the shut-down 0.066 us and 0.063 us, and the power-down current
0.0007 uA and 0.0044 uA. The VDD current with VDD up before DVDD was at most 0.0032 uA and
0.0044 uA.

.. figure:: img/wake_tt.png
   :width: 640px

   Wake-up after 100 us off at tt: EN, IN and OUT above the VDD current, enable bench
   (``signoff sim signoff/slope_buffer.toml enable --corner tt`` on commit 30256ac, plotted by ``make plots``).

About 100 ns after EN rises, as the bias starts, OUT overshoots IN by 0.51 to 0.55 V at tt
(0.44 to 0.57 V over the three corners) for about 25 ns, and the VDD current peaks at 2.9 to
3.1 mA at tt (2.9 to 3.2 mA over the three corners). These figures were read from the enable bench's waveforms of the same run, outside the
repository, and the figure above shows the overshoot at tt. No row bounds it, and it stands as
an open item.

A pulse of 100 ns on EN shuts the amplifier down and wakes it again in the same times, and EN
may change during a supply ramp. OUT may be shorted to either rail while disabled, and DVDD may
exceed VDD, without current beyond leakage. The Design review document, section 1 (E1 to E5),
gives the runs.

5. Corner crossings
-------------------

The shortest benches were also run once at twelve crossings of the specification's ranges, ten
that the three sign-off corners leave out and ss_cold and ff_hot again, with the four cells
extracted. The twelve are slow transistors at -40 C
(4.5 V and 5.5 V with R and C high, 4.5 V with R and C low) and at 85 C (4.5 V and 5.5 V with R
and C high), fast transistors at 85 C (5.5 V and 4.5 V with R and C low, 5.5 V with R and C
high), and sf and fs at 4.5 V, -40 C and at 5.5 V, 85 C. Fast transistors at -40 C, slow
transistors at 85 C with R and C low, and typical transistors away from 5.0 V and 27 C were not
run. The table gives the main figures from the Corner crossings record, section 3, whose run
was made on commit 3d60585. Each crossing
runs with the DVDD of its process corner (1.62 V at ss, 1.98 V at ff, 1.8 V at sf and fs). The
gain and phase margins are the lowest of the three loop points (OUT at mid-supply and 0.5 V
either side). Short is the larger side of the short-circuit current, Range the largest current
into OUT forced over its range at the crossing's supply and at 2 V, and Power-up the largest
10 us mean into a short through a supply ramp.

.. list-table::
   :header-rows: 1
   :widths: 28 9 9 9 9 9 9 9 9

   * - Crossing
     - Gain (dB)
     - PM (deg)
     - GM (dB)
     - GBW (MHz)
     - Iq (mA)
     - Short (mA)
     - Range (mA)
     - Power-up (mA)
   * - ss_cold (ss, 4.5 V, -40 C, R and C high)
     - 69.64
     - 88.4
     - 11.12
     - 4.66
     - 0.265
     - 4.60
     - 6.64
     - 5.31
   * - ss, 5.5 V, -40 C, R and C high, DVDD 1.62 V
     - 71.24
     - 89.4
     - 11.01
     - 5.06
     - 0.297
     - 5.79
     - 6.64
     - 5.55
   * - ss, 4.5 V, -40 C, R and C low
     - 68.20
     - 81.4
     - 10.33
     - 8.40
     - 0.450
     - 6.51
     - 7.90
     - 7.41
   * - ss, 4.5 V, 85 C, R and C high
     - 64.26
     - 87.9
     - 12.56
     - 4.13
     - 0.452
     - 3.78
     - 4.41
     - 4.41
   * - ss, 5.5 V, 85 C, R and C high
     - 65.89
     - 88.5
     - 12.46
     - 4.40
     - 0.495
     - 4.97
     - 4.79
     - 4.78
   * - ff_hot (ff, 5.5 V, 85 C, R and C low)
     - 64.01
     - 82.2
     - 11.60
     - 7.66
     - 0.825
     - 5.60
     - 5.39
     - 5.41
   * - ff, 4.5 V, 85 C, R and C low, DVDD 1.98 V
     - 62.39
     - 81.9
     - 11.80
     - 7.26
     - 0.761
     - 4.58
     - 5.39
     - 5.41
   * - ff, 5.5 V, 85 C, R and C high
     - 65.50
     - 88.4
     - 12.60
     - 4.34
     - 0.481
     - 5.29
     - 4.47
     - 4.47
   * - sf, 4.5 V, -40 C
     - 69.76
     - 85.5
     - 10.85
     - 6.11
     - 0.327
     - 5.35
     - 8.77
     - 7.72
   * - fs, 4.5 V, -40 C
     - 68.58
     - 85.0
     - 10.55
     - 6.08
     - 0.331
     - 4.80
     - 5.91
     - 5.43
   * - sf, 5.5 V, 85 C
     - 65.09
     - 85.7
     - 12.02
     - 5.70
     - 0.611
     - 5.39
     - 5.06
     - 5.13
   * - fs, 5.5 V, 85 C
     - 64.73
     - 85.6
     - 12.09
     - 5.71
     - 0.630
     - 5.20
     - 5.25
     - 5.24

Every binding row was met at each of these crossings, and so were the project's rows on the
gain margin, the phase margin over the output range, the output current and the excursion beyond
the rails (0.112 V at worst, ff, 4.5 V, 85 C), every power-down row and the stretch
gain-bandwidth, lowest at ss, 4.5 V, 85 C with high R and C. The offset and Lee
rows were also met on their 50 seeds at ss_cold and ff_hot (offset 3 sigma at worst 6.54 mV at ss_cold, Lee gap at most 3.80 uV), and the limit rows on 20
seeds at tt (section 4.3). One figure lies past a limit that the specification does not apply
there. The supply current at ff_hot is 0.825 mA, and 0.761 mA at ff, 4.5 V, 85 C, above the
0.75 mA set at typical only. It stands as an open item with its figures.

6. Typical curves
-----------------

Every curve below comes from the four cells extracted from their layouts, each on its own,
and names its run folder under build/datasheet. The runs
are those of the Datasheet runs record, and the section in brackets is the record's section
that holds the figures.

.. figure:: img/ds_open_loop.png
   :width: 640px

   Open-loop gain and phase at tt, ss_cold and ff_hot, loop bench (run ``loop``, section 2).

.. figure:: img/ds_pm_load.png
   :width: 640px

   Phase margin against load capacitance from 1 pF to 1 nF, 1 kOhm kept, tt (run ``loadcap``,
   section 3).

.. figure:: img/ds_step_small.png
   :width: 640px

   Response to 100 mV steps about mid-supply in unity gain, tt (run ``slew``, section 4).

.. figure:: img/ds_step_large.png
   :width: 640px

   Response to 2 V steps from 1.5 V to 3.5 V in unity gain, tt (run ``slew``, section 4). The
   step leaves the range of section 3.2 and is shown for the slew rate only.

.. figure:: img/ds_cmrr_hist.png
   :width: 640px

   DC CMRR over 50 mismatch seeds at tt (run ``mismatch``, section 8).

.. figure:: img/ds_offset_hist.png
   :width: 640px

   Input offset over 50 mismatch seeds at tt, with the mean less and plus 3 sigma (run
   ``mismatch``, section 8).

.. figure:: img/ds_iq.png
   :width: 640px

   Quiescent supply current against supply at 27 C and against temperature at 5.0 V, tt process
   (runs ``supply_vdd`` and ``supply_temp``, section 7).

.. figure:: img/ds_psrr.png
   :width: 640px

   Power-supply rejection from VDD and from VSS against frequency, tt (run ``psrr``, section 5).

.. figure:: img/ds_noise.png
   :width: 640px

   Input-referred noise density from ``.noise``, tt, including the 50 Ohm source (run ``noise``,
   section 6). The curve stops at 10 MHz, above which the closed-loop gain falls.

The distortion curves below come from the Verilog-A model, and the crosses are points run on
the transistors with the four cells extracted at tt and ss_cold. They are drawn by tools/distortion.py
(``make distortion``) in the same run as the Distortion record in doc/runs, which names the
model bench runs that gave the parameters at each corner and holds every point. Section 8 gives
where the model holds.

.. figure:: img/ds_thd_frequency.png
   :width: 640px

   Total harmonic distortion against frequency at 1 and 2 Vpp, tt, ss_cold and ff_hot, unity
   gain into 1 kOhm || 20 pF, from the model, with the transistor points (Distortion record,
   sections 2 and 3).

.. figure:: img/ds_thd_amplitude.png
   :width: 640px

   Total harmonic distortion against amplitude at 10 kHz, from the model, with the transistor
   points (Distortion record, sections 2 and 4).

7. Layout
---------

Every cell is drawn by a Magic script from the kit's device generators, and a top script places
the four cells and wires them with metal 4 signals and metal 5 supplies. The input pair is a
common-centroid cross-quad, the four Lee devices one common-centroid array in which each
gate-sharing pair is interdigitated, and the beta multiplier's MB1 sits at the centroid of the
four MB2 units. The class-AB followers and the bias string are built from one finger size each,
fourteen fingers against two, so the ratio of 7 holds by geometry. Each sense device of the
current limit stands beside the last finger of its follower. M21 and M18 lie in their own
p-wells in one deep n-well tied to VDD, and the level shifter's DVDD inverters in their own
n-well and substrate ring. Cc is four MIM units on one metal 3 plate, with its top plates on
N1A. Dummies close every matched row and both ends of each poly resistor. The output wiring
and the supply straps are sized for the 10 mA of a short at 0.65 mA/um of metal 1 and metal 2
and 1.5 mA/um of metal 3, an estimate published by the maintainer of the open_pdks set-up for
the kit. The SkyWater SKY130 PDK documentation gives no DC current-density rule, and the
estimate names no temperature, so the wiring is not checked against a rule at 85 C.

The table gives the figures of each drawn cell and of the whole amplifier from their own
sign-off configurations, run on a clean clone of commit 85b74f5 beside the sign-off run that
the README names in section 2.1. DRC covers the
kit's KLayout deck and Magic's full rules (antenna and density rules are not run), and LVS
matches each layout to its schematic netlist. Every row and planted fault of these
configurations passed.

.. list-table::
   :header-rows: 1
   :widths: 18 16 14 14 38

   * - Cell
     - Area (um2)
     - Wiring (fF)
     - LVS
     - Signed-off row on the extraction
   * - sb_core
     - 11297
     - 1413
     - 16 devices, 7 ports
     - open-loop gain 64.00 dB at worst (ff_hot), at least 60
   * - sb_bias
     - 3480
     - 384
     - 31 devices, 8 ports
     - start-up 0.112 us at worst (ss_cold, 1 us ramp), at most 50
   * - sb_output
     - 8548
     - 1122
     - 21 devices, 7 ports
     - swing gain 65.15 dB at worst (ff_hot at 4.5 V, -40 C), at least 50
   * - sb_comp
     - 1447
     - 108
     - 5 devices, 3 ports
     - phase margin 90.1 degrees at worst (ff_hot), at least 50
   * - slope_buffer
     - 32586
     - 3220
     - 73 devices, 7 ports
     - phase margin 82.3 degrees and gain margin 11.09 dB at worst (ff_hot and ss_cold), with
       the whole amplifier extracted as one

The cells are simulated from their extractions in every other figure of this datasheet, each
cell extracted on its own. Only the phase and gain margins of the last row include the
top-level wiring, which adds 193 fF to the 3027 fF of the cells.

.. figure:: img/slope_buffer_layout.png
   :width: 640px

   Layout of the whole amplifier, 294.5 um by 110.7 um. sb_comp is above the core, sb_output
   to its right and sb_bias below sb_output.

8. Behavioural model
--------------------

The Verilog-A model veriloga/slope_buffer.va has the pins of section 2 and is compiled by
OpenVAF (``make model``). It is continuous in time and follows the signal path. The table
gives its blocks and the parameters that each takes from the block simulations.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Block
     - Equation
     - Parameters
   * - Input pair
     - I(N1A) - I(N1B) = itail tanh(gm1 Vid / itail)
     - itail, gm1
   * - Lee load
     - conductance g1dm to the difference and g1cm to the mean of the Lee nodes, capacitance c1
     - g1dm, g1cm, v1, c1
   * - Followers
     - FA = N1A - vf with gain af and one pole
     - af, vf, ff
   * - Second stage
     - I(X) = i2 tanh(gm2 (FA - FB) / i2), half of it through the mirror pole, into gx and cx,
       with soft limits dxhigh below VDD and dxlow above VSS
     - i2, gm2, fm, gx, vx0, cx, dxhigh, dxlow
   * - Compensation
     - Cc in series with Rz from X to N1A
     - cc, rz
   * - Output
     - source and sink followers of square law about the rest current, offset vs0 from X, each
       bounded by M21 or M22 with X at its limit and capped by the current limit
     - iqo, vovn, vovp, vs0, goo, cout, k21, vt21, k22, vt22, isc_source, isc_sink
   * - Supply
     - the rest of the quiescent current
     - iq
   * - Enable
     - a state that follows EN above enshare DVDD (with DVDD above 0.8 V) with the time constant
       tauen; every current scales with it, and ioff is drawn in power-down
     - enshare, tauen, ioff

The parameters are not stored. The model bench of the sign-off configuration simulates the
blocks at the corner of the run (the four cells extracted),
writes the parameters into its run folder and compares the model with the transistors in the
loop fixture. It prints the difference of their open-loop DC gains, for which the
specification allows 2 dB, and the larger difference of OUT's limits with IN at each rail, for
which the project allows 50 mV, and the relative difference of the wake-up times, for which
the project allows 0.25. enshare and tauen come from a block simulation of sb_bias loaded by the
other cells, with EN swept and then stepped, and ioff from the operating point with EN low. The
model's shut-down follows the same time constant and is slower than the transistors'. The
Distortion record, section 1, lists the parameters and the
bench figures at tt, ss_cold and ff_hot. In its run on commit 30256ac, with the four cells
extracted, the gain difference is at most 1.12 dB (ff_hot) and the limits differ by at most
12.2 mV.

The model carries the distortion curves of section 6. The Distortion record, section 2, sets it
beside the transistors with the four cells extracted at 1, 2 and 2.5 Vpp at 10 kHz and 1 Vpp at
100 kHz, at tt and ss_cold. Where OUT clips, the model's THD lies within 0.2 dB of the
transistors'. Inside the output range it is optimistic. At 1 Vpp it lies within 2 dB of the
transistors at ss_cold and at 100 kHz, but at 10 kHz at tt it gives -101.4 dB against -91.9 dB,
where the transistors' second harmonic is -92.1 dBc against the model's -106.0 dBc, and at 2 Vpp
-92.7 dB against -80.0 dB, because near
the low limit GP approaches VSS and the string shortens, which lowers the loop gain of the
transistors and which the model leaves out. Short-circuit currents of the model lie within
3 % of the transistors at tt and ss_cold and 13 % low on the source side at ff_hot (a copy of
the short bench run on the model before the cells other than the core were drawn, not
committed).
