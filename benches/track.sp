slope-buffer track bench
* ------------------------------------------------------------------
* track.sp   1 Vpp 10 kHz sine about mid-supply
* ------------------------------------------------------------------

.include ../spice/slope_buffer.spice
.include fixture.spice

Vsignal SIG   0     dc {vdd/2} sin({vdd/2} 0.5 10k 30u)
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

* three periods, the last two judged
alter vshift dc=0
tran 20n 330u 100u
let vin  = v(inp)
let vout = v(out)
wrdata track.dat vin vout
.endc

.end
