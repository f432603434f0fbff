slope-buffer cmrr bench
* ------------------------------------------------------------------
* cmrr.sp   DC common-mode rejection with a servo holding OUT
* ------------------------------------------------------------------

.include ../spice/slope_buffer.spice
.include fixture.spice

* common mode; Vshift holds it 0.3 V off mid-supply for the liveness run
Vshift  CMS   MID   dc 0.3
Vcm     CM    CMS   dc 0

* servo: the differential input is the target less OUT, so OUT follows CMS
Eservo  D     0     CMS OUT 1
Eplus   INPS  CM    D   0    0.5
Eminus  INNS  CM    D   0   -0.5
Rplus   INPS  INP   50
Rminus  INNS  INN   50

xdut    VDD   0     INP INN OUT   slope_buffer

.control
set wr_singlescale
set wr_vecnames

* liveness run
tran 20n 20u
let isup = -i(vdd)
let vin  = v(inp)
let vout = v(out)
wrdata live.dat vdd isup vin vout
alter vshift dc=0

* common mode stepped 100 mV about mid-supply; tight tolerances resolve microvolts
option reltol=1e-6 vntol=1e-12
dc vcm -0.05 0.05 0.1
let vcm   = v(cm)
let vdiff = v(inp)-v(inn)
let vout  = v(out)
wrdata cmrr.dat vcm vdiff vout
.endc

.end
