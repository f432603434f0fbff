slope-buffer slew bench
* ------------------------------------------------------------------
* slew.sp   100 mV and 2 V steps in unity gain
* ------------------------------------------------------------------

.include ../spice/slope_buffer.spice
.include fixture.spice

* 100 mV steps about mid-supply from 32 us, then 2 V steps from 44 us,
* each up and down, with 10 ns edges
.param small = 0.1
.param large = 2
Vsignal SIG   0     dc {vdd/2} pwl(0 {vdd/2} 32u {vdd/2} 32.01u {vdd/2-small/2}
+                                  36u {vdd/2-small/2} 36.01u {vdd/2+small/2}
+                                  40u {vdd/2+small/2} 40.01u {vdd/2-small/2}
+                                  44u {vdd/2-small/2} 44.01u {vdd/2-large/2}
+                                  50u {vdd/2-large/2} 50.01u {vdd/2+large/2}
+                                  56u {vdd/2+large/2} 56.01u {vdd/2-large/2})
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

* small steps
tran 1n 43.9u 34u
let vin  = v(inp)
let vout = v(out)
wrdata small.dat vin vout

* large steps
tran 1n 62u 46u
let vin  = v(inp)
let vout = v(out)
wrdata large.dat vin vout
.endc

.end
