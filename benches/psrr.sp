slope-buffer psrr bench
* ------------------------------------------------------------------
* psrr.sp   supply rejection from VDD and from VSS
* ------------------------------------------------------------------

.include ../spice/slope_buffer.spice
.include fixture.spice

Vsignal SIG   0     dc {vdd/2}
* Vshift holds IN 0.3 V above mid-supply for the first 20 us of a transient
Vshift  INS   SIG   dc 0 pwl(0 0.3 20u 0.3 20.01u 0)
Rsource INS   INP   50

* Ripple goes in series with the amplifier's own supply pins, so that the
* load's mid-supply return stays quiet.
Vripple VDD   VDDA  dc 0 ac 0
Vground VSSA  0     dc 0 ac 0

xdut    VDDA  VSSA  DVDD  DVDD  INP OUT OUT   slope_buffer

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

* ripple on VDD
alter vripple acmag = 1
ac dec 20 1 100meg
let gain = mag(v(out))
wrdata psrr_vdd.dat gain

* ripple on VSS
alter vripple acmag = 0
alter vground acmag = 1
ac dec 20 1 100meg
let gain = mag(v(out))
wrdata psrr_vss.dat gain
.endc

.end
