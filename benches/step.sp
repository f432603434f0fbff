slope-buffer step bench
* ------------------------------------------------------------------
* step.sp   1 V step up and down, settling to 10 mV
* ------------------------------------------------------------------

.include ../spice/slope_buffer.spice
.include fixture.spice

* 1 V steps with 10 ns edges after the start has settled
Vsignal SIG   0     dc {vdd/2} pwl(0 {vdd/2-0.5} 30u {vdd/2-0.5} 30.01u {vdd/2+0.5}
+                                  45u {vdd/2+0.5} 45.01u {vdd/2-0.5})
* Vshift lifts IN from mid-supply -0.5 V to +0.3 V for the first 20 us of a transient
Vshift  INS   SIG   dc 0 pwl(0 0.8 20u 0.8 20.01u 0)
Rsource INS   INP   50

xdut    VDD   0     INP OUT OUT   slope_buffer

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

* steps
tran 2n 60u 25u
let vin  = v(inp)
let vout = v(out)
wrdata step.dat vin vout
.endc

.end
