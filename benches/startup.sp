slope-buffer startup bench
* ------------------------------------------------------------------
* startup.sp   bias start from a supply ramp, IN at 0.55 VDD
* ------------------------------------------------------------------

.include ../spice/slope_buffer.spice
.include fixture.spice

* IN tracks 0.55 of the supply, so a dead amplifier stays 5 % of VDD away
Esignal INS   0     VDD 0 0.55
Rsource INS   INP   50

xdut    VDD   0     INP OUT OUT   slope_buffer

* ramp plus 150 us
.csparam tstop = {ramp_us*1u + 150u}

.control
set wr_singlescale
set wr_vecnames

tran 20n $&tstop
let isup = -i(vdd)
let vin  = v(inp)
let vout = v(out)
wrdata startup.dat vdd isup vin vout
.endc

.end
