slope-buffer model: core block
* ------------------------------------------------------------------
* core.sp   sb_core conductances at the balanced operating point
* ------------------------------------------------------------------

.include setup.inc
.include op.inc

Vdd     VDD   0     dc {vdd}
Vdvdd   DVDD  0     dc {dvdd}
xbias   VDD   0     DVDD DVDD NB PB EN_H ENB_H sb_bias
xcore   VDD   0     INP INN NB N1A X          sb_core
xout    VDD   0     X   OUT NB EN_H ENB_H     sb_output

* inputs at mid-supply; the series sources are swept about it
Vmid    MID   0     dc {vdd/2}
Vinp    INP   MID   dc 0 ac 1
Vinn    INN   MID   dc 0

* Lee nodes held equal, N1B reached through its flattened name
Vn1     N1    0     dc {op_n1}
Vha     N1A   N1    dc 0 ac 0
Vhb     xcore.n1b N1 dc 0 ac 0

* X and OUT held where the closed loop puts them
Vx      XH    0     dc {op_x}
Vhx     X     XH    dc 0 ac 0
Vho     OUT   0     dc {op_out}

.control
set wr_singlescale
set wr_vecnames

* balanced operating point
op
let fa  = v(xcore.fa)
let fb  = v(xcore.fb)
let iha = i(vha)
let ihb = i(vhb)
let ihx = i(vhx)
wrdata core_op.dat fa fb iha ihb ihx

* small signal, one source at a time
ac dec 10 10 100meg
let ira = real(i(vha))
let iia = imag(i(vha))
let irb = real(i(vhb))
let irx = real(i(vhx))
wrdata core_inp.dat ira iia irb irx

alter @vinp[acmag] = 0
alter @vha[acmag] = 1
ac dec 10 10 100meg
let ira = real(i(vha))
let iia = imag(i(vha))
let irb = real(i(vhb))
let rfa = real(v(xcore.fa))
let ifa = imag(v(xcore.fa))
let rfb = real(v(xcore.fb))
let irx = real(i(vhx))
let iix = imag(i(vhx))
wrdata core_n1a.dat ira iia irb rfa ifa rfb irx iix

alter @vha[acmag] = 0
alter @vhb[acmag] = 1
ac dec 10 10 100meg
let ira = real(i(vha))
let irb = real(i(vhb))
let iib = imag(i(vhb))
let rfb = real(v(xcore.fb))
let irx = real(i(vhx))
wrdata core_n1b.dat ira irb iib rfb irx

alter @vhb[acmag] = 0
alter @vhx[acmag] = 1
ac dec 10 10 100meg
let irx = real(i(vhx))
let iix = imag(i(vhx))
wrdata core_x.dat irx iix

* large signal: pair steered, stage 2 steered
dc vinp -1 1 0.01
let iha = i(vha)
let ihb = i(vhb)
wrdata core_pair.dat iha ihb

dc vha -0.8 0.8 0.01
let ihx = i(vhx)
wrdata core_stage.dat ihx
.endc

.end
