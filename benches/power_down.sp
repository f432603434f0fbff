slope-buffer power-down bench
* ------------------------------------------------------------------
* power_down.sp   supply current and OUT leakage with EN low
* ------------------------------------------------------------------

.include ../spice/slope_buffer.spice
.include fixture.spice

* enable is 1 for the liveness run and 0 after it
.param  enable = 1
Ven     EN    0     dc {dvdd*enable}

Vsignal SIG   0     dc {vdd/2}
* Vshift holds IN 0.3 V above mid-supply for the first 20 us of a transient
Vshift  INS   SIG   dc 0 pwl(0 0.3 20u 0.3 20.01u 0)
Rsource INS   INP   50

* OUT reaches the load and the forcing source through switches: the load
* is removed for the leakage run alone, and OUT forced in nine steps of
* 20 us from inside VSS to inside VDD, by inside
.param  force  = 0
.param  inside = 0.5
.param  rise   = {(vdd - 2*inside)/8}
Vforce  FORCE 0     dc 0 pwl(0 {inside} 20u {inside} 20.01u {inside+rise}
+                                  40u {inside+rise} 40.01u {inside+2*rise}
+                                  60u {inside+2*rise} 60.01u {inside+3*rise}
+                                  80u {inside+3*rise} 80.01u {inside+4*rise}
+                                  100u {inside+4*rise} 100.01u {inside+5*rise}
+                                  120u {inside+5*rise} 120.01u {inside+6*rise}
+                                  140u {inside+6*rise} 140.01u {inside+7*rise}
+                                  160u {inside+7*rise} 160.01u {vdd-inside})
Vprobe  FORCE FP    dc 0
Sforce  FP    OUTL  SELECT 0  switch
Sload   OUTL  OUT   SELECT 0  switchback
Vselect SELECT 0    dc {force}
.model  switch     sw vt=0.5 vh=0.1 ron=1 roff=1e15
.model  switchback sw vt=0.5 vh=0.1 ron=1e15 roff=1

xdut    VDD   0     DVDD  EN    INP OUTL OUTL  slope_buffer

.options method=gear

.control
set wr_singlescale
set wr_vecnames

* liveness run, enabled
tran 20n 30u
let isup  = -i(vdd)
let iload = i(vload)
let vin   = v(inp)
let vout  = v(out)
wrdata live.dat vdd isup iload vin vout

* supply start with EN low
alterparam enable = 0
reset
tran 20n 60u
let idd   = -i(vdd)
let idvdd = -i(vdvdd)
wrdata off.dat vdd idd idvdd

* load removed, OUT forced inside each rail
alterparam force = 1
reset
tran 20n 180u
let iout  = i(vprobe)
let vforce = v(force)
let vout  = v(outl)
wrdata leak.dat vdd vforce vout iout
.endc

.end
