slope-buffer noise bench
* ------------------------------------------------------------------
* noise.sp   input-referred noise density in unity gain
* ------------------------------------------------------------------

.include ../spice/slope_buffer.spice
.include fixture.spice

Vsignal SIG   0     dc {vdd/2} ac 1
* Vshift holds IN 0.3 V above mid-supply for the first 20 us of a transient
Vshift  INS   SIG   dc 0 pwl(0 0.3 20u 0.3 20.01u 0)
Rsource INS   INP   50

xdut    VDD   0     DVDD  DVDD  INP OUT OUT   slope_buffer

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

* density referred to the signal source; KLU must stay off, because it breaks .noise
noise v(out) vsignal dec 20 1 100meg
setplot noise1
let onoise = onoise_spectrum
let inoise = inoise_spectrum
wrdata noise.dat onoise inoise

* Each device's share from 10 Hz to 1 MHz goes to a file for the post
* script, which refuses a negative one (the kit's fully-on nfet trap).
noise v(out) vsignal dec 20 10 1meg 1
setplot noise4
print all > noise_parts.txt
.endc

.end
