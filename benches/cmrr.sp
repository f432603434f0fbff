slope-buffer cmrr bench
* ------------------------------------------------------------------
* cmrr.sp   DC common-mode rejection with a servo holding OUT
* ------------------------------------------------------------------

.include ../spice/slope_buffer.spice
.include fixture.spice

* common mode; Vshift holds it 0.3 V above mid-supply for the first 20 us of a transient
Vshift  CMS   MID   dc 0 pwl(0 0.3 20u 0.3 20.01u 0)
Vcm     CM    CMS   dc 0

* servo: the differential input is the target less OUT, so OUT follows CMS
Eservo  D     0     CMS OUT 1
Eplus   INPS  CM    D   0    0.5
Eminus  INNS  CM    D   0   -0.5
Rplus   INPS  INP   50
Rminus  INNS  INN   50

xdut    VDD   0     DVDD  DVDD  INP INN OUT   slope_buffer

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

* common mode stepped 100 mV about mid-supply, with tight tolerances. The
* measurement takes a differential move under 1 nV as 1 nV, so for a live
* amplifier with OUT held the CMRR it prints is then a lower bound, 160 dB
* for this step, and cmrr_bound is 1
option reltol=1e-6 vntol=1e-12
dc vcm -0.05 0.05 0.1
let vcm   = v(cm)
let vdiff = v(inp)-v(inn)
let vout  = v(out)
wrdata cmrr.dat vcm vdiff vout
.endc

.end
