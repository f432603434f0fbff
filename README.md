# slope-buffer

slope-buffer is a 5 V class-AB unity-gain buffer for SKY130 mixed-signal chips. It drives
1 kOhm || 20 pF returned to mid-supply with at least 60 dB of open-loop gain, from 4.5 to
5.5 V over -40 to 85 C. The input pair works into a Lee load, cross-coupled and
diode-connected PMOS whose conductances cancel for differential signals and add for common
mode, which gives high differential gain and a high CMRR from one stage. Every device is a
g5v0d10v5 transistor, a res_high_po resistor or a cap_mim_m3_1 capacitor of the kit.

## 1. Block diagram

The signal passes five blocks. Source followers drop the Lee nodes by one Vgs into a
mirror-loaded second stage, whose output X drives a diode bias string and the gates of a
common-drain push-pull output. A constant-gm beta multiplier with a start-up circuit biases
every block, and the Miller capacitor runs from X back to the Lee node N1A.

```
             +------------------------------ sb_core ----------------------------------+
  INP  ----->| M1/M2 pair --> N1A,N1B --> M7/M8 followers --> M11/M12 pair --> X        |---+--> sb_output --> OUT
  INN  ----->| (own p-well)   Lee load M3..M6   (deep n-well)   mirror M13/M14           |   |   string M17..M20,
             +------------------------------------^--------------------------------------+   |   followers M21 (deep n-well), M22
                                                  |  N1A        sb_comp (Cc)        X         |
                                                  +-----------------||-------------------------+
  sb_bias (beta multiplier K = 4, start-up) --> NB, PB to every current source
```

The top level (spice/slope_buffer.spice, hand-written SPICE) instantiates four xschem leaf
cells. The schematics are typed out by xschem/draw_cells.py from the device table
xschem/cell_table.py, which holds every size with its reason.

| Cell      | Ports                              | Contents |
|-----------|------------------------------------|----------|
| sb_bias   | VDD VSS NB PB                      | beta multiplier, 10 uA a branch, R_B of res_high_po, start-up |
| sb_core   | VDD VSS INP INN NB PB N1A X        | input pair and tail, Lee load, followers and sinks, second stage |
| sb_output | VDD VSS X OUT NB PB                | string feed, string diodes, sink, push-pull followers |
| sb_comp   | X N1A                              | Miller capacitor, 1.8 pF, no series resistor |

| Port | Function |
|------|----------|
| VDD  | supply, 4.5 to 5.5 V |
| VSS  | ground |
| INP  | non-inverting input |
| INN  | inverting input, tied to OUT for a buffer |
| OUT  | output, 1 kOhm || 20 pF to mid-supply |

## 2. Results

The table below is spec/table.md of the `signoff run` that .ci/run made on a clean clone of
commit 0feeed3 on 2026-12-25. Every figure comes from the schematic netlists with estimated wire
and well loads, at the corners tt (5.0 V, 27 C), ss_cold (ss, 4.5 V, -40 C, high R and C) and
ff_hot (ff, 5.5 V, 85 C, low R and C), and from 50 fixed mismatch seeds at tt where a row has
samples. The model row has no figure yet (section 7).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop DC gain at mid-supply, every corner | at least 60 | 65.323 | dB | ff_hot | 65.323 | 69.907 | met |
| Phase margin of the unity-gain loop, every corner | at least 50 | 81.46 | deg | ff_hot | 81.46 | 87.917 | met |
| DC CMRR at mid-supply common mode, worst mismatch seed | at least 75 | 106.86 | dB | tt sample 48 | 106.86 | 150.62 | met |
| Input offset, mean plus and minus 3 sigma, before trim | at least -9, at most 9 | 6.5248 | mV | tt, 3sigma of 50 samples | -6.2615 | 6.5248 | met |
| First stage up and down differential sweep, largest input-referred gap between the two curves, every seed | at most 100 | 0.019735 | uV | tt temp=-40 sample 10 | 7.4296e-06 | 0.019735 | met |
| Time from VDD at 99 % of its final value until OUT stays within 10 mV of IN, after a ramp from zero, every corner | at most 50 | 0.098128 | us | ss_cold ramp_us=1 | 0 | 0.098128 | met |
| Loop gain at OUT = mid-supply -0.5 V and +0.5 V, lower of the two, at 4.5 V and -40 C | at least 50 | 65.947 | dB | ss_cold temp=-40 vdd=4.5 | 65.947 | 66.331 | met |
| Quiescent supply current at typical | at most 0.75 | 0.45271 | mA | tt | 0.45271 | 0.45271 | met |
| 1 V step, up and down, settling to within 10 mV, at typical | at most 2 | 0.19565 | us | tt | 0.19565 | 0.19565 | met |
| Largest \|OUT - IN\| on a 1 Vpp 10 kHz sine about mid-supply, every corner | at most 10 | 1.4303 | mV | ss_cold | 0.87889 | 1.4303 | met |
| \|model - transistors\| open-loop DC gain, every corner | at most 2 |  | dB |  |  |  | not measured |
| Share of seeds with CMRR of 90 dB or more; at least half puts the median seed at 90 dB | at least 0.5 | 1 |  | tt, mean of 50 samples | 1 | 1 | met (stretch) |
| Gain-bandwidth, every corner | at least 4 | 4.417 | MHz | ss_cold | 4.417 | 7.5041 | met (stretch) |

