slope-buffer offset bench
* ------------------------------------------------------------------
* offset.sp   input offset in unity gain at mid-supply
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

* offset from a supply start with IN at mid-supply
alter vshift dc=0
tran 20n 30u 20u
let vin  = v(inp)
let vout = v(out)
wrdata offset.dat vin vout
.endc

.end
