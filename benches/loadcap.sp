slope-buffer loadcap bench
* ------------------------------------------------------------------
* loadcap.sp   loop gain at another load capacitance, three OUT levels
* ------------------------------------------------------------------

.include ../spice/slope_buffer.spice
.include fixture.spice

* load capacitance in place of the fixture's 20 pF, 1 kOhm kept
.param cload = 20p
.csparam cload = {cload}

* input through 50 Ohm
Vsignal SIG   0     dc {vdd/2}
* Vshift holds IN 0.3 V above mid-supply for the first 20 us of a transient
Vshift  INS   SIG   dc 0 pwl(0 0.3 20u 0.3 20.01u 0)
* Voffset moves IN, and so OUT, from mid-supply for the range points
Voffset INO   INS   dc 0
Rsource INO   INP   50

xdut    VDD   0     DVDD  DVDD  INP INN OUT   slope_buffer

* loop broken for AC by a series source, closed for DC
Vinject INN   OUT   dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
alter cload = $&cload
echo "cload $&cload" > cload.txt

* liveness run: IN away from mid-supply to 20 us, back at mid-supply to 30 us
tran 20n 30u
let isup  = -i(vdd)
let iload = i(vload)
let vin   = v(inp)
let vout  = v(out)
wrdata live.dat vdd isup iload vin vout

* loop gain at mid-supply
ac dec 40 1 1g
let loopgain = -v(out)/v(inn)
let lgmag = mag(loopgain)
let lgph  = cph(loopgain)
wrdata loop.dat lgmag lgph

* OUT 0.5 V below mid-supply
alter voffset dc = -0.5
ac dec 40 1 1g
let loopgain = -v(out)/v(inn)
let lgmag = mag(loopgain)
let lgph  = cph(loopgain)
wrdata loop_low.dat lgmag lgph

* OUT 0.5 V above mid-supply
alter voffset dc = 0.5
ac dec 40 1 1g
let loopgain = -v(out)/v(inn)
let lgmag = mag(loopgain)
let lgph  = cph(loopgain)
wrdata loop_high.dat lgmag lgph
.endc

.end