The run's verdict was `SIGNOFF OPEN`: every row but model_gain passed, the planted start-up
fault failed the startup row as it must, and model_gain stands in signoff/pending.

The loop bench also prints the gain margin, which no row judges. The same run gave 6.9 dB at
tt, 7.2 dB at ss_cold and 6.5 dB at ff_hot.

## 3. Set-up and use

The project needs make, git, patch, Python 3 with numpy, scipy, pytest and matplotlib
(installed by make from requirements.txt), ngspice, xschem, the sky130A PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification.
Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure stands in signoff/pending.

On a fresh machine two commands do all set-up:

| Command        | What it does |
|----------------|--------------|
| `make typical` | the main job: installs the Python packages, netlists the cells and runs every bench at tt through `signoff sim`, then prints the table of rows (build/typical.md) |
| `make test`    | installs the Python packages, netlists the cells and runs the tests (pytest) |

Other targets are listed below.

| Target            | What it does |
|-------------------|--------------|
| `make signoff`    | `signoff run` of signoff/slope_buffer.toml, every row at every corner, with the planted fault |
| `make dead-bias`  | plants the start-up fault in a copy, runs every bench at tt and records that none printed a figure (the Dead-bias record in doc/runs) |
| `make optable`    | operating-point tables at tt and ss_cold (doc/runs/) |
| `make plots`      | the plots below, from the runs of `make typical` |
| `make schematics` | types out the xschem cells from the device table |

CI (.ci/run) builds everything from source, runs `make test`, runs `signoff run` on each
configuration in signoff/ and prints signoff/pending.

## 4. Benches

Each bench is a plain ngspice deck in benches/ that includes the top level and
benches/fixture.spice (supply ramped from zero in every transient, load of 1 kOhm || 20 pF to
mid-supply). IN is fed through 50 Ohm with 10 ns edges. The figures are computed by
benches/measure.py from the data each deck writes.

Every bench first proves the amplifier alive in the same run. A transient starts the supply
from zero with IN 0.3 V above mid-supply for 20 us and at mid-supply for 10 us more. OUT must
be within 20 mV of the raised IN, and the supply current less the load current must be at
least 0.2 mA at the end. Otherwise the bench prints no figure and its row fails.

| Bench   | Figures | Method |
|---------|---------|--------|
| loop    | gain_db, pm_deg, gbw_mhz | unity-gain loop broken for AC by a series source between OUT and INN |
| swing   | gain_min_db | loop gain at IN = mid-supply -0.5 V and +0.5 V, only if OUT is within 10 mV of IN at both ends |
| cmrr    | cmrr_db, cmrr_over_90db | a unity servo on the differential input holds OUT at mid-supply while the common mode steps by 100 mV; no figure if the differential input did not move |
| offset  | vos_mv | OUT - IN in unity gain at mid-supply, after a supply start |
| lee     | hysteresis_uv | open loop, differential sweep up and then down over 0.6 V (2001 points each way, 20 uV steps at balance); largest input-referred gap between the two curves of N1A - N1B |
| startup | t_start_us | supply ramp of 1 us or 1 ms with IN at 0.55 VDD; time from VDD at 99 % to the last exit of OUT from the 10 mV band; no figure if OUT ends out of the band |
| supply  | iq_ma | supply current averaged over the last 5 us of a supply start with IN at mid-supply |
| step    | settle_us | 1 V step up and down, the slower settling to 10 mV |
| track   | err_mv | largest OUT - IN over two periods of a 1 Vpp 10 kHz sine |


