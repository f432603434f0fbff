v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sb_comp} 40 -220 0 0 0.6 0.6 {}
T {Miller compensation from X back to the N1A Lee node} 40 -160 0 0 0.3 0.3 {}
T {CC: Miller capacitor, about 1.9 pF;
metal 3 bottom plate (c1) on
the driven side} 150 -70 0 0 0.25 0.25 {layer=4}
T {RZ: series resistor, about 1.7 kOhm;
tracks R_B, so Rz times gm
holds over corners} 470 -70 0 0 0.25 0.25 {layer=4}
T {CW_RZ: estimated wire load, wire plus metal 3 plate} 180 300 0 0 0.25 0.25 {layer=4}
N 60 40 200 40 {lab=N1A}
N 200 40 200 70 {lab=N1A}
N 200 130 200 170 {lab=RZ}
N 200 170 320 170 {lab=RZ}
N 320 170 560 170 {lab=RZ}
N 320 170 320 190 {lab=RZ}
N 320 250 320 280 {lab=VSS}
N 60 280 320 280 {lab=VSS}
N 320 280 620 280 {lab=VSS}
N 580 140 620 140 {lab=VSS}
N 620 140 620 280 {lab=VSS}
N 560 40 560 110 {lab=X}
N 560 40 720 40 {lab=X}
C {iopin.sym} 720 40 0 0 {name=p1 lab=X}
C {iopin.sym} 60 40 0 1 {name=p2 lab=N1A}
C {iopin.sym} 60 280 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=CC W=31 L=31 MF=1}
C {sky130_fd_pr/res_high_po.sym} 560 140 0 1 {name=RZ W=1.41 L=6 mult=1}
C {devices/capa.sym} 320 220 0 0 {name=CW_RZ value=30f m=1}
C {lab_wire.sym} 290 170 0 0 {name=l1 sig_type=std_logic lab=RZ}
