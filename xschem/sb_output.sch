v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sb_output} 40 -200 0 0 0.6 0.6 {}
T {Class-AB output stage: level-shift string and push-pull followers} 40 -140 0 0 0.3 0.3 {}
T {M18: string follower, 1/14.3 of M21; drain at VDD
like M21, so DIBL matches; own p-well in
deep n-well} 420 70 0 0 0.25 0.25 {layer=4}
T {M19: string diode, 1/14.3 of M22; L = 1 um keeps
DIBL small at its lower Vsd; own n-well} 420 215 0 0 0.25 0.25 {layer=4}
T {M20: string sink,
two NB units (20 uA)} 420 365 0 0 0.25 0.25 {layer=4}
T {M21: output NMOS follower, own p-well
in deep n-well} 990 120 0 0 0.25 0.25 {layer=4}
T {M22: output PMOS follower, own n-well,
L as M19} 990 285 0 0 0.25 0.25 {layer=4}
T {CW_SM: estimated wire load} 60 275 0 0 0.25 0.25 {layer=4}
T {CW_GP: estimated wire load} 650 380 0 0 0.25 0.25 {layer=4}
T {CW_OUT: estimated wire load, wire plus M21 p-well} 900 420 0 0 0.25 0.25 {layer=4}
N 60 0 320 0 {lab=VDD}
N 320 0 880 0 {lab=VDD}
N 60 460 320 460 {lab=VSS}
N 320 460 640 460 {lab=VSS}
N 640 460 880 460 {lab=VSS}
N 880 460 1260 460 {lab=VSS}
N 60 100 280 100 {lab=X}
N 60 380 280 380 {lab=NB}
N 320 0 320 70 {lab=VDD}
N 320 100 320 130 {lab=SM}
N 320 130 320 170 {lab=SM}
N 320 170 320 210 {lab=SM}
N 320 210 320 240 {lab=SM}
N 200 170 320 170 {lab=SM}
N 280 240 280 300 {lab=GP}
N 280 300 320 300 {lab=GP}
N 320 270 320 300 {lab=GP}
N 320 300 320 350 {lab=GP}
N 320 300 640 300 {lab=GP}
N 640 300 840 300 {lab=GP}
N 320 380 320 410 {lab=VSS}
N 320 410 320 460 {lab=VSS}
N 200 230 200 250 {lab=VSS}
N 640 360 640 460 {lab=VSS}
N 880 0 880 110 {lab=VDD}
N 880 140 880 170 {lab=OUT}
N 880 170 880 220 {lab=OUT}
N 880 220 880 270 {lab=OUT}
N 880 270 880 300 {lab=OUT}
N 880 330 880 460 {lab=VSS}
N 880 220 1260 220 {lab=OUT}
N 1260 220 1340 220 {lab=OUT}
N 1260 280 1260 460 {lab=VSS}
C {iopin.sym} 60 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} 60 460 0 1 {name=p2 lab=VSS}
C {ipin.sym} 60 100 0 0 {name=p3 lab=X}
C {opin.sym} 1340 220 0 0 {name=p4 lab=OUT}
C {ipin.sym} 60 380 0 0 {name=p5 lab=NB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 100 0 0 {name=M18 W=7 L=0.5 nf=1 mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 240 0 0 {name=M19 W=35 L=1 nf=2 mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 380 0 0 {name=M20 W=10 L=4 nf=2 mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 140 0 0 {name=M21 W=100 L=0.5 nf=10 mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 860 300 0 0 {name=M22 W=500 L=1 nf=10 mult=1}
C {devices/capa.sym} 200 200 0 0 {name=CW_SM value=20f m=1}
C {devices/capa.sym} 640 330 0 0 {name=CW_GP value=30f m=1}
C {devices/capa.sym} 1260 250 0 0 {name=CW_OUT value=150f m=1}
C {lab_pin.sym} 840 140 0 0 {name=l1 sig_type=std_logic lab=X}
C {lab_pin.sym} 200 250 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_wire.sym} 460 300 0 0 {name=l3 sig_type=std_logic lab=GP}
C {lab_wire.sym} 300 170 0 0 {name=l4 sig_type=std_logic lab=SM}