## 5. Plots

The plots come from `make typical` and `make plots` on the schematic netlists at tt.

![Loop gain at tt](doc/img/bode_tt.png)

![1 V steps at tt](doc/img/step_tt.png)

![Start-up from a 1 us supply ramp at tt](doc/img/startup_tt.png)

## 6. Operating points

The tables below come from `make optable` (tools/optable.py), an ngspice operating point of
the schematic netlists in unity gain with IN at mid-supply and the full load. Vgs, Vds and
the current are source-referred magnitudes for the PMOS devices. Each table names its
command line.

### 6.1 Typical, tt, 5.0 V, 27 C

Corner tt: process tt, VDD = 5.0 V, 27 C, R nom, C nom, supply current 0.453 mA, V(OUT) = 2.4999 V.

| Device      | Type | Vgs/Vsg (V) | Vds/Vsd (V) | Vdsat (V) | Id/Isd (uA) | gm (uS) | gm/Id (1/V) |  gm*ro |
| ----------- | ---- | ----------: | ----------: | --------: | ----------: | ------: | ----------: | -----: |
| xbias.xmb1  | nfet |       1.199 |       1.199 |     0.330 |       10.25 |   47.92 |         4.7 |  615.7 |
| xbias.xmb2a | nfet |       1.043 |       3.463 |     0.174 |        2.46 |   23.27 |         9.4 | 3108.6 |
| xbias.xmb2b | nfet |       1.043 |       3.463 |     0.174 |        2.46 |   23.27 |         9.4 | 3108.6 |
| xbias.xmb2c | nfet |       1.043 |       3.463 |     0.174 |        2.46 |   23.27 |         9.4 | 3108.6 |
| xbias.xmb2d | nfet |       1.043 |       3.463 |     0.174 |        2.46 |   23.27 |         9.4 | 3108.6 |
| xbias.xmb3  | pfet |       1.379 |       3.800 |     0.322 |       10.25 |   52.78 |         5.1 |  355.7 |
| xbias.xmb4  | pfet |       1.379 |       1.379 |     0.322 |        9.89 |   51.28 |         5.2 |  291.3 |
| xbias.xms1  | nfet |       0.025 |       3.620 |     0.037 |        0.00 |    0.00 |        16.6 |  335.9 |
| xbias.xms2a | pfet |       3.530 |       3.502 |     1.960 |        1.37 |    1.12 |         0.8 |  152.4 |
| xbias.xms2b | pfet |       4.362 |       0.827 |     2.824 |        1.37 |    0.39 |         0.3 |    0.3 |
| xbias.xms2c | pfet |       4.998 |       0.632 |     3.470 |        1.37 |    0.27 |         0.2 |    0.1 |
| xbias.xms3  | nfet |       1.200 |       0.025 |     0.330 |        1.37 |    3.69 |         2.7 |    0.1 |
| xcore.xm1   | nfet |       1.074 |       2.323 |     0.239 |       10.27 |   68.12 |         6.6 | 2022.4 |
| xcore.xm2   | nfet |       1.074 |       2.325 |     0.239 |       10.26 |   68.09 |         6.6 | 2024.3 |
| xcore.xm16  | nfet |       1.199 |       1.425 |     0.330 |       20.54 |   96.00 |         4.7 |  828.7 |
| xcore.xm3   | pfet |       1.250 |       1.250 |     0.214 |        5.44 |   44.32 |         8.1 |  398.9 |
| xcore.xm4   | pfet |       1.248 |       1.248 |     0.213 |        5.36 |   43.97 |         8.2 |  399.6 |
| xcore.xm5   | pfet |       1.250 |       1.248 |     0.215 |        4.91 |   39.93 |         8.1 |  398.7 |
| xcore.xm6   | pfet |       1.248 |       1.250 |     0.213 |        4.83 |   39.61 |         8.2 |  399.6 |
| xcore.xm7   | nfet |       0.997 |       2.247 |     0.167 |       10.32 |   90.47 |         8.8 |  406.3 |
| xcore.xm8   | nfet |       0.997 |       2.245 |     0.167 |       10.32 |   90.47 |         8.8 |  406.0 |
| xcore.xm9   | nfet |       1.199 |       2.752 |     0.330 |       10.32 |   48.23 |         4.7 | 1804.3 |
| xcore.xm10  | nfet |       1.199 |       2.754 |     0.330 |       10.32 |   48.23 |         4.7 | 1805.4 |
| xcore.xm11  | nfet |       1.396 |       2.300 |     0.176 |       20.73 |  201.96 |         9.7 | 1561.1 |
| xcore.xm12  | nfet |       1.394 |       2.014 |     0.174 |       20.32 |  199.67 |         9.8 | 1415.2 |
| xcore.xm13  | pfet |       1.342 |       1.341 |     0.291 |       20.74 |  118.15 |         5.7 |  224.7 |
| xcore.xm14  | pfet |       1.342 |       1.627 |     0.291 |       20.88 |  118.82 |         5.7 |  251.3 |
| xcore.xm15  | nfet |       1.199 |       1.358 |     0.330 |       41.06 |  191.92 |         4.7 |  766.1 |
| xout.xm17   | pfet |       1.379 |       1.627 |     0.323 |       19.99 |  103.17 |         5.2 |  321.3 |
| xout.xm18   | nfet |       0.879 |       0.878 |     0.089 |       20.54 |  290.55 |        14.1 |   30.0 |
| xout.xm19   | pfet |       1.038 |       1.037 |     0.113 |       20.54 |  271.60 |        13.2 |   38.1 |
| xout.xm20   | nfet |       1.199 |       1.455 |     0.330 |       20.54 |   96.02 |         4.7 |  855.6 |
| xout.xm21   | nfet |       0.872 |       2.499 |     0.086 |      328.41 | 4142.36 |        12.6 |   47.3 |
| xout.xm22   | pfet |       1.044 |       2.499 |     0.124 |      328.54 | 3929.74 |        12.0 |   47.4 |

