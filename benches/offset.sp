slope-buffer offset bench
* ------------------------------------------------------------------
* offset.sp   input offset in unity gain at mid-supply
* ------------------------------------------------------------------

.include ../spice/slope_buffer.spice
.include fixture.spice

Vsignal SIG   0     dc {vdd/2}
* Vshift holds IN 0.3 V above mid-supply for the first 20 us of a transient
Vshift  INS   SIG   dc 0 pwl(0 0.3 20u 0.3 20.01u 0)
Rsource INS   INP   50

xdut    VDD   0     DVDD  DVDD  INP OUT OUT   slope_buffer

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

* offset from a supply start with IN at mid-supply
tran 20n 30u 20u
let vin  = v(inp)
let vout = v(out)
wrdata offset.dat vin vout
.endc

.end
