slope-buffer lee bench
* ------------------------------------------------------------------
* lee.sp   first-stage differential sweep, up and down
* ------------------------------------------------------------------

.include ../spice/slope_buffer.spice
.include fixture.spice

* common mode; Vshift holds it 0.3 V above mid-supply for the first 20 us of a transient
Vshift  CMS   MID   dc 0 pwl(0 0.3 20u 0.3 20.01u 0)

* unity-gain servo for the liveness run, opened for the sweep
Eservo  DS    0     CMS OUT 1

* differential sweep, cubic in U: 20 uV steps at balance, 0.3 V at the ends
Vsweep  U     0     dc 0
Bsweep  D     DS    V = 0.02*V(U) + 0.28*V(U)*V(U)*V(U)
Eplus   INPS  CMS   D   0    0.5
Eminus  INNS  CMS   D   0   -0.5
Rplus   INPS  INP   50
Rminus  INNS  INN   50

xdut    VDD   0     INP INN OUT   slope_buffer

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

* open loop at mid-supply
alter eservo gain=0

* each point starts from the last, so a fold shows as two curves
dc vsweep -1 1 1m
let vd = v(inp)-v(inn)
let y  = v(xdut.n1a)-v(xdut.xcore.n1b)
wrdata lee_up.dat vd y
dc vsweep 1 -1 -1m
let vd = v(inp)-v(inn)
let y  = v(xdut.n1a)-v(xdut.xcore.n1b)
wrdata lee_dn.dat vd y
.endc

.end
