slope-buffer model: closed-loop operating point
* ------------------------------------------------------------------
* op.sp   transistor operating points in unity gain at mid-supply, on and off
* ------------------------------------------------------------------

.include setup.inc
.include fixture.inc

Vsignal SIG   0     dc {vdd/2}
* Vshift holds IN 0.3 V above mid-supply for the first 20 us of a transient
Vshift  INS   SIG   dc 0 pwl(0 0.3 20u 0.3 20.01u 0)
Rsource INS   INP   50

* EN at DVDD, then low for the power-down operating point
Ven     EN    0     dc {dvdd}
xdut    VDD   0     DVDD  EN    INP OUT OUT   slope_buffer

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

* operating point at mid-supply
op
let n1a = v(xdut.n1a)
let n1b = v(xdut.xcore.n1b)
let x   = v(xdut.x)
let out = v(out)
let idd = -i(vdd)
wrdata op.dat n1a n1b x out idd

* power-down operating point at mid-supply
alter ven dc = 0
op
let idd = -i(vdd)
wrdata off.dat idd
.endc

.end
