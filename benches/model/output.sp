slope-buffer model: output block
* ------------------------------------------------------------------
* output.sp   sb_output transfer about the closed-loop operating point
* ------------------------------------------------------------------

.include setup.inc
.include op.inc

Vdd     VDD   0     dc {vdd}
Vdvdd   DVDD  0     dc {dvdd}
xbias   VDD   0     DVDD DVDD NB PB EN_H ENB_H sb_bias
xout    VDD   0     X   OUT NB EN_H ENB_H     sb_output

* X driven about its operating point, OUT held at its own
Vx      XH    0     dc {op_x}
Vdrive  X     XH    dc 0 ac 1
Vo      OH    0     dc {op_out}
Vho     OUT   OH    dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames

op
let idd = -i(vdd)
let iho = i(vho)
wrdata output_op.dat idd iho

ac dec 10 10 100meg
let iro = real(i(vho))
wrdata output_x.dat iro

alter @vdrive[acmag] = 0
alter @vho[acmag] = 1
ac dec 10 10 100meg
let iro = real(i(vho))
let iio = imag(i(vho))
wrdata output_out.dat iro iio

* output current against X - OUT
dc vdrive -0.6 0.6 0.005
let idd = -i(vdd)
let iho = i(vho)
wrdata output_sweep.dat idd iho
.endc

.end
