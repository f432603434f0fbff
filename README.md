# slope-buffer

slope-buffer is a 5 V class-AB unity-gain buffer for SKY130 mixed-signal chips. It drives
1 kOhm || 20 pF returned to mid-supply with at least 60 dB of open-loop gain, from 4.5 to
5.5 V over -40 to 85 C. The input pair works into a Lee load, cross-coupled and
diode-connected PMOS whose conductances cancel for differential signals and add for common
mode, which gives high differential gain and a high CMRR from one stage. Every device is a
g5v0d10v5 transistor, a res_high_po resistor or a cap_mim_m3_1 capacitor of the kit. Every
cell of the amplifier is drawn in Magic and assembled into one layout, every figure of the
sign-off is simulated with the four cells extracted from their layouts, and the phase and gain
margins are signed off again on the whole amplifier extracted as one. A Verilog-A model takes its parameters from block
simulations at the corner of use and carries the long distortion sweeps. An enable pin EN
from 1.8 V logic switches the amplifier off, with OUT high-impedance and under 1 uA drawn, and
wakes it again within a microsecond. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## 1. Block diagram

The signal passes five blocks. Source followers drop the Lee nodes by one Vgs into a
mirror-loaded second stage, whose output X drives a diode bias string and the gates of a
common-drain push-pull output. A constant-gm beta multiplier with a start-up circuit biases
every block, and the Miller capacitor with its series resistor runs from X back to the Lee
node N1A. A level shifter in sb_bias takes EN from the DVDD domain to the VDD domain, and its
outputs EN_H and ENB_H drive the switches that turn the bias off and make OUT high-impedance.

```
             +--------------------------- sb_core (drawn) -----------------------------+
  INP  ----->| M1/M2 pair --> N1A,N1B --> M7/M8 followers --> M11/M12 pair --> X        |---+--> sb_output --> OUT
  INN  ----->| (own p-well)   Lee load M3..M6   (deep n-well)   mirror M13/M14           |   |   string M18..M20,
             +------------------------------------^--------------------------------------+   |   followers M21 (deep n-well), M22
                                                  |  N1A     sb_comp (Cc, Rz)       X         |
                                                  +--------------||---/\/\---------------------+
  sb_bias (beta multiplier K = 4, start-up) --> NB, PB to every current source
  EN, DVDD --> sb_bias level shifter --> EN_H, ENB_H to the bias switches and to sb_output
```

The top level (spice/slope_buffer.spice, hand-written SPICE) instantiates four xschem leaf
cells. The schematics in xschem/ are the sources and are edited in xschem. Each device
carries the reason for its size in a note beside it. `make netlist` writes the netlists to
build/xschem and checks each port line against the cell's symbol. Every cell is also drawn by
a Magic script in layout/, and layout/slope_buffer.tcl assembles the four (section 3).

| Cell      | Ports                              | Contents |
|-----------|------------------------------------|----------|
| sb_bias   | VDD VSS DVDD EN NB PB EN_H ENB_H   | beta multiplier, 10 uA a branch, R_B of res_high_po, start-up; EN level shifter (two inverters on DVDD, latch on VDD) and the power-down switches MD1 to MD5, and MD6, which matches MD3 |
| sb_core   | VDD VSS INP INN NB N1A X           | input pair and tail, Lee load, followers and sinks, second stage |
| sb_output | VDD VSS X OUT NB EN_H ENB_H        | string follower M18, string diode M19, sink M20 (40 uA), bypass CF (2 pF), push-pull followers M21 and M22 at 7 times the string (fourteen fingers against two of the same unit), output current limit M23 to M30 with RL1 and RL2, pass gate M31 and M32 from X to the follower gates XG, power-down switches M33 to M35 |
| sb_comp   | X N1A VSS                          | Miller capacitor Cc (1.69 pF at tt) in series with Rz (res_high_po, 2.12 kOhm at tt) |

| Port | Function |
|------|----------|
| VDD  | supply, 4.5 to 5.5 V |
| VSS  | ground |
| DVDD | logic supply that EN refers to, 1.62 to 1.98 V |
| EN   | enable, active high from DVDD logic; low switches the amplifier off and leaves OUT high-impedance |
| INP  | non-inverting input |
| INN  | inverting input, tied to OUT for a buffer |
| OUT  | output, 1 kOhm || 20 pF to mid-supply |

The pictures below are drawn from the committed schematics by `make schematic-images`.

![sb_bias schematic](doc/img/sb_bias_schematic.png)

![sb_core schematic](doc/img/sb_core_schematic.png)

![sb_output schematic](doc/img/sb_output_schematic.png)

![sb_comp schematic](doc/img/sb_comp_schematic.png)

### 1.1 Views

Every view of the IP is built from source by a make target. The circuit has no logic, so it
has no logic bench, no gate-level netlist and no OpenROAD flow.

