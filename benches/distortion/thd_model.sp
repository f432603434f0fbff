slope-buffer distortion: model
* ------------------------------------------------------------------
* thd_model.sp   model in unity gain, sine into the load
* ------------------------------------------------------------------

.include parameters.inc
.include point.inc
.include fixture.inc

Vsignal SIG   0     dc {vdd/2} sin({vdd/2} {amp} {freq})
Rsource SIG   INP   50
Ndut    VDD   0     DVDD  DVDD  INP OUT OUT   slope_buffer_model

* tight tolerances, for harmonics far below the fundamental
.options reltol=1e-6 vntol=1e-9 abstol=1e-14
.tran {tstep} {tstop} {tstart} {tstep}

.control
set wr_singlescale
set wr_vecnames
run
linearize v(out) v(inp)
let vout = v(out)
let vin  = v(inp)
wrdata thd.dat vin vout
.endc

.end
