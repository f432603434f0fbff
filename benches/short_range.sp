slope-buffer short-range bench
* ------------------------------------------------------------------
* short_range.sp   OUT forced from VSS to VDD, IN at VDD and then at VSS,
*                  at the corner's supply and at 2 V
* ------------------------------------------------------------------

.include ../spice/slope_buffer.spice
.include fixture.spice

* IN at VDD (SEL at 1), so the amplifier sources into the forcing source at
* any OUT level below VDD, then at VSS (SEL at 0), so it sinks
Vsel    SEL   0     dc 1
Bsignal INS   0     V = V(VDD)*V(SEL)
Rsource INS   INP   50

xdut    VDD   0     DVDD  DVDD  INP OUT OUT   slope_buffer

* forcing source, its current flowing from OUT into it: OUT held at VSS for
* 20 us while the supply and bias start, then swept to VDD in 200 us. At tt
* on the schematic the peak of this sweep was within 1 uA and 4 mV of that
* of a DC sweep in 10 mV steps, which took ten times as long.
Vforce  OUT   0     dc 0 pwl(0 0 20u 0 220u {vdd})

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(out) i(vforce) i(vload)

* iout is what the amplifier drives out of OUT, into the forcing source and
* into the load, from the start of the sweep
tran 100n 220u 20u
let iout = i(vforce) + i(vload)
let vout = v(out)
wrdata range_source.dat vdd vout iout

alter vsel dc = 0
tran 100n 220u 20u
let iout = i(vforce) + i(vload)
let vout = v(out)
wrdata range_sink.dat vdd vout iout

* the same two sweeps with VDD at 2 V, for OUT held at any level while the
* supply ramps: at 2 V the sense path has least headroom while the bias still
* runs at every sign-off corner. Schematic runs of these sweeps outside the
* repository at VDD 1.5 to 4 V in 0.5 V steps peaked at 2 V (6.67 mA at
* ss_cold), and at 1.5 V the bias did not run at ss_cold.
alterparam vdd = 2
reset
tran 100n 220u 20u
let iout = i(vforce) + i(vload)
let vout = v(out)
wrdata range_source_2v.dat vdd vout iout

alter vsel dc = 0
tran 100n 220u 20u
let iout = i(vforce) + i(vload)
let vout = v(out)
wrdata range_sink_2v.dat vdd vout iout
.endc

.end
