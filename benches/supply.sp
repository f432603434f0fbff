slope-buffer supply bench
* ------------------------------------------------------------------
* supply.sp   quiescent current after a supply start
* ------------------------------------------------------------------

.include ../spice/slope_buffer.spice
.include fixture.spice

Vsignal SIG   0     dc {vdd/2}
Vshift  INS   SIG   dc 0.3
Rsource INS   INP   50

xdut    VDD   0     INP OUT OUT   slope_buffer

.control
set wr_singlescale
set wr_vecnames

* liveness run
tran 20n 20u
let isup = -i(vdd)
let vin  = v(inp)
let vout = v(out)
wrdata live.dat vdd isup vin vout

* supply started from zero with IN at mid-supply
alter vshift dc=0
tran 20n 40u 20u
let isup = -i(vdd)
wrdata supply.dat isup
.endc

.end