| View | Source | Built by | Output |
|------|--------|----------|--------|
| Schematic | xschem/sb_bias.sch, sb_core.sch, sb_output.sch, sb_comp.sch (edited in xschem) | `make schematic-images` | doc/img/sb_*_schematic.png |
| Symbol | xschem/*.sym | (committed) | |
| Netlist | the schematics and the hand-written top level spice/slope_buffer.spice | `make netlist` | build/xschem/*.spice |
| Layout script | layout/sb_bias.tcl, sb_core.tcl, sb_output.tcl, sb_comp.tcl and the top assembly slope_buffer.tcl (Magic), with layout/draw.tcl | `make layout` | build/layout/*.gds |
| Top-level schematic netlist | spice/slope_buffer.spice and the four cell netlists, for LVS of the whole amplifier | `make layout` | build/top/slope_buffer.spice |
| Extracted netlist | the GDS of a cell or of the whole amplifier | `signoff extract signoff/CELL.toml CELL` (and every `signoff run`) | build/extracted/CELL.spice |
| Model | veriloga/slope_buffer.va | `make model` (OpenVAF) | build/veriloga/slope_buffer.osdi |
| Model parameters | benches/model.py with the decks in benches/model | the model bench in `signoff run`, or `signoff sim signoff/slope_buffer.toml model` | parameters.inc in the bench's run folder |
| Datasheet | doc/datasheet.rst | `make datasheet-runs`, `make datasheet-plots` | doc/img/ds_*.png and the included tables |

## 2. Results

### 2.1 Amplifier sign-off

The table below is spec/table.md of `signoff run signoff/slope_buffer.toml` on a clean clone
of commit 85b74f5, run as CI runs it, beside the five drawn-cell configurations. The clone had
no lock beside it, so the lock check was not applicable there. All four cells are simulated as extracted from their layouts
(capacitance only, `parasitics = "c"` on each [[cell]]), each cell extracted on its own, so
the wiring between the cells is left out here. The whole amplifier extracted as one, with that
wiring, is signed off in section 2.2. The corners are tt (5.0 V, 27 C, DVDD 1.8 V), ss_cold (ss,
4.5 V, -40 C, high R and C, DVDD 1.62 V) and ff_hot (ff, 5.5 V, 85 C, low R and C, DVDD 1.98 V),
and rows with samples use 50 fixed mismatch seeds at tt. The rows on the gain margin, the phase
margin over the output range, the short circuit, the output current over the output range and
through power-up, the Lee ratio, the model's limits and wake-up, and the power-down are the
project's own. The three model rows compare the Verilog-A model with the transistors
(section 8).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain at mid-supply, every corner | at least 60 | 64.013 | dB | ff_hot | 64.013 | 69.64 | met |
| Phase margin of the unity-gain loop, every corner | at least 50 | 82.6 | deg | ff_hot | 82.6 | 89.415 | met |
| DC CMRR at mid-supply common mode, worst mismatch seed | at least 75 | 110 | dB | tt sample 39 | 110 | 156.38 | met |
| Input offset, mean plus and minus 3 sigma, before trim | at least -9, at most 9 | -6.5347 | mV | tt, 3sigma of 50 samples | -6.5347 | 5.9354 | met |
| First stage up and down differential sweep, largest input-referred gap between the two curves, every seed | at most 100 | 2.6376 | uV | tt temp=-40 sample 3 | 1.0491 | 2.6376 | met |
| Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner | at most 50 | 0.11106 | us | ss_cold ramp_us=1 | 0 | 0.11106 | met |
| Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C | at least 50 | 65.121 | dB | ff_hot temp=-40 vdd=4.5 | 65.121 | 66.197 | met |
| Quiescent supply current at typical | at most 0.75 | 0.47356 | mA | tt | 0.47356 | 0.47356 | met |
| 1 V step, up and down, settling to within 10 mV, at typical | at most 2 | 0.19897 | us | tt | 0.19897 | 0.19897 | met |
| Largest \|OUT - IN\| on a 1 Vpp 10 kHz sine about mid-supply, every corner | at most 10 | 1.274 | mV | ss_cold | 1.1557 | 1.274 | met |
| \|model - transistors\| open-loop DC gain, every corner | at most 2 | 1.1157 | dB | ff_hot | 0.010798 | 1.1157 | met |
| Share of seeds with CMRR of 90 dB or more; at least half puts the median seed at 90 dB | at least 0.5 | 1 |  | tt, mean of 50 samples | 1 | 1 | met (stretch) |
| Gain-bandwidth, every corner | at least 4 | 4.6608 | MHz | ss_cold | 4.6608 | 7.6598 | met (stretch) |
| Lowest gain margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner | at least 10 | 11.119 | dB | ss_cold | 11.119 | 11.6 | met |
| Lowest phase margin of the unity-gain loop with OUT at mid-supply and 0.5 V below and above it, every corner | at least 50 | 82.152 | deg | ff_hot | 82.152 | 88.41 | met |
| Own output current into a 0.5 Ohm short to either rail, larger side, last 10 us of 20 us, every corner | at most 10 | 5.6024 | mA | ff_hot | 4.4171 | 5.6024 | met |
| Largest excursion of X, GP, SM and OUT beyond either rail, during a short and after release, every corner | at most 0.3 | 0.062179 | V | tt | 0.056257 | 0.062179 | met |
| Largest current driven in IN's direction into a source that forces OUT from VSS to VDD, IN at VDD and at VSS, at the corner's supply and at 2 V, every corner | at most 10 | 6.6419 | mA | ss_cold | 5.3889 | 6.6419 | met |
| Largest 10 us mean of the output current into a 0.5 Ohm short to either rail while VDD ramps in 1 us and in 1 ms, IN at 0.55 VDD, every corner | at most 10 | 5.4121 | mA | ff_hot | 5.2057 | 5.4121 | met |
| Lee cross to self conductance from the core block simulation, every corner; at 1 the first stage latches | at most 0.95 | 0.89485 |  | ss_cold | 0.89378 | 0.89485 | met |
| Largest \|model - transistors\| of OUT's low and high limits with IN at each rail, every corner | at most 50 | 12.216 | mV | ff_hot | 1.2389 | 12.216 | met |
| \|model - transistors\| / transistors of the wake-up time, IN at 0.55 VDD, every corner | at most 0.25 | 0.19978 |  | ff_hot | 0.020484 | 0.19978 | met |
| VDD and DVDD current together in power-down, every corner | at most 1 | 0.0058178 | uA | ff_hot | 0.00050456 | 0.0058178 | met |
| Current into OUT in power-down, load removed, OUT forced at nine levels from 0.5 V inside VSS to 0.5 V inside VDD, largest, every corner | at most 1 | 0.00066029 | uA | ff_hot | 6.6532e-05 | 0.00066029 | met |
| EN rising until OUT stays within 10 mV of IN, IN at 0.55 VDD, after 1 us and 100 us off, every corner | at most 10 | 0.29266 | us | ss_cold off_us=100 | 0.22878 | 0.29266 | met |
| EN falling until the VDD current is under 10 uA, every corner | at most 10 | 0.067041 | us | ss_cold off_us=1 | 0.062454 | 0.067041 | met |
| VDD current after a ramp of 1 us and 1 ms with DVDD and EN at zero, EN_H, ENB_H and GP at their off rails and no current in OUT, every corner | at most 1 | 0.0058874 | uA | ff_hot ramp_us=1 | 0.001037 | 0.0058874 | met |
| EN level as a share of DVDD where the amplifier switches on in a slow sweep, every corner | at least 0.3, at most 0.7 | 0.46396 |  | ss_cold | 0.46396 | 0.46744 | met |
| EN level as a share of DVDD where the amplifier switches off in a slow sweep, every corner | at least 0.3, at most 0.7 | 0.42537 |  | ss_cold | 0.42537 | 0.46921 | met |

The run's verdict was `SIGNOFF PASS`: every row passed, and each of the five planted faults
failed its row as it must: the start-up device's gate tied to its source and the start-up held
off while enabled (wake_up, no wake-up in five of the six runs), the Lee ratio written the wrong
way round (lee_ratio, 1.10; model_clip, 1.96 to 3.07 V), and the current limit's sense diodes
and mirrors at their old width of 2 um (short_range, 10.9 to 13.4 mA over the three corners).
The first of these failed the startup row while the bias was simulated from its schematic. The
drawn bias starts without its start-up device through its wiring on a supply ramp, but not
after a power-down (design notes, section 53). At ff_hot after 100 us off, both start-up faults
let the bias start late through leakage, and the amplifier woke in 5.4 and 6.2 us.

The loop, short and model figures at each corner come from the same run (values.csv). The gain
and phase margins are the lowest of the three loop points.

| Figure                    | tt     | ss_cold | ff_hot | Unit |
|---------------------------|-------:|--------:|-------:|------|
| Open-loop DC gain         | 67.04  |   69.64 |  64.01 | dB   |
| Phase margin, mid-supply  | 86.3   |    89.4 |   82.6 | deg  |
| Phase margin, range       | 85.4   |    88.4 |   82.2 | deg  |
| Gain margin, range        | 11.38  |   11.12 |  11.60 | dB   |
| Gain-bandwidth            | 5.87   |    4.66 |   7.66 | MHz  |
| Tracking error            | 1.16   |    1.27 |   1.23 | mV   |
| Short-circuit current     | 4.42   |    4.60 |   5.60 | mA   |
| Current, OUT forced       | 5.41   |    6.64 |   5.39 | mA   |
| Current, power-up shorted | 5.21   |    5.31 |   5.41 | mA   |
| Excursion beyond a rail   | 0.062  |   0.058 |  0.056 | V    |
| Model gain difference     | 0.082  |   0.011 |  1.116 | dB   |
| Model limit difference    | 1.70   |    1.24 |  12.22 | mV   |
| Model wake-up difference  | 0.088  |   0.020 |  0.200 |      |
| Lee cross to self ratio   | 0.8946 |  0.8949 | 0.8938 |      |

The gain-bandwidth is lowest with slow transistors at 85 C and high R and C, 4.13 MHz at
4.5 V, a crossing of section 2.3 that the sign-off corners leave out. The Miller capacitor
was made smaller and the second-stage mirror faster for it (design notes, section 57). The quiescent row binds at
typical only, 0.474 mA at tt. It rose by about 11 uA when the output stage was re-sized to whole
unit fingers (design notes, section 48). The crossings record of section 2.3 gives the supply
current at the other corners.

### 2.2 Drawn cells and the whole amplifier

Each drawn cell has its own configuration of kind analog, with its locked row run on its
extraction while the other cells come from their schematics, and slope_buffer_drawn.toml
judges the whole amplifier as one layout, top-level wiring included. Run beside the main
configuration on the clean clone of commit 85b74f5 (section 2.1), every one ended `SIGNOFF PASS`, with zero DRC errors in the KLayout deck and in Magic's full rules
(antenna and density rules are not run), an LVS match and its planted layout fault caught by
LVS. The areas and wiring are in section 3.

| Configuration | LVS | Row on the extraction | tt | ss_cold | ff_hot | Layout fault |
|---------------|-----|-----------------------|---:|--------:|-------:|--------------|
| sb_core.toml | 16 devices, 7 ports | open-loop gain, at least 60 dB | 67.03 | 69.65 | 64.00 | Lee cross gate straps swapped |
| sb_bias.toml | 31 devices, 8 ports | start-up after a 1 us ramp, at most 50 us | 0.087 | 0.112 | 0.066 | MB2 sources on VSS, RB bypassed |
| sb_output.toml | 21 devices, 7 ports | swing gain at 4.5 V and -40 C, at least 50 dB | 65.84 | 66.18 | 65.15 | M21's p-well on VSS |
| sb_comp.toml | 5 devices, 3 ports | phase margin, at least 50 deg | 93.1 | 95.9 | 90.1 | Cc's plates swapped |
| slope_buffer_drawn.toml | 73 devices, 7 ports | phase margin, at least 50 deg | 86.1 | 89.2 | 82.3 | INP and INN swapped at the pins |
| slope_buffer_drawn.toml | | gain margin over the range, at least 10 dB (project row) | 11.35 | 11.09 | 11.57 | |

The start-up after a 1 ms ramp is 0 us at every corner. With the whole amplifier extracted as
one, the phase margin and the gain margin lie within 0.4 degrees and 0.03 dB of the figures of
section 2.1, so the top-level wiring moves neither.

### 2.3 Crossings

`make crossings` runs the shortest benches once at the crossings of the specification's ranges
in the table below, ten that the three sign-off corners leave out and ss_cold and ff_hot again:

| Transistors | Temperature | Supply and passives |
|-------------|-------------|---------------------|
| ss | -40 C | 4.5 V with R and C high (ss_cold), 5.5 V with R and C high, 4.5 V with R and C low |
| ss | 85 C | 4.5 V and 5.5 V, R and C high |
| ff | 85 C | 5.5 V with R and C low (ff_hot), 4.5 V with R and C low, 5.5 V with R and C high |
| sf and fs | -40 C | 4.5 V, R and C nominal |
| sf and fs | 85 C | 5.5 V, R and C nominal |

Fast transistors at -40 C, slow transistors at 85 C with low R and C, and typical transistors
away from 5.0 V and 27 C are not run. The offset, lee and supply benches also run on their 50
seeds at ss_cold and ff_hot, and the two current-limit benches (short and short_range) on 20
seeds at tt. Each crossing runs with the DVDD of its process corner, so the level shifter's
hardest pairings are among them: VDD 5.5 V with DVDD 1.62 V at ss and -40 C, and VDD 4.5 V with
DVDD 1.98 V at ff and 85 C. The crossings record in doc/runs holds every table. In the run on
commit 3d60585, with the four cells extracted, every binding row and every project row was met
at each of these crossings, the power-down rows among them, and so was the stretch
gain-bandwidth, 4.13 MHz at lowest (ss, 4.5 V, 85 C, high R and C). The lowest gain margin over
the output range was 10.33 dB (ss, 4.5 V, -40 C, low R and C), the lowest phase margin over the
range 81.4 degrees, the short-circuit current 3.78 to 6.51 mA, the current into OUT forced over
its range at most 8.77 mA and through power-up into a short at most 7.72 mA (both sf, 4.5 V,
-40 C), and the largest excursion beyond a rail 0.112 V. At the two level-shifter pairings the
EN thresholds were 0.426 to 0.469 of DVDD, the wake-up at most 0.282 us, the shut-down at most
0.066 us and the power-down current at most 0.0044 uA. On the 20 seeds at tt the worst seed gave
4.69 mA into a short, 5.69 mA into OUT forced and 5.46 mA through power-up, against 4.42, 5.41
and 5.21 mA without mismatch. One figure lies past a limit
that the specification does not apply there: the supply current at ff_hot (0.825 mA, and
0.761 mA at ff, 4.5 V, 85 C, against the typical limit of 0.75 mA). It stands in
signoff/pending with its figures.

The supply current over the 50 seeds in the same run is given below, with the run without
mismatch as nominal.

| Corner  | Nominal (mA) | Least (mA) | Mean (mA) | Greatest (mA) |
|---------|-------------:|-----------:|----------:|--------------:|
| ss_cold | 0.265 | 0.227 | 0.260 | 0.301 |
| ff_hot  | 0.825 | 0.766 | 0.817 | 0.875 |

### 2.4 Output short circuit

A current limit in sb_output (sense copies of M21 and M22, whose mirrored current on a poly
resistor turns on a clamp at X or at GP) holds the output current near 5 mA into a short to
either rail, with OUT forced anywhere between the rails, and while the supply ramps up into a
short. The sense diodes M24 and M28 are 20 um wide, so their drop stays near a threshold and the
sense copies stay saturated up to the top of the range (design notes, section 47). The figures
below come from the short and short_range benches in the sign-off run of section 2.1 (commit
85b74f5, the four cells extracted). The range
figure is the largest of the sweeps at the corner's supply and at 2 V, and the power-up figure
the largest 10 us mean over ramps of 1 us and 1 ms. The datasheet, section 4.3, gives more.

| Figure | tt | ss_cold | ff_hot |
|--------|---:|--------:|-------:|
| Own current, short to VSS (mA) | 4.23 | 4.08 | 5.60 |
| Own current, short to VDD (mA) | 4.42 | 4.60 | 4.46 |
| OUT forced over its range, sourced (mA) | 5.41 | 6.64 | 5.37 |
| OUT forced over its range, sunk (mA) | 5.21 | 5.31 | 5.39 |
| Power-up into a short to VSS (mA) | 4.36 | 4.81 | 5.37 |
| Power-up into a short to VDD (mA) | 5.21 | 5.31 | 5.41 |
| Largest excursion beyond a rail (V) | 0.062 | 0.058 | 0.056 |

### 2.5 Output range and gain margin over it

OUT with IN driven to each rail, on the transistors with the four cells extracted, comes from
the model bench runs of the distortion record (section 1 of the record, `make distortion` on
commit 30256ac). The model's limits lie within 12.2 mV of these.

| Figure | tt | ss_cold | ff_hot |
|--------|---:|--------:|-------:|
| OUT with IN at VSS (V) | 1.324 | 1.408 | 1.408 |
| OUT with IN at VDD (V) | 3.924 | 3.369 | 4.466 |

The loop bench runs at OUT = mid-supply and 0.5 V below and above it. The gain margin row is the
lowest of the three points and phase_margin_range the lowest phase margin. Before the string
current was raised and CF added, the point 0.5 V below mid-supply gave 8.57 dB at ff, 4.5 V,
-40 C and 9.99 dB at tt (design notes, section 35). Section 2.1 gives the figures of the sign-off
run at the three corners and section 2.3 those of the crossings, 10.33 dB at worst.

### 2.6 Power-down

EN low turns the bias off through the switches in sb_bias and holds the follower gates of
sb_output off, so OUT is high-impedance. The figures come from the sign-off run of section 2.1,
with the four cells extracted. The wake-up runs from EN rising until OUT stays within 10 mV of IN at 0.55 VDD,
and the shut-down from EN falling until the VDD current stays under 10 uA.

| Figure | tt | ss_cold | ff_hot | Limit |
|--------|---:|--------:|-------:|------:|
| Supply current in power-down, VDD and DVDD (uA) | 0.0009 | 0.0005 | 0.0058 | 1 |
| Current into OUT forced from 0.5 V inside VSS to 0.5 V inside VDD (uA) | 0.0002 | 0.00007 | 0.0007 | 1 |
| Wake-up after 1 us off (us) | 0.258 | 0.285 | 0.229 | 10 |
| Wake-up after 100 us off (us) | 0.262 | 0.293 | 0.238 | 10 |
| Shut-down (us) | 0.065 | 0.067 | 0.062 | 10 |
| VDD current with DVDD and EN at zero, 1 us ramp (uA) | 0.0053 | 0.0018 | 0.0059 | 1 |
| EN threshold rising, share of DVDD | 0.466 | 0.464 | 0.467 | 0.3 to 0.7 |
| EN threshold falling, share of DVDD | 0.463 | 0.425 | 0.469 | 0.3 to 0.7 |

The mode changes that the review of the power-down worked through (EN toggled during a supply
ramp, a 100 ns EN pulse, EN high with DVDD absent, DVDD above VDD, a short at OUT while
disabled) are in the design review document, section 1 (E1 to E6), with their runs. The
switches and the level shifter hold the whole supply from gate to source in one of their
states, at most 5.5 V. That is the top of the range in which the kit's models are valid, with no
margin, and above the 5 V of the device class (datasheet, section 3.1, and E6). At each rising
edge of EN, EN_H is coupled below VSS for a few nanoseconds, and M34, M35, MD2 and ML1P then
hold more than 5.5 V from gate to source, outside the range in which the models are valid. On wake-up OUT
overshoots IN by up to 0.57 V for about 25 ns as the bias starts (E7, plot in section 6, figures
read from the enable bench's waveforms of the same run), which stands open in signoff/pending.

## 3. Layout

Every cell is drawn by its own Magic script in layout/ (sb_bias.tcl, sb_core.tcl,
sb_output.tcl, sb_comp.tcl) from the kit's device generators, with explicit wires and no
router, and layout/slope_buffer.tcl places the four drawn cells and wires them. The scripts
share the small drawing helpers of layout/draw.tcl. `make layout` writes build/layout/CELL.gds
for each cell and build/layout/slope_buffer.gds for the whole amplifier. The picture comes from
`make layout-image`.

![Whole amplifier](doc/img/slope_buffer_layout.png)

The core sets the frame. sb_comp sits above it, with its N1A landing over the core's N1A line,
so that N1A rises 6.6 um on metal 4 to Cc and X rises from the core's X line and turns 14 um to
Rz. The Miller path stays over the core, more than 100 um from OUT, which leaves sb_output at its
right edge, and metal 4 guard lines tied up to the VDD strap run beside both rising lines. sb_output stands to the right of the core with its top in line with sb_comp's, and
sb_bias lies under sb_output, so EN_H and ENB_H run straight up the 5 um gap beside the core to
sb_output's landings. Signals between cells run on metal 4, with metal 3 where one must cross
another, and both supplies on metal 5: VSS up the left side, over sb_comp, along the core's
bottom and between sb_output and sb_bias, VDD along the core's top and down the right side to
sb_bias. The straps that carry the output stage's short-circuit current are 8 um wide, for
10 mA at the 1.5 mA/um taken for metal 3, and OUT leaves on a 7 um metal 3 sheet. INP and INN
leave on the left edge, DVDD and EN on the bottom edge, and every port is labelled on metal in
the top cell.

The table gives the contents and size of each cell. The areas and wiring capacitances are the
figures CELL.area_um2 and CELL.wiring_fF of `signoff run` on each configuration, in the runs of
section 2.2 on the clean clone of commit 85b74f5.

| Cell | Contents | Size (um) | Area (um2) | Wiring (fF) |
|------|----------|-----------|-----------:|------------:|
| sb_core | see section 3.1 | 155.5 x 72.7 | 11297 | 1413 |
| sb_bias | MB1 at the centroid of the four MB2 units in one row D 2A 2B 1 2C 2D MS3 D; MB3 and MB4 as D 4 3 3 4 4 3 3 4 D, and their source switches MD3 and MD6 alike; RB as one 68 um strip between two dummy strips in a substrate ring; the level shifter's DVDD inverters in their own n-well and substrate ring, apart from the VDD well | 113.0 x 30.8 | 3480 | 384 |
| sb_output | M21 as fourteen 7 um fingers with the sense finger M23 beside the last one, in a p-well on OUT; M18 as two such fingers in its own p-well on SM, both in one deep n-well on VDD; M22 as fourteen 35 um fingers with M27 beside the last, in an n-well on OUT; M19 as two such fingers in an n-well on SM; the sense mirrors as D A B B A D; CF of 31 x 31 um; RL1 and RL2 | 125.7 x 68.0 | 8548 | 1122 |
| sb_comp | Cc as four MIM units of 14.4 um on one metal 3 plate (RZ), top plates on N1A; Rz between two dummy strips in a substrate ring | 42.8 x 33.8 | 1447 | 108 |
| slope_buffer | the four cells, metal 4 signal wiring and metal 5 supplies | 294.5 x 110.7 | 32586 | 3220 |

The extracted capacitance of the main nets of the whole amplifier is given below, summed over
every capacitor on the net in build/extracted/slope_buffer.spice of `signoff extract
signoff/slope_buffer_drawn.toml slope_buffer` on commit 85b74f5. The cells' own wiring sums to
3027 fF, so the top-level wiring and the coupling between cells add 193 fF.

| Net | Total (fF) | Of it to VDD (fF) | Of it to VSS (fF) |
|-----|-----------:|------------------:|------------------:|
| N1A | 386.4 | 206.9 | 16.0 |
| N1B | 281.3 | 199.9 | 0.0 |
| X   |  54.1 |  15.8 | 21.5 |
| RZ  | 104.3 |   0.5 | 22.4 |
| OUT | 543.2 | 110.2 | 357.9 |
| GP  | 210.4 |   2.7 | 57.3 |
| SM  | 193.7 |  19.3 | 68.0 |
| NB  | 146.8 |  36.5 | 70.3 |
| EN_H  |  62.6 |  7.8 | 29.9 |
| ENB_H |  79.0 | 14.6 | 32.3 |
| INP |  16.2 |   1.1 |  5.1 |
| INN |  17.0 |   0.6 |  5.7 |

Of N1A's total, 81 fF lies across Cc to RZ. It is the metal 4 over each Cc unit's plate contact,
which Magic counts as metal 4 over metal 3 while the kit's capacitor model already holds it
(design notes, section 49).

### 3.1 Core

The core's floorplan is mirror-symmetric about a vertical axis between the N1A and N1B halves.

| Region | Contents |
|--------|----------|
| Top, one n-well | the Lee load as four rows A, B, B, A of 1.6 um by 6 um units, 10 diode and 9 cross units a row interdigitated, so M3, M4, M5 and M6 share one centroid and the 0.9 ratio is 18 to 20 units; below it the mirror M13/M14 as D A B B A A B B A D |
| Middle, one deep n-well | three isolated p-wells: the M1/M2 cross-quad in the TAIL well, and M7 and M8 in their own wells as mirror images, each a row D A A A A D at 1.5 um pitch with dummies tied to the source and p-well, each well ringed by its taps |
| Bottom, substrate | the NB current sources as D M15 M15 M9 M9 M16 M16 M10 M10 M15 M15 D, and the stage-2 pair M11/M12 as D A B B A D |

Dummies close every matched row. Metal 1 carries the device stripes and taps, metal 2 one
track a net over each row and the gate straps, and metal 3 the verticals, which are placed as
mirror images. The FA and FB routes to the second-stage pair are mirror images too, so both
verticals run down to the lower gate track and both straps reach the far outer unit. The table
gives the extracted capacitance of the main nets, summed from build/extracted/sb_core.spice of
`signoff extract signoff/sb_core.toml sb_core` on commit 85b74f5.

| Net | Total (fF) | Of it to VDD (fF) |
|-----|-----------:|------------------:|
| N1A | 284.8 | 200.3 |
| N1B | 278.5 | 197.4 |
| FA  |  47.6 |  29.4 |
| FB  |  47.7 |  29.4 |
| TAIL|  73.9 |  53.8 |
| XM  |  26.7 |  12.8 |
| X   |  18.7 |   6.5 |

N1A and N1B couple to each other by 73.1 fF and FA and FB by 0.65 fF, and 688 fF of the total
lies between VDD and VSS (well junctions).

## 4. Set-up and use

The project needs make, git, patch, Python 3 with numpy, scipy, pytest and matplotlib
(installed by make from requirements.txt), ngspice, xschem, Magic, Netgen and KLayout (the
sign-off runs DRC and LVS with them), OpenVAF for the model, xvfb-run for the schematic pictures only, the sky130A
PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the
specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failure stands in signoff/pending.

On a fresh machine two commands do all set-up:

| Command        | What it does |
|----------------|--------------|
| `make typical` | the main job: installs the Python packages, netlists the cells, draws every cell and the whole amplifier and runs every bench at tt through `signoff sim`, then prints the table of rows (build/typical.md) |
| `make test`    | installs the Python packages, netlists the cells and runs the tests (pytest) |

Other targets are listed below. Those marked as records write a file in doc/runs and are run
outside CI.

| Target                  | What it does |
|-------------------------|--------------|
| `make layout`           | draws every cell and the whole amplifier with the scripts in layout/ in Magic (build/layout/*.gds) |
| `make layout-image`     | the layout pictures doc/img/sb_core_layout.png and doc/img/slope_buffer_layout.png, with KLayout |
| `make signoff`          | `signoff run` of signoff/slope_buffer.toml, every row at every corner, with the planted fault |
| `make crossings`        | record: the shortest benches at the crossings of the ranges that section 2.3 lists, and the mismatch rows at ss_cold and ff_hot (crossings record) |
| `make lee-latch`        | record: the lee bench on copies with the Lee cross devices at 1.1 and 1.02 times the diodes (lee latch record) |
| `make dead-bias`        | record: the start-up fault planted in a copy and every bench run at ss_cold (dead-bias record) |
| `make optable`          | operating-point tables at tt and ss_cold (doc/runs/) |
| `make plots`            | the plots of section 6, from the runs of `make typical` |
| `make netlist`          | netlists the xschem cells into build/xschem and checks each port line against the cell's symbol |
| `make model`            | compiles veriloga/slope_buffer.va with OpenVAF into build/veriloga |
| `make distortion`       | record: THD of the model over frequency and amplitude at three corners, one point on the transistors (distortion record) |
| `make schematic-images` | the schematic pictures doc/img/sb_*_schematic.png, with xschem under xvfb-run |
| `make datasheet-runs`  | runs the datasheet benches of datasheet/datasheet.toml at tt (the loop also at ss_cold and ff_hot) into build/datasheet |
| `make datasheet-plots` | record: the datasheet curves doc/img/ds_*.png, the datasheet runs record and the datasheet's figure table, from build/datasheet alone |
| `make datasheet-table` | the datasheet's characteristics table from the spec tables of the run folders in TABLE_RUNS (default: that of `make signoff`) |

CI (.ci/run) builds everything from source, runs `make test`, runs `signoff run` on each
configuration in signoff/ (slope_buffer.toml, the four drawn cells' sb_bias.toml, sb_core.toml,
sb_output.toml and sb_comp.toml, and slope_buffer_drawn.toml for the whole amplifier drawn)
and prints signoff/pending.
The crossings configuration lives in crossings/, outside signoff/, so that CI does not run
it, and so does the datasheet configuration in datasheet/.

## 5. Benches

Each bench is a plain ngspice deck in benches/ that includes the top level and
benches/fixture.spice (supply ramped from zero in every transient, load of 1 kOhm || 20 pF to
mid-supply). IN is fed through 50 Ohm with 10 ns edges. The figures are computed by
benches/measure.py from the data each deck writes.

Every bench but short_range first proves the amplifier alive in the same run, with EN tied to DVDD, which
benches/fixture.spice holds at the corner's level from the start of each transient. A transient starts the supply
from zero with IN 0.3 V above mid-supply for 20 us and at mid-supply for 10 us more. OUT must
be within 20 mV of the raised IN, and the supply current less the load current must be at
least 0.2 mA at the end. Otherwise the bench prints no figure and its row fails.

| Bench   | Figures | Method |
|---------|---------|--------|
| loop    | gain_db, pm_deg, gm_db, gbw_mhz, pm_range_deg | unity-gain loop broken for AC by a series source between OUT and INN, at OUT = mid-supply and 0.5 V below and above it; gain, GBW and pm_deg at mid-supply, gm_db the lowest gain margin and pm_range_deg the lowest phase margin of the three points |
| swing   | gain_min_db | loop gain at IN = mid-supply -0.5 V and +0.5 V, only if OUT is within 10 mV of IN at both ends |
| cmrr    | cmrr_db, cmrr_over_90db, cmrr_bound | a unity servo on the differential input holds OUT at mid-supply while the common mode steps by 100 mV; a differential move under 1 nV is taken as 1 nV, so the figure is then a lower bound (160 dB) and cmrr_bound is 1; an error if OUT moves more than 1 mV |
| offset  | vos_mv | OUT - IN in unity gain at mid-supply, after a supply start |
| lee     | hysteresis_uv | open loop, a slow transient triangle of the differential input from -0.3 V to 0.3 V and back (8 s a way, about 10 mV/s near balance); largest input-referred gap between the traced up and down curves of N1A - N1B. A DC curve swept in N1A - N1B by a servo on the input gives no figure when its input turns back by more than 5 uV, which marks a latch |
| startup | t_start_us | supply ramp of 1 us or 1 ms with IN at 0.55 VDD; time from VDD at 99 % to the last exit of OUT from the 10 mV band; no figure if OUT ends out of the band |
| supply  | iq_ma | supply current averaged over the last 5 us of a supply start with IN at mid-supply |
| step    | settle_us | 1 V step up and down, the slower settling to 10 mV |
| track   | err_mv | largest OUT - IN over two periods of a 1 Vpp 10 kHz sine |
| short   | short_source_ma, short_sink_ma, short_ma, excursion_v, power_up_source_ma, power_up_sink_ma, power_up_ma | OUT shorted through 0.5 Ohm to VSS for 20 us with IN 0.5 V above mid-supply, released, then to VDD with IN 0.5 V below; VDD or VSS pin current less the quiescent current over the last 10 us of each short, the larger side, and the largest excursion of X, GP, SM and OUT beyond a rail from the first short to the end; no figure if OUT is more than 0.2 V from the shorted rail. Then four power-up runs, VDD ramped in 1 us and in 1 ms with OUT shorted to VSS and to VDD from time zero and IN at 0.55 VDD: the largest 10 us mean of the current that the amplifier drives into the short (the current in the short plus the load's share), sourced into VSS or sunk from VDD; no figure unless it still drives 1 mA at the end |
| short_range | range_source_ma, range_sink_ma, range_ma, range_at_v, range_vdd_v | OUT forced by a source held at VSS for 20 us and then swept to VDD in 200 us, with IN at VDD and then at VSS, at the corner's supply and again at 2 V; the largest current that the amplifier drives in IN's direction (into the source plus the load's share), the OUT level and VDD where the larger side peaks; no figure unless it drives 1 mA with OUT at the far rail. No supply start of its own: the current at the far rail shows the amplifier alive |
| enable  | shutdown_us, wake_up_us | EN from a 1.8 V gate through 1 kOhm falls at 40 us for off_us (1 and 100 us in the rows) and rises again, IN at 0.55 VDD; shut-down from EN falling until the VDD current stays under 10 uA, wake-up from EN rising until OUT stays within 10 mV of IN; no wake-up figure unless OUT left the band while off, and none if it ends outside it |
| power_down | shutdown_ua, leakage_ua | a supply start with EN low, VDD and DVDD currents averaged over the last 10 us; then the load removed by a switch and OUT forced in nine steps of 20 us from 0.5 V inside VSS to 0.5 V inside VDD, the largest mean current into OUT over the last 10 us of a step |
| threshold | fall_share, rise_share | EN swept from DVDD to zero in 200 us and back, IN at mid-supply; EN as a share of DVDD where the VDD current crosses half of its enabled value, on the way down and up |
| vdd_first | vdd_first_ua | VDD ramped in 1 us and 1 ms with DVDD and EN at zero, IN at 0.55 VDD; the VDD current over the last 10 us, printed only where EN_H and ENB_H are within 0.1 V of VSS and VDD, GP within 0.1 V of VDD and OUT carries under 1 uA |

The datasheet configuration adds four benches for curves that are no row of the
specification. Their figures are computed by benches/curves.py, and each bench proves the
amplifier alive first like the others.

| Bench   | Figures | Method |
|---------|---------|--------|
| loadcap | as loop | the loop bench, three points included, with the load capacitance set by `--at cload=...`, 1 kOhm kept |
| slew    | rise_ns, fall_ns, overshoot_pct, slew_up_v_us, slew_down_v_us | 100 mV and 2 V steps up and down in unity gain, 10 % to 90 % of the settled OUT step; each response, overshoot included, is read from its input edge to where the next input edge begins |
| psrr    | vdd_1khz_db, vdd_100khz_db, vss_1khz_db, vss_100khz_db | AC source in series with the amplifier's own VDD, then VSS pin, load returned to a quiet mid-supply |
| noise   | en_1khz_nv, en_100khz_nv, vn_rms_uv | `.noise` from the signal source to OUT (KLU off); the run fails on a negative or NaN device share, a 50 Ohm source off its 4kTR, or an integral off ngspice's total by more than 2 % |

## 6. Plots

The plots come from `signoff sim signoff/slope_buffer.toml BENCH --corner tt` of the loop,
step, startup and enable benches and `make plots`, on a clean clone of commit 30256ac with the
four cells extracted. The datasheet holds the other curves.

![Loop gain at tt](doc/img/bode_tt.png)

![1 V steps at tt](doc/img/step_tt.png)

![Start-up from a 1 us supply ramp at tt](doc/img/startup_tt.png)

![Wake-up after 100 us off at tt](doc/img/wake_tt.png)

## 7. Operating points

The tables below come from `make optable` (tools/optable.py), an ngspice operating point of
the schematic netlists of the four cells, without wiring, in unity gain with IN at
mid-supply and the full load. Vgs, Vds and the current are source-referred magnitudes for the
PMOS devices. Each table names its command line.

### 7.1 Typical, tt, 5.0 V, 27 C

Corner tt: process tt, VDD = 5.0 V, 27 C, R nom, C nom, supply current 0.474 mA, V(OUT) = 2.5001 V.

| Device      | Type | Vgs/Vsg (V) | Vds/Vsd (V) | Vdsat (V) | Id/Isd (uA) | gm (uS) | gm/Id (1/V) |  gm*ro |
| ----------- | ---- | ----------: | ----------: | --------: | ----------: | ------: | ----------: | -----: |
| xbias.xmb1  | nfet |       1.199 |       1.199 |     0.330 |       10.23 |   47.87 |         4.7 |  616.2 |
| xbias.xmb2a | nfet |       1.042 |       3.460 |     0.174 |        2.46 |   23.25 |         9.5 | 3108.0 |
| xbias.xmb2b | nfet |       1.042 |       3.460 |     0.174 |        2.46 |   23.25 |         9.5 | 3108.0 |
| xbias.xmb2c | nfet |       1.042 |       3.460 |     0.174 |        2.46 |   23.25 |         9.5 | 3108.0 |
| xbias.xmb2d | nfet |       1.042 |       3.460 |     0.174 |        2.46 |   23.25 |         9.5 | 3108.0 |
| xbias.xmb3  | pfet |       1.380 |       3.797 |     0.322 |       10.23 |   52.72 |         5.2 |  356.0 |
| xbias.xmb4  | pfet |       1.380 |       1.380 |     0.322 |        9.88 |   51.25 |         5.2 |  291.6 |
| xbias.xms1  | nfet |       0.013 |       3.617 |     0.037 |        0.00 |    0.00 |        16.6 |  335.8 |
| xbias.xms2a | pfet |       2.773 |       3.957 |     1.357 |        0.73 |    0.86 |         1.2 |  163.6 |
| xbias.xms2b | pfet |       3.350 |       0.575 |     1.944 |        0.73 |    0.32 |         0.4 |    0.3 |
| xbias.xms2c | pfet |       3.790 |       0.437 |     2.377 |        0.73 |    0.22 |         0.3 |    0.1 |
| xbias.xms3  | nfet |       1.199 |       0.013 |     0.330 |        0.73 |    1.94 |         2.7 |    0.0 |
| xbias.xmi1p | pfet |      -0.000 |       1.800 |     0.042 |        0.00 |    0.00 |        22.4 |   37.7 |
| xbias.xmi1n | nfet |       1.800 |       0.000 |     0.512 |        0.00 |    0.00 |         0.8 |    0.0 |
| xbias.xmi2p | pfet |       1.800 |       0.000 |     0.655 |        0.00 |    0.00 |         1.0 |    0.0 |
| xbias.xmi2n | nfet |       0.000 |       1.800 |     0.042 |        0.00 |    0.00 |        16.2 |   35.3 |
| xbias.xml1n | nfet |       1.800 |       0.000 |     0.495 |        0.00 |    0.00 |         0.8 |    0.0 |
| xbias.xml2n | nfet |       0.000 |       5.000 |     0.042 |        0.00 |    0.00 |        17.6 |   81.8 |
| xbias.xml1p | pfet |       0.000 |       5.000 |     0.041 |        0.00 |    0.00 |        22.4 |  294.1 |
| xbias.xml2p | pfet |       5.000 |       0.000 |     3.078 |        0.00 |    0.00 |         0.2 |    0.0 |
| xbias.xmld1 | nfet |       0.000 |       5.000 |     0.036 |        0.00 |    0.00 |        31.1 | 3833.6 |
| xbias.xmld2 | nfet |       5.000 |       0.000 |     3.530 |        0.00 |    0.00 |         0.1 |    0.0 |
| xbias.xmc1  | pfet |       5.000 |       0.000 |     3.348 |        0.00 |    0.00 |         0.2 |    0.0 |
| xbias.xmc2  | nfet |       5.000 |       0.000 |     3.002 |        0.00 |    0.00 |           - |      - |
| xbias.xmd1  | nfet |       0.000 |       1.199 |     0.042 |        0.00 |    0.00 |        16.2 |   27.0 |
| xbias.xmd2  | pfet |       0.000 |       1.383 |     0.040 |        0.00 |    0.00 |        24.7 |  412.7 |
| xbias.xmd3  | pfet |       5.000 |       0.002 |     1.696 |       10.23 |    1.23 |         0.1 |    0.0 |
| xbias.xmd6  | pfet |       5.000 |       0.002 |     1.696 |        9.88 |    1.19 |         0.1 |    0.0 |
| xbias.xmd4  | pfet |       4.999 |       0.008 |     1.952 |        0.73 |    0.13 |         0.2 |    0.0 |
| xbias.xmd5  | nfet |       0.000 |       0.013 |     0.041 |        0.00 |    0.00 |        16.2 |    0.3 |
| xcore.xm1   | nfet |       1.073 |       2.365 |     0.238 |       10.24 |   68.02 |         6.6 | 2054.8 |
| xcore.xm2   | nfet |       1.074 |       2.363 |     0.238 |       10.25 |   68.05 |         6.6 | 2052.5 |
| xcore.xm16  | nfet |       1.199 |       1.426 |     0.330 |       20.49 |   95.90 |         4.7 |  830.3 |
| xcore.xm3   | pfet |       1.208 |       1.208 |     0.216 |        5.35 |   41.77 |         7.8 |  368.1 |
| xcore.xm4   | pfet |       1.210 |       1.210 |     0.218 |        5.44 |   42.15 |         7.7 |  367.4 |
| xcore.xm5   | pfet |       1.208 |       1.210 |     0.216 |        4.81 |   37.59 |         7.8 |  368.3 |
| xcore.xm6   | pfet |       1.210 |       1.208 |     0.218 |        4.90 |   37.93 |         7.7 |  367.2 |
| xcore.xm7   | nfet |       0.814 |       2.022 |     0.065 |       20.61 |  311.33 |        15.1 |   42.3 |
| xcore.xm8   | nfet |       0.814 |       2.024 |     0.065 |       20.61 |  311.33 |        15.1 |   42.3 |
| xcore.xm9   | nfet |       1.199 |       2.977 |     0.330 |       20.60 |   96.41 |         4.7 | 1932.9 |
| xcore.xm10  | nfet |       1.199 |       2.975 |     0.330 |       20.60 |   96.41 |         4.7 | 1931.7 |
| xcore.xm11  | nfet |       1.436 |       2.178 |     0.175 |       20.31 |  200.73 |         9.9 | 1492.1 |
| xcore.xm12  | nfet |       1.439 |       1.820 |     0.177 |       20.70 |  202.64 |         9.8 | 1280.7 |
| xcore.xm13  | pfet |       1.282 |       1.281 |     0.281 |       20.31 |  121.76 |         6.0 |  100.8 |
| xcore.xm14  | pfet |       1.282 |       1.639 |     0.281 |       20.70 |  123.99 |         6.0 |  123.4 |
| xcore.xm15  | nfet |       1.199 |       1.539 |     0.330 |       41.01 |  191.93 |         4.7 |  931.6 |
| xout.xm18   | nfet |       0.855 |       2.496 |     0.082 |       40.97 |  534.40 |        13.0 |   46.9 |
| xout.xm19   | pfet |       1.158 |       1.158 |     0.149 |       40.97 |  485.33 |        11.8 |  137.9 |
| xout.xm20   | nfet |       1.199 |       1.345 |     0.330 |       40.97 |  191.70 |         4.7 |  755.2 |
| xout.xm21   | nfet |       0.859 |       2.499 |     0.083 |      300.55 | 3868.97 |        12.9 |   46.8 |
| xout.xm22   | pfet |       1.155 |       2.500 |     0.146 |      298.70 | 3563.03 |        11.9 |  248.1 |
| xout.xm23   | nfet |       0.859 |       1.468 |     0.083 |        1.94 |   25.61 |        13.2 |   34.6 |
| xout.xm24   | pfet |       1.031 |       1.031 |     0.077 |        1.94 |   34.67 |        17.8 |  165.6 |
| xout.xm25   | pfet |       1.031 |       4.939 |     0.077 |        2.49 |   42.69 |        17.2 |  364.9 |
| xout.xm26   | nfet |       0.061 |       3.359 |     0.042 |        0.00 |    0.00 |        18.2 |   62.6 |
| xout.xm27   | pfet |       1.155 |       1.696 |     0.166 |        3.65 |   39.21 |        10.8 |  174.2 |
| xout.xm28   | nfet |       0.803 |       0.803 |     0.064 |        3.65 |   66.58 |        18.3 |  250.1 |
| xout.xm29   | nfet |       0.803 |       4.889 |     0.064 |        4.22 |   75.34 |        17.8 |  706.7 |
| xout.xm30   | pfet |       0.111 |       3.655 |     0.041 |        0.00 |    0.00 |        21.6 |   54.3 |
| xout.xm31   | nfet |       1.641 |       0.000 |     0.261 |        0.00 |    0.00 |         3.2 |    0.0 |
| xout.xm32   | pfet |       3.359 |      -0.000 |     1.134 |        0.00 |    0.00 |         0.3 |    0.0 |
| xout.xm33   | nfet |       0.000 |       3.359 |     0.042 |        0.00 |    0.00 |        16.2 |   55.6 |
| xout.xm34   | pfet |       0.000 |       3.655 |     0.044 |        0.00 |    0.00 |        22.4 |   36.8 |
| xout.xm35   | pfet |       0.000 |       2.496 |     0.044 |        0.00 |    0.00 |        22.4 |   35.9 |

Made with `python3 tools/optable.py --corner tt --netlist build/xschem/sb_bias.spice build/xschem/sb_core.spice build/xschem/sb_output.spice build/xschem/sb_comp.spice --top spice/slope_buffer.spice --out doc/runs/optable_tt.md`.
Run on commit 30256ac.

### 7.2 Slow and cold, ss_cold, 4.5 V, -40 C, high R and C

Corner ss_cold: process ss, VDD = 4.5 V, -40 C, R high, C high, supply current 0.268 mA, V(OUT) = 2.2500 V.

| Device      | Type | Vgs/Vsg (V) | Vds/Vsd (V) | Vdsat (V) | Id/Isd (uA) | gm (uS) | gm/Id (1/V) |  gm*ro |
| ----------- | ---- | ----------: | ----------: | --------: | ----------: | ------: | ----------: | -----: |
| xbias.xmb1  | nfet |       1.152 |       1.152 |     0.207 |        5.77 |   43.91 |         7.6 | 1054.1 |
| xbias.xmb2a | nfet |       1.054 |       2.995 |     0.111 |        1.39 |   20.25 |        14.6 | 3463.2 |
| xbias.xmb2b | nfet |       1.054 |       2.995 |     0.111 |        1.39 |   20.25 |        14.6 | 3463.2 |
| xbias.xmb2c | nfet |       1.054 |       2.995 |     0.111 |        1.39 |   20.25 |        14.6 | 3463.2 |
| xbias.xmb2d | nfet |       1.054 |       2.995 |     0.111 |        1.39 |   20.25 |        14.6 | 3463.2 |
| xbias.xmb3  | pfet |       1.406 |       3.346 |     0.207 |        5.77 |   46.06 |         8.0 |  457.0 |
| xbias.xmb4  | pfet |       1.406 |       1.406 |     0.207 |        5.57 |   44.88 |         8.1 |  399.9 |
| xbias.xms1  | nfet |       0.013 |       3.092 |     0.029 |        0.00 |    0.00 |        21.3 |  357.1 |
| xbias.xms2a | pfet |       2.540 |       3.678 |     1.055 |        0.59 |    0.88 |         1.5 |  149.9 |
| xbias.xms2b | pfet |       2.993 |       0.451 |     1.509 |        0.59 |    0.33 |         0.6 |    0.3 |
| xbias.xms2c | pfet |       3.339 |       0.344 |     1.845 |        0.59 |    0.23 |         0.4 |    0.2 |
| xbias.xms3  | nfet |       1.152 |       0.013 |     0.207 |        0.59 |    2.72 |         4.6 |    0.1 |
| xbias.xmi1p | pfet |      -0.000 |       1.620 |     0.033 |        0.00 |    0.00 |        28.8 |   42.1 |
| xbias.xmi1n | nfet |       1.620 |       0.000 |     0.354 |        0.00 |    0.00 |         1.3 |    0.0 |
| xbias.xmi2p | pfet |       1.620 |       0.000 |     0.405 |        0.00 |    0.00 |         1.7 |    0.0 |
| xbias.xmi2n | nfet |       0.000 |       1.620 |     0.032 |        0.00 |    0.00 |        20.8 |   40.0 |
| xbias.xml1n | nfet |       1.620 |       0.000 |     0.349 |        0.00 |    0.00 |         1.2 |    0.0 |
| xbias.xml2n | nfet |       0.000 |       4.500 |     0.032 |        0.00 |    0.00 |        22.7 |   94.1 |
| xbias.xml1p | pfet |       0.000 |       4.500 |     0.032 |        0.00 |    0.00 |        28.8 |  313.6 |
| xbias.xml2p | pfet |       4.500 |       0.000 |     2.503 |        0.00 |    0.00 |         0.2 |    0.0 |
| xbias.xmld1 | nfet |       0.000 |       4.500 |     0.027 |        0.00 |    0.00 |        39.5 | 3768.9 |
| xbias.xmld2 | nfet |       4.500 |       0.000 |     2.882 |        0.00 |    0.00 |           - |      - |
| xbias.xmc1  | pfet |       4.500 |       0.000 |     2.760 |        0.00 |    0.00 |         0.2 |    0.0 |
| xbias.xmc2  | nfet |       4.500 |       0.000 |     2.440 |        0.00 |    0.00 |           - |      - |
| xbias.xmd1  | nfet |       0.000 |       1.152 |     0.032 |        0.00 |    0.00 |        20.8 |   31.8 |
| xbias.xmd2  | pfet |       0.000 |       1.408 |     0.031 |        0.00 |    0.00 |        32.8 |  444.9 |
| xbias.xmd3  | pfet |       4.500 |       0.001 |     1.301 |        5.77 |    0.86 |         0.1 |    0.0 |
| xbias.xmd6  | pfet |       4.500 |       0.001 |     1.301 |        5.57 |    0.83 |         0.1 |    0.0 |
| xbias.xmd4  | pfet |       4.499 |       0.006 |     1.584 |        0.59 |    0.12 |         0.2 |    0.0 |
| xbias.xmd5  | nfet |       0.000 |       0.013 |     0.032 |        0.00 |    0.00 |        21.0 |    0.3 |
| xcore.xm1   | nfet |       1.074 |       2.045 |     0.151 |        5.80 |   61.44 |        10.6 | 2508.0 |
| xcore.xm2   | nfet |       1.074 |       2.045 |     0.151 |        5.80 |   61.43 |        10.6 | 2508.2 |
| xcore.xm16  | nfet |       1.152 |       1.176 |     0.207 |       11.59 |   88.06 |         7.6 | 1083.9 |
| xcore.xm3   | pfet |       1.279 |       1.279 |     0.142 |        3.05 |   34.33 |        11.2 |  380.8 |
| xcore.xm4   | pfet |       1.279 |       1.279 |     0.142 |        3.05 |   34.28 |        11.2 |  380.8 |
| xcore.xm5   | pfet |       1.279 |       1.279 |     0.142 |        2.75 |   30.90 |        11.2 |  380.8 |
| xcore.xm6   | pfet |       1.279 |       1.279 |     0.142 |        2.74 |   30.85 |        11.2 |  380.8 |
| xcore.xm7   | nfet |       0.914 |       2.193 |     0.042 |       11.65 |  238.35 |        20.5 |   53.7 |
| xcore.xm8   | nfet |       0.914 |       2.193 |     0.042 |       11.65 |  238.35 |        20.5 |   53.7 |
| xcore.xm9   | nfet |       1.152 |       2.306 |     0.207 |       11.65 |   88.49 |         7.6 | 2232.5 |
| xcore.xm10  | nfet |       1.152 |       2.306 |     0.207 |       11.65 |   88.49 |         7.6 | 2232.7 |
| xcore.xm11  | nfet |       1.328 |       2.178 |     0.108 |       11.62 |  177.67 |        15.3 | 2016.6 |
| xcore.xm12  | nfet |       1.328 |       2.224 |     0.108 |       11.59 |  177.38 |        15.3 | 2045.3 |
| xcore.xm13  | pfet |       1.343 |       1.343 |     0.184 |       11.62 |  104.92 |         9.0 |  147.4 |
| xcore.xm14  | pfet |       1.343 |       1.296 |     0.184 |       11.59 |  104.65 |         9.0 |  143.8 |
| xcore.xm15  | nfet |       1.152 |       0.978 |     0.207 |       23.21 |  176.05 |         7.6 |  806.7 |
| xout.xm18   | nfet |       0.951 |       2.248 |     0.053 |       23.21 |  428.04 |        18.4 |   54.3 |
| xout.xm19   | pfet |       1.271 |       1.271 |     0.097 |       23.21 |  385.81 |        16.6 |  193.4 |
| xout.xm20   | nfet |       1.152 |       0.981 |     0.207 |       23.21 |  176.06 |         7.6 |  810.4 |
| xout.xm21   | nfet |       0.953 |       2.250 |     0.054 |      170.13 | 3107.85 |        18.3 |   54.3 |
| xout.xm22   | pfet |       1.269 |       2.250 |     0.096 |      168.64 | 2801.34 |        16.6 |  280.4 |
| xout.xm23   | nfet |       0.953 |       1.094 |     0.050 |        0.73 |   13.87 |        19.1 |   34.4 |
| xout.xm24   | pfet |       1.156 |       1.156 |     0.047 |        0.73 |   17.35 |        23.8 |  201.4 |
| xout.xm25   | pfet |       1.156 |       4.475 |     0.047 |        0.95 |   21.84 |        23.0 |  360.8 |
| xout.xm26   | nfet |       0.025 |       3.203 |     0.032 |        0.00 |    0.00 |        23.3 |   74.9 |
| xout.xm27   | pfet |       1.269 |       1.347 |     0.115 |        2.23 |   32.58 |        14.6 |  185.3 |
| xout.xm28   | nfet |       0.903 |       0.903 |     0.044 |        2.23 |   53.47 |        24.0 |  327.9 |
| xout.xm29   | nfet |       0.903 |       4.429 |     0.044 |        2.59 |   60.67 |        23.4 |  734.2 |
| xout.xm30   | pfet |       0.071 |       3.519 |     0.032 |        0.00 |    0.00 |        27.9 |   63.3 |
| xout.xm31   | nfet |       1.297 |       0.000 |     0.038 |        0.00 |    0.00 |        27.7 |    0.0 |
| xout.xm32   | pfet |       3.203 |      -0.000 |     0.909 |        0.00 |    0.00 |         0.4 |    0.0 |
| xout.xm33   | nfet |       0.000 |       3.203 |     0.032 |        0.00 |    0.00 |        20.8 |   66.2 |
| xout.xm34   | pfet |       0.000 |       3.519 |     0.034 |        0.00 |    0.00 |        28.8 |   42.3 |
| xout.xm35   | pfet |       0.000 |       2.248 |     0.034 |        0.00 |    0.00 |        28.8 |   40.7 |

Made with `python3 tools/optable.py --corner ss_cold --netlist build/xschem/sb_bias.spice build/xschem/sb_core.spice build/xschem/sb_output.spice build/xschem/sb_comp.spice --top spice/slope_buffer.spice --out doc/runs/optable_ss_cold.md`.
Run on commit 30256ac.

## 8. Behavioural model

veriloga/slope_buffer.va (ports VDD VSS DVDD EN INP INN OUT) follows the signal path block by block.
The input pair is a tanh of the differential input with slope gm1 and limit itail. The Lee
nodes see g1dm for differential and g1cm for common-mode voltages, with their capacitance to
VDD. The followers have gain af, level shift vf and one pole. The second stage is a tanh of
FA - FB with slope gm2 and limit i2, half of whose current passes the mirror pole, into the X
node conductance and capacitance, with soft limits dxhigh below VDD and dxlow above VSS where
the mirror and the pair run out. Cc and Rz run from X to N1A. The output is a source and a sink
follower of square law about the rest current iqo, with the X - OUT offset vs0. The source
side is bounded by M21 with X at its upper limit (k21, vt21) and the sink side by M22 with X at
its lower limit (k22, vt22), each referred to its rail, and both are capped by the current
limit (isc_source, isc_sink). The rest of the supply current makes up iq. An enable state
follows a target that is on where EN exceeds the share enshare of DVDD and DVDD exceeds 0.8 V,
with the time constant tauen, and every current of the model scales with it. In power-down the
supply current is ioff, OUT sees only a 1 nS conductance, and X rests where the output would be
balanced. The model is continuous in time and uses no event or delay functions.

The model bench (benches/model.py, a command bench of signoff/slope_buffer.toml) runs at the
corner that signoff gives. It proves the transistors alive, takes their closed-loop operating
point, then simulates each block through the kit and cell netlists that signoff hands it
(the four cells extracted): sb_core with the Lee nodes held at balance (N1B reached by its flattened
name) and X held, for gm1, the Lee conductances, the follower, gm2, the X node and the tail
currents by steering sweeps; sb_output driven at X with OUT held, for the follower
transconductance, the output conductance and a square-law fit of the output current; sb_core
and sb_output together with IN at each rail and OUT swept from rail to rail, for the X limits,
the bounds of the followers and the short-circuit currents; sb_comp alone, for Cc and Rz; and
sb_bias loaded by the other cells, with EN swept for enshare and stepped for tauen, which is set
so that the model's enable state reaches a third of its final value when NB first does. The
closed-loop operating point with EN low gives ioff.
It writes parameters.inc into its run folder and runs the model and the transistors in the
loop fixture and with IN swept from mid-supply to each rail. It prints gain_error_db, the
difference of their open-loop DC gains, clip_error_mv, the larger difference of OUT's low and
high limits, the Lee cross-to-self conductance ratio lee_ratio, and wake_error, the relative
difference of the wake-up times of the model and the transistors in the same fixture (EN low
for 20 us, IN at 0.55 VDD, timed as the enable bench times it). Nothing is cached. The model's
shut-down follows the same time constant and takes about 0.8 us where the transistors take
0.06 us, which no row compares. In the
model bench runs of the distortion record (section 1, `make distortion` on commit 30256ac, the
four cells extracted) the gain difference was 0.082, 0.011 and 1.12 dB at tt, ss_cold and
ff_hot, against the 2 dB that the specification allows, the limits differed by 1.7, 1.2 and
12.2 mV against the project's 50 mV, and the Lee ratio was 0.894 to 0.895. The wider sense
mirrors of the current limit had moved the gain difference at ff_hot from 0.94 to 1.31 dB
(design notes, section 47), with the cells other than the core from their schematics.

The planted fault tests/faults/lee_ratio_reversed.patch writes the Lee ratio the wrong way
round in the schematic and the layout. LVS still matches. The model bench prints a lee_ratio
of 1.10 in place of 0.89, and OUT's limits with IN at each rail swap places in the model, so the
lee_ratio and model_clip rows fail. The model latches along with the transistors, so the gain
difference stays small (design notes, section 36).

`make distortion` runs the model bench at tt, ss_cold and ff_hot and the model in unity gain
into 1 kOhm || 20 pF, over 100 Hz to 1 MHz at 1 and 2 Vpp and over amplitude at 10 kHz. At tt
and ss_cold it also runs the transistors with the four cells extracted at 1, 2 and 2.5 Vpp at 10 kHz
and 1 Vpp at 100 kHz. The distortion record in doc/runs holds the parameters, every point and
the failures. Where OUT clips the model lies within 0.2 dB of the transistors. Inside the range
it is optimistic: at 1 Vpp and 10 kHz at tt it gives -101.4 dB of THD and the transistors
-91.9 dB, and at 2 Vpp -92.7 dB against -80.0 dB, because near the low limit the string
shortens, which the model leaves out (design notes, section 37).

## 9. Records and open items

The records in doc/runs are written by their make targets and name the command that made
them: the crossings record (`make crossings`), the lee latch record (`make lee-latch`), the
dead-bias record (`make dead-bias`), the distortion record (`make distortion`), the datasheet
runs record (`make datasheet-plots`) and the operating-point tables (`make optable`). The
design review table and the design notes are kept as the documents Design review and Design
notes in doc/.

Every row and part that is not met or not built yet stands in signoff/pending, which CI
prints. It holds the supply current at ff_hot of section 2.3, which lies past a limit that the
specification does not apply there, and the overshoot on wake-up (section 2.6). Every cell is
drawn and the whole amplifier is assembled, so no cell or layout stands open.
