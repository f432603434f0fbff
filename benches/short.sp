slope-buffer short bench
* ------------------------------------------------------------------
* short.sp   OUT shorted to each rail and released, and powered up shorted
* ------------------------------------------------------------------

.include ../spice/slope_buffer.spice
.include fixture.spice

* IN at mid-supply to 30 us for the quiescent current, then 0.5 V towards
* VDD for the short to VSS and 0.5 V towards VSS for the short to VDD
Vsignal SIG   0     dc {vdd/2} pwl(0 {vdd/2} 30u {vdd/2} 30.01u {vdd/2+0.5}
+                                  70u {vdd/2+0.5} 70.01u {vdd/2-0.5})
* Vshift holds IN 0.3 V above mid-supply for the first 20 us of a transient
Vshift  SHIFT SIG   dc 0 pwl(0 0.3 20u 0.3 20.01u 0)
* in the power-up runs (UP at 1) IN is 0.55 of VDD from the start of the ramp
Vup     UP    0     dc 0
Bsignal INS   0     V = V(UP) > 0.5 ? 0.55*V(VDD) : V(SHIFT)
Rsource INS   INP   50

* VSS pin through its own sense source
Vss     VSSP  0     dc 0
xdut    VDD   VSSP  DVDD  DVDD  INP OUT OUT   slope_buffer

* 0.5 Ohm shorts, both after the liveness run's 30 us: to VSS from 35 to
* 55 us, to VDD from 75 to 95 us. In the power-up runs (UP at 1) UPLOW or
* UPHIGH closes its short from time zero instead. The sense sources carry
* the current that flows from OUT into each short.
Vlow    TLOW  0     dc 0 pwl(0 0 35u 0 35.01u 1 55u 1 55.01u 0)
Vhigh   THIGH 0     dc 0 pwl(0 0 75u 0 75.01u 1 95u 1 95.01u 0)
Vuplow  UPLOW 0     dc 0
Vuphigh UPHIGH 0    dc 0
Bclow   CLOW  0     V = V(UP) > 0.5 ? V(UPLOW) : V(TLOW)
Bchigh  CHIGH 0     V = V(UP) > 0.5 ? V(UPHIGH) : V(THIGH)
Vslow   OUT   SL    dc 0
Vshigh  OUT   SH    dc 0
Slow    SL    0     CLOW  0  shortsw
Shigh   SH    VDD   CHIGH 0  shortsw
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

* power-up into a short, VDD ramped in 1 us and then in 1 ms, OUT shorted
* to VSS and then to VDD from time zero, IN at 0.55 VDD. iout is the current
* that the amplifier drives out of OUT, into the short and into the load.
save v(vdd) v(out) i(vslow) i(vshigh) i(vload)
alter vup dc = 1
alter vuplow dc = 1
tran 20n 60u
let iout = i(vslow) + i(vshigh) + i(vload)
let vout = v(out)
wrdata up_1us_vss.dat vdd vout iout
alter vuplow dc = 0
alter vuphigh dc = 1
tran 20n 60u
let iout = i(vslow) + i(vshigh) + i(vload)
let vout = v(out)
wrdata up_1us_vdd.dat vdd vout iout

* 1 ms ramp, after a reset that also undoes the alters above
alterparam ramp_us = 1000
reset
alter vup dc = 1
alter vuplow dc = 1
tran 100n 1060u
let iout = i(vslow) + i(vshigh) + i(vload)
let vout = v(out)
wrdata up_1ms_vss.dat vdd vout iout
alter vuplow dc = 0
alter vuphigh dc = 1
tran 100n 1060u
let iout = i(vslow) + i(vshigh) + i(vload)
let vout = v(out)
wrdata up_1ms_vdd.dat vdd vout iout
.endc

.end
