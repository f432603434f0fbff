slope-buffer loop bench
* ------------------------------------------------------------------
* loop.sp   unity-gain loop gain, phase margin and GBW
* ------------------------------------------------------------------

.include ../spice/slope_buffer.spice
.include fixture.spice

* input through 50 Ohm; Vshift holds IN 0.3 V off mid-supply for the liveness run
Vsignal SIG   0     dc {vdd/2}
Vshift  INS   SIG   dc 0.3
Rsource INS   INP   50

xdut    VDD   0     INP INN OUT   slope_buffer

* loop broken for AC by a series source, closed for DC
Vinject INN   OUT   dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* liveness run
tran 20n 20u
let isup = -i(vdd)
let vin  = v(inp)
let vout = v(out)
wrdata live.dat vdd isup vin vout
alter vshift dc=0

* loop gain at mid-supply
ac dec 40 1 1g
let loopgain = -v(out)/v(inn)
let lgmag = mag(loopgain)
let lgph  = cph(loopgain)
wrdata loop.dat lgmag lgph
.endc

.end
