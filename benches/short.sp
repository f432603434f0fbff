slope-buffer short bench
* ------------------------------------------------------------------
* short.sp   OUT shorted to each rail and released
* ------------------------------------------------------------------

.include ../spice/slope_buffer.spice
.include fixture.spice

* IN at mid-supply to 30 us for the quiescent current, then 0.5 V towards
* VDD for the short to VSS and 0.5 V towards VSS for the short to VDD
Vsignal SIG   0     dc {vdd/2} pwl(0 {vdd/2} 30u {vdd/2} 30.01u {vdd/2+0.5}
+                                  70u {vdd/2+0.5} 70.01u {vdd/2-0.5})
* Vshift holds IN 0.3 V above mid-supply for the first 20 us of a transient
Vshift  INS   SIG   dc 0 pwl(0 0.3 20u 0.3 20.01u 0)
Rsource INS   INP   50

* VSS pin through its own sense source
Vss     VSSP  0     dc 0
xdut    VDD   VSSP  DVDD  DVDD  INP OUT OUT   slope_buffer

* 0.5 Ohm shorts, both after the liveness run's 30 us: to VSS from 35 to
* 55 us, to VDD from 75 to 95 us
Vlow    CLOW  0     dc 0 pwl(0 0 35u 0 35.01u 1 55u 1 55.01u 0)
Vhigh   CHIGH 0     dc 0 pwl(0 0 75u 0 75.01u 1 95u 1 95.01u 0)
Slow    OUT   0     CLOW  0  shortsw
Shigh   OUT   VDD   CHIGH 0  shortsw
.model  shortsw sw vt=0.5 vh=0.1 ron=0.5 roff=1e12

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

* both shorts and releases after a supply start
save v(vdd) i(vdd) i(vss) v(clow) v(chigh) v(inp) v(out) v(xdut.x) v(xdut.xout.gp) v(xdut.xout.sm)
tran 5n 110u 15u
let idd   = -i(vdd)
let iss   = i(vss)
let short_low  = v(clow)
let short_high = v(chigh)
let vin   = v(inp)
let vout  = v(out)
let vx    = v(xdut.x)
let vgp   = v(xdut.xout.gp)
let vsm   = v(xdut.xout.sm)
wrdata short.dat vdd idd iss short_low short_high vin vout vx vgp vsm
.endc

.end
