v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sb_comp} 40 -220 0 0 0.6 0.6 {}
T {Miller compensation from X back to the N1A Lee node} 40 -160 0 0 0.3 0.3 {}
T {CC1: Miller capacitor, one unit of a
2 x 2 array, because the kit draws
MIM plates of at most 30 um a side.
Four units of 14.4 um give 1.69 pF
(kit model at tt, ngspice .ac), for
4 MHz with slow transistors at 85 C.
Metal 3 plate (c1) on the driven side} 40 -125 0 0 0.25 0.25 {layer=4}
T {CC2: Miller capacitor unit, as CC1} 40 360 0 0 0.25 0.25 {layer=4}
T {CC3: Miller capacitor unit, as CC1} 40 390 0 0 0.25 0.25 {layer=4}
T {CC4: Miller capacitor unit, as CC1} 40 420 0 0 0.25 0.25 {layer=4}
T {RZ: series resistor, 2.12 kOhm at tt;
tracks R_B, so Rz times gm
holds over corners} 470 -70 0 0 0.25 0.25 {layer=4}
N 60 40 140 40 {lab=N1A}
N 140 40 200 40 {lab=N1A}
N 200 40 260 40 {lab=N1A}
N 260 40 320 40 {lab=N1A}
N 140 40 140 70 {lab=N1A}
N 200 40 200 70 {lab=N1A}
N 260 40 260 70 {lab=N1A}
N 320 40 320 70 {lab=N1A}
N 140 130 140 170 {lab=RZ}
N 200 130 200 170 {lab=RZ}
N 260 130 260 170 {lab=RZ}
N 320 130 320 170 {lab=RZ}
N 140 170 200 170 {lab=RZ}
N 200 170 260 170 {lab=RZ}
N 260 170 320 170 {lab=RZ}
N 320 170 560 170 {lab=RZ}
N 60 280 620 280 {lab=VSS}
N 580 140 620 140 {lab=VSS}
N 620 140 620 280 {lab=VSS}
N 560 40 560 110 {lab=X}
N 560 40 720 40 {lab=X}
C {iopin.sym} 720 40 0 0 {name=p1 lab=X}
C {iopin.sym} 60 40 0 1 {name=p2 lab=N1A}
C {iopin.sym} 60 280 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 100 0 0 {name=CC1 W=14.4 L=14.4 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=CC2 W=14.4 L=14.4 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 100 0 0 {name=CC3 W=14.4 L=14.4 MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 100 0 0 {name=CC4 W=14.4 L=14.4 MF=1}
C {sky130_fd_pr/res_high_po.sym} 560 140 0 1 {name=RZ W=1.41 L=8 mult=1}
C {lab_wire.sym} 440 170 0 0 {name=l1 sig_type=std_logic lab=RZ}
