slope-buffer model: model wake-up
* ------------------------------------------------------------------
* wake_model.sp   EN low for 20 us and high again, IN at 0.55 VDD
* ------------------------------------------------------------------

.include parameters.inc
.include fixture.inc

* IN at 0.55 VDD, so that OUT parked at mid-supply by the load in
* power-down stays 5 % of VDD from IN until the amplifier wakes
Bsignal INS   0     V = V(VDD)*0.55
Rsource INS   INP   50

* EN from a 1.8 V logic gate: low at 10 us for 20 us, then high again
Ven     ENS   0     dc {dvdd} pwl(0 {dvdd} 10u {dvdd} {10u+1n} 0 30u 0 {30u+1n} {dvdd})
Ren     ENS   EN    1k

Ndut    VDD   0     DVDD  EN    INP OUT OUT   slope_buffer_model

* Gear integration, as in the enable bench
.options method=gear

.control
set wr_singlescale
set wr_vecnames

tran 5n 35u
let idd   = -i(vdd)
let en    = v(en)
let dvdd  = v(dvdd)
let vin   = v(inp)
let vout  = v(out)
wrdata wake.dat vdd idd en dvdd vin vout
.endc

.end
