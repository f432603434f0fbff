slope-buffer model: model loop
* ------------------------------------------------------------------
* loop_model.sp   open-loop gain of the Verilog-A model, loop fixture
* ------------------------------------------------------------------

.include parameters.inc
.include fixture.inc

Vsignal SIG   0     dc {vdd/2}
Rsource SIG   INP   50
Ndut    VDD   0     DVDD  DVDD  INP INN OUT   slope_buffer_model
Vinject INN   OUT   dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

ac dec 40 1 1g
let loopgain = -v(out)/v(inn)
let lgmag = mag(loopgain)
let lgph  = cph(loopgain)
wrdata loop.dat lgmag lgph
.endc

.end
