slope-buffer VDD-first bench
* ------------------------------------------------------------------
* vdd_first.sp   VDD ramped with DVDD and EN at zero
* ------------------------------------------------------------------

.include ../spice/slope_buffer.spice
.include fixture.spice

* EN tied to DVDD; dvdd is set to zero after the liveness run, so that
* both are held at zero while VDD ramps, or EN is held at en_hold
.param  en_hold = 0
Ven     EN    0     dc {max(dvdd, en_hold)}

* IN 0.3 V above mid-supply for 20 us after the ramp and at mid-supply for
* 10 us more for the liveness run, then at 0.55 VDD, so that M22 sinking
* from the load would show as current in OUT
.param  tramp = {ramp_us*1u}
Vshare  SHARE 0     dc 0.06 pwl(0 0.06 {tramp+20u} 0.06 {tramp+20.01u} 0 {tramp+30u} 0
+                                  {tramp+30.01u} 0.05)
Bsignal INS   0     V = V(VDD)*(0.5 + V(SHARE))
Rsource INS   INP   50

xdut    VDD   0     DVDD  EN    INP OUT OUT   slope_buffer

.csparam tlive = {ramp_us*1u + 30u}
.csparam tstop = {ramp_us*1u + 50u}

.options method=gear

.control
set wr_singlescale
set wr_vecnames

* liveness run on the same ramp, with DVDD up and EN tied to it
tran 20n $&tlive
let isup  = -i(vdd)
let iload = i(vload)
let vin   = v(inp)
let vout  = v(out)
wrdata live.dat vdd isup iload vin vout

* VDD ramp with the logic supply absent
alterparam dvdd = 0
reset
tran 20n $&tstop
let idd   = -i(vdd)
let iout  = i(vload)
let enh   = v(xdut.en_h)
let enbh  = v(xdut.enb_h)
let gp    = v(xdut.xout.gp)
wrdata vdd_first.dat vdd idd iout enh enbh gp
.endc

.end
