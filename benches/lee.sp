slope-buffer lee bench
* ------------------------------------------------------------------
* lee.sp   first-stage differential sweep, traced up and down
* ------------------------------------------------------------------

.include ../spice/slope_buffer.spice
.include fixture.spice

* sweep shape: vd = knee sinh(k U), near-constant rate inside the knee, span at U = 1
* The Miller loop lags N1A by some 80 us at balance, so 8 s a way (10 mV/s
* inside the knee) keeps the lag gap of a sound stage near 2 uV.
.param span  = 0.3
.param knee  = 10m
.param hold  = 1m
.param half  = 8
.csparam hold  = {hold}
.csparam tstop = {hold + 2*half}

* common mode; Vshift holds it 0.3 V above mid-supply for the first 20 us of a transient
Vshift  CMS   MID   dc 0 pwl(0 0.3 20u 0.3 20.01u 0)

* unity-gain servo for the liveness run, opened for the sweeps
Eservo  DS    0     CMS OUT 1

* sweep control U, held at zero by Etri through the liveness run; the
* triangle holds at -1, then runs up to 1 and back
Vtri    TRI   0     dc 0 pwl(0 -1 {hold} -1 {hold + half} 1 {hold + 2*half} -1)
Etri    U     0     TRI 0    0
Bsweep  D     DS    V = {knee}*sinh({asinh(span/knee)}*V(U)) + V(SV)

* servo for the DC curve, off until then: it holds N1A - N1B at the target YT
* through the differential input. Its gain of 100 keeps the servo line flatter
* than the middle branch of any latch, so each target has one solution.
Vtarget YT    0     dc 0
Eclamp  SR    0     POLY(3) xdut.n1a 0 xdut.xcore.n1b 0 YT 0  0 100 -100 -100
Eservo2 SV    0     SR  0    0
Eplus   INPS  CMS   D   0    0.5
Eminus  INNS  CMS   D   0   -0.5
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

* open loop at mid-supply
alter eservo gain=0

* Newton stops within about 5 uV on the 5 V nodes and 0.3 uV at the input
option reltol=1e-6 vntol=1e-12

* ends of N1A - N1B at the ends of the span, which the servo must stay inside
alter etri gain=1
dc vtri -1 1 2
let yend = v(xdut.n1a)-v(xdut.xcore.n1b)
let ylo  = yend[1] + 0.05*(yend[0] - yend[1])
let yhi  = yend[0] - 0.05*(yend[0] - yend[1])
let ystep = (yhi - ylo)/500
alter etri gain=0

* DC curve, swept in N1A - N1B by the servo: the input that holds each target
* is single-valued even through a latch, where it turns back
alter eservo2 gain=1
dc vtarget $&ylo $&yhi $&ystep
let vd = v(inp)-v(inn)
let y  = v(xdut.n1a)-v(xdut.xcore.n1b)
wrdata lee_dc.dat vd y
alter eservo2 gain=0
alter etri gain=1

* The two curves are traced by a slow transient, in which the node
* capacitances pick a branch where a latch has two.
* The supply starts again from zero, and the hold at -0.3 V lets the off side settle.
tran 4m $&tstop $&hold 4m
let vd = v(inp)-v(inn)
let y  = v(xdut.n1a)-v(xdut.xcore.n1b)
wrdata lee_tran.dat vd y
.endc

.end
