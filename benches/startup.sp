slope-buffer startup bench
* ------------------------------------------------------------------
* startup.sp   bias start from a supply ramp, IN at 0.55 VDD
* ------------------------------------------------------------------

.include ../spice/slope_buffer.spice
.include fixture.spice

* IN at 0.55 of the supply, so a dead amplifier stays 5 % of VDD away; after
* the ramp plus 150 us IN returns to mid-supply for the quiescent-current test
.param  tend = {ramp_us*1u + 150u}
Vshare  SHARE 0     dc 0.05 pwl(0 0.05 {tend} 0.05 {tend+10n} 0)
Bsignal INS   0     V = V(VDD)*(0.5 + V(SHARE))
Rsource INS   INP   50

* EN tied to DVDD; with toggle = 1 it is low from 20 % to 70 % of the ramp,
* so the start-up must work after EN changes during the ramp
.param  toggle = 0
.param  tlow   = {ramp_us*0.2u}
.param  thigh  = {ramp_us*0.7u}
Ven     ENS   0     dc {dvdd} pwl(0 {dvdd} {tlow} {dvdd} {tlow+1n} {dvdd*(1-toggle)}
+                                  {thigh} {dvdd*(1-toggle)} {thigh+1n} {dvdd})
Ren     ENS   EN    1k

xdut    VDD   0     DVDD  EN    INP OUT OUT   slope_buffer

.csparam tstop = {tend + 20u}

.control
set wr_singlescale
set wr_vecnames

tran 20n $&tstop
let isup  = -i(vdd)
let iload = i(vload)
let vin   = v(inp)
let vout  = v(out)
wrdata startup.dat vdd isup iload vin vout
.endc

.end
