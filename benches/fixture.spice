* ------------------------------------------------------------------
* fixture.spice   supply and load shared by the benches
* ------------------------------------------------------------------

.param ramp_us = 1

* supply, ramped from zero in every transient
Vdd     VDD   0     dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})

* logic supply, up before VDD; EN is tied to it unless a bench drives it
Vdvdd   DVDD  0     dc {dvdd}

* load returned to mid-supply, through a sense source
Emid    MID   0     VDD 0 0.5
Vload   OUT   LOAD  dc 0
Rload   LOAD  MID   1k
Cload   LOAD  MID   20p