Made with `python3 tools/optable.py --corner tt --netlist build/xschem/sb_bias.spice build/xschem/sb_core.spice build/xschem/sb_output.spice build/xschem/sb_comp.spice --top spice/slope_buffer.spice --out doc/runs/optable_tt.md`.

### 6.2 Slow and cold, ss_cold, 4.5 V, -40 C, high R and C

Corner ss_cold: process ss, VDD = 4.5 V, -40 C, R high, C high, supply current 0.246 mA, V(OUT) = 2.2498 V.

| Device      | Type | Vgs/Vsg (V) | Vds/Vsd (V) | Vdsat (V) | Id/Isd (uA) | gm (uS) | gm/Id (1/V) |  gm*ro |
| ----------- | ---- | ----------: | ----------: | --------: | ----------: | ------: | ----------: | -----: |
| xbias.xmb1  | nfet |       1.152 |       1.152 |     0.207 |        5.78 |   43.94 |         7.6 | 1053.5 |
| xbias.xmb2a | nfet |       1.055 |       2.997 |     0.111 |        1.39 |   20.26 |        14.5 | 3463.6 |
| xbias.xmb2b | nfet |       1.055 |       2.997 |     0.111 |        1.39 |   20.26 |        14.5 | 3463.6 |
| xbias.xmb2c | nfet |       1.055 |       2.997 |     0.111 |        1.39 |   20.26 |        14.5 | 3463.6 |
| xbias.xmb2d | nfet |       1.055 |       2.997 |     0.111 |        1.39 |   20.26 |        14.5 | 3463.6 |
| xbias.xmb3  | pfet |       1.406 |       3.348 |     0.207 |        5.77 |   46.10 |         8.0 |  456.8 |
| xbias.xmb4  | pfet |       1.406 |       1.406 |     0.207 |        5.58 |   44.91 |         8.0 |  399.7 |
| xbias.xms1  | nfet |       0.028 |       3.094 |     0.029 |        0.00 |    0.00 |        21.3 |  357.1 |
| xbias.xms2a | pfet |       3.269 |       3.239 |     1.619 |        1.24 |    1.21 |         1.0 |  140.0 |
| xbias.xms2b | pfet |       3.964 |       0.691 |     2.327 |        1.24 |    0.42 |         0.3 |    0.3 |
| xbias.xms2c | pfet |       4.498 |       0.530 |     2.853 |        1.24 |    0.29 |         0.2 |    0.1 |
| xbias.xms3  | nfet |       1.152 |       0.027 |     0.207 |        1.24 |    5.88 |         4.7 |    0.1 |
| xcore.xm1   | nfet |       1.074 |       2.000 |     0.151 |        5.81 |   61.51 |        10.6 | 2467.2 |
| xcore.xm2   | nfet |       1.074 |       2.003 |     0.151 |        5.80 |   61.46 |        10.6 | 2470.4 |
| xcore.xm16  | nfet |       1.152 |       1.176 |     0.207 |       11.61 |   88.13 |         7.6 | 1082.7 |
| xcore.xm3   | pfet |       1.324 |       1.324 |     0.140 |        3.10 |   36.42 |        11.8 |  411.6 |
| xcore.xm4   | pfet |       1.321 |       1.321 |     0.138 |        3.01 |   35.78 |        11.9 |  411.8 |
| xcore.xm5   | pfet |       1.324 |       1.321 |     0.141 |        2.79 |   32.82 |        11.7 |  411.5 |
| xcore.xm6   | pfet |       1.321 |       1.324 |     0.139 |        2.71 |   32.25 |        11.9 |  411.9 |
| xcore.xm7   | nfet |       1.035 |       2.359 |     0.106 |        5.80 |   79.95 |        13.8 |  570.5 |
| xcore.xm8   | nfet |       1.035 |       2.357 |     0.106 |        5.80 |   79.95 |        13.8 |  570.1 |
| xcore.xm9   | nfet |       1.152 |       2.140 |     0.207 |        5.80 |   44.14 |         7.6 | 2104.7 |
| xcore.xm10  | nfet |       1.152 |       2.143 |     0.207 |        5.80 |   44.14 |         7.6 | 2106.8 |
| xcore.xm11  | nfet |       1.294 |       2.266 |     0.108 |       11.82 |  178.34 |        15.1 | 2080.0 |
| xcore.xm12  | nfet |       1.292 |       2.361 |     0.107 |       11.39 |  174.41 |        15.3 | 2149.0 |
| xcore.xm13  | pfet |       1.385 |       1.384 |     0.189 |       11.82 |  102.37 |         8.7 |  291.5 |
| xcore.xm14  | pfet |       1.385 |       1.290 |     0.189 |       11.79 |  102.14 |         8.7 |  282.4 |
| xcore.xm15  | nfet |       1.152 |       0.849 |     0.207 |       23.21 |  175.90 |         7.6 |  616.7 |
| xout.xm17   | pfet |       1.406 |       1.290 |     0.208 |       11.20 |   89.76 |         8.0 |  381.9 |
| xout.xm18   | nfet |       0.967 |       0.967 |     0.056 |       11.60 |  229.25 |        19.8 |   36.8 |
| xout.xm19   | pfet |       1.164 |       1.164 |     0.075 |       11.60 |  204.71 |        17.6 |   46.6 |
| xout.xm20   | nfet |       1.152 |       1.078 |     0.207 |       11.60 |   88.06 |         7.6 |  949.1 |
| xout.xm21   | nfet |       0.960 |       2.250 |     0.054 |      175.23 | 3200.99 |        18.3 |   55.0 |
| xout.xm22   | pfet |       1.171 |       2.249 |     0.080 |      175.38 | 2852.23 |        16.3 |   53.0 |

Made with `python3 tools/optable.py --corner ss_cold --netlist build/xschem/sb_bias.spice build/xschem/sb_core.spice build/xschem/sb_output.spice build/xschem/sb_comp.spice --top spice/slope_buffer.spice --out doc/runs/optable_ss_cold.md`.

## 7. Open items

Every row and part that is not met or not built yet stands in signoff/pending, which CI
prints. The Verilog-A model and its bench are not built, so the model_gain row has no figure.
The core (sb_core) is not drawn yet, so every figure above comes from the schematic with
estimated wire and well loads, and the open-loop gain is not yet shown with the extracted
core. The datasheet, the model fault and the layout fault come with those parts. The design
review table and the design notes are kept as the documents Design review and Design
notes in doc/.
