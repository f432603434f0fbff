slope-buffer swing bench
* ------------------------------------------------------------------
* swing.sp   loop gain at mid-supply -0.5 V and +0.5 V
* ------------------------------------------------------------------

.include ../spice/slope_buffer.spice
.include fixture.spice

Vsignal SIG   0     dc {vdd/2}
* Vshift holds IN 0.3 V above mid-supply for the first 20 us of a transient
Vshift  INS   SIG   dc 0 pwl(0 0.3 20u 0.3 20.01u 0)
Rsource INS   INP   50

xdut    VDD   0     DVDD  DVDD  INP INN OUT   slope_buffer

* loop broken for AC by a series source, closed for DC
Vinject INN   OUT   dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* liveness run: IN away from mid-supply to 20 us, back at mid-supply to 30 us
tran 20n 30u
let isup  = -i(vdd)
let iload = i(vload)
let vin   = v(inp)
let vout  = v(out)
wrdata live.dat vdd isup iload vin vout

* operating points at both ends
dc vshift -0.5 0.5 1
let vin_lo  = v(inp)[0]
let vout_lo = v(out)[0]
let vin_hi  = v(inp)[1]
let vout_hi = v(out)[1]
wrdata swing_op.dat vin_lo vout_lo vin_hi vout_hi

* loop gain at the low end
alter vshift dc=-0.5
ac dec 20 1 1g
let loopgain = -v(out)/v(inn)
let lgmag = mag(loopgain)
let lgph  = cph(loopgain)
wrdata swing_lo.dat lgmag lgph

* loop gain at the high end
alter vshift dc=0.5
ac dec 20 1 1g
let loopgain = -v(out)/v(inn)
let lgmag = mag(loopgain)
let lgph  = cph(loopgain)
wrdata swing_hi.dat lgmag lgph
.endc

.end
