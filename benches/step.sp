slope-buffer step bench
* ------------------------------------------------------------------
* step.sp   1 V step up and down, settling to 10 mV
* ------------------------------------------------------------------

.include ../spice/slope_buffer.spice
.include fixture.spice

* 1 V steps with 10 ns edges, from mid-supply -0.5 V once the start has settled
Vsignal SIG   0     dc {vdd/2} pwl(0 {vdd/2} 32u {vdd/2} 32.01u {vdd/2-0.5}
+                                  40u {vdd/2-0.5} 40.01u {vdd/2+0.5}
+                                  55u {vdd/2+0.5} 55.01u {vdd/2-0.5})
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

* steps
tran 2n 70u 35u
let vin  = v(inp)
let vout = v(out)
wrdata step.dat vin vout
.endc

.end
