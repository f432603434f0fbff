slope-buffer model: compensation block
* ------------------------------------------------------------------
* comp.sp   sb_comp admittance from X to N1A
* ------------------------------------------------------------------

.include setup.inc
.include op.inc

xcomp   X     N1A   0                         sb_comp
Vx      X     0     dc {op_x} ac 1
Vn1     N1A   0     dc {op_n1}

.control
set wr_singlescale
set wr_vecnames

ac dec 10 1k 1g
let ir = real(i(vn1))
let ii = imag(i(vn1))
wrdata comp.dat ir ii
.endc

.end
