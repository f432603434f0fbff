slope-buffer EN threshold bench
* ------------------------------------------------------------------
* threshold.sp   EN swept slowly down and up again
* ------------------------------------------------------------------

.include ../spice/slope_buffer.spice
.include fixture.spice

Vsignal SIG   0     dc {vdd/2}
* Vshift holds IN 0.3 V above mid-supply for the first 20 us of a transient
Vshift  INS   SIG   dc 0 pwl(0 0.3 20u 0.3 20.01u 0)
Rsource INS   INP   50

* EN high to 40 us, down to zero by 240 us and back up by 440 us; at
* 0.5 % of DVDD a microsecond the wake-up delay moves a threshold by
* about 0.1 % of DVDD
Ven     ENS   0     dc {dvdd} pwl(0 {dvdd} 40u {dvdd} 240u 0 440u {dvdd})
Ren     ENS   EN    1k

xdut    VDD   0     DVDD  EN    INP OUT OUT   slope_buffer

.options method=gear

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

* EN swept after a supply start
tran 50n 450u
let idd   = -i(vdd)
let en    = v(en)
let dvdd  = v(dvdd)
wrdata threshold.dat idd en dvdd
.endc

.end
