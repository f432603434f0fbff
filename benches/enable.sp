slope-buffer enable bench
* ------------------------------------------------------------------
* enable.sp   shut-down and wake-up on EN, IN at 0.55 VDD
* ------------------------------------------------------------------

.include ../spice/slope_buffer.spice
.include fixture.spice

.param off_us = 1

* IN 0.3 V above mid-supply to 20 us and at mid-supply to 30 us for the
* liveness run, then at 0.55 VDD, so that OUT parked at mid-supply by the
* load in power-down stays 5 % of VDD from IN until the amplifier wakes
Vshare  SHARE 0     dc 0.06 pwl(0 0.06 20u 0.06 20.01u 0 30u 0 30.01u 0.05)
Bsignal INS   0     V = V(VDD)*(0.5 + V(SHARE))
Rsource INS   INP   50

* EN from a 1.8 V logic gate: low at 40 us for off_us, then high again
.param  tfall = 40u
.param  trise = {off_us*1u + tfall}
Ven     ENS   0     dc {dvdd} pwl(0 {dvdd} {tfall} {dvdd} {tfall+1n} 0 {trise} 0 {trise+1n} {dvdd})
Ren     ENS   EN    1k

xdut    VDD   0     DVDD  EN    INP OUT OUT   slope_buffer

.csparam tstop = {trise + 20u}

* Gear integration: the trapezoidal rule leaves a decaying ring of several
* uA in the current of a MOS gate that has switched, which the shut-down
* current would read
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

* EN low and high again after a supply start
tran 5n $&tstop
let idd   = -i(vdd)
let en    = v(en)
let dvdd  = v(dvdd)
let vin   = v(inp)
let vout  = v(out)
wrdata enable.dat vdd idd en dvdd vin vout
.endc

.end
