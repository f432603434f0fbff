slope-buffer track bench
* ------------------------------------------------------------------
* track.sp   1 Vpp 10 kHz sine about mid-supply
* ------------------------------------------------------------------

.include ../spice/slope_buffer.spice
.include fixture.spice

Vsignal SIG   0     dc {vdd/2} sin({vdd/2} 0.5 10k 30u)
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

* three periods, the last two judged
tran 20n 330u 100u
let vin  = v(inp)
let vout = v(out)
wrdata track.dat vin vout
.endc

.end
