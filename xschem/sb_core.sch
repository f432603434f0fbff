v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sb_core} -240 -440 0 0 0.6 0.6 {}
T {Input pair with Lee load, source followers and second stage} -240 -380 0 0 0.3 0.3 {}
T {M7: follower, four units of 4 um in its
own p-well in deep n-well, body to
source; wide and short for a pole far
above the crossover} -220 -30 0 0 0.25 0.25 {layer=4}
T {M9: follower sink, two units
(20 uA) for follower gm} -220 200 0 0 0.25 0.25 {layer=4}
T {M3: Lee diode, 20 units of
1.6 um in the two outer rows
of the Lee array, 192 um2
for the latch margin} 330 -200 0 0 0.25 0.25 {layer=4}
T {M6: Lee cross device, 18
units of 1.6 um beside M4} 570 -200 0 0 0.25 0.25 {layer=4}
T {M5: Lee cross device, 18 units
of 1.6 um beside M3 for 0.9
of the diode, 173 um2} 850 -200 0 0 0.25 0.25 {layer=4}
T {M4: Lee diode, 20
units of 1.6 um in
the two inner rows
of the Lee array} 1090 -200 0 0 0.25 0.25 {layer=4}
T {M8: follower, as M7} 1230 -200 0 0 0.25 0.25 {layer=4}
T {M13: mirror diode, W/L 10 for
X headroom, small gate area
for a mirror pole far above
the crossover} 1490 -200 0 0 0.25 0.25 {layer=4}
T {M14: mirror output} 1730 -200 0 0 0.25 0.25 {layer=4}
T {M1: input pair, 40 um2 for 1.8 mV sigma; W/L
2.5 keeps gm1 low against the Lee g; shared
p-well in deep n-well tied to TAIL} 230 290 0 0 0.25 0.25 {layer=4}
T {M16: tail, two units (20 uA)} 710 370 0 0 0.25 0.25 {layer=4}
T {M2: input pair, as M1} 880 290 0 0 0.25 0.25 {layer=4}
T {M10: follower sink, as M9} 1230 262 0 0 0.25 0.25 {layer=4}
T {M11: stage-2 pair,
long L for gain} 1370 290 0 0 0.25 0.25 {layer=4}
T {M12: stage-2 pair; gate from the
N1A follower so X inverts N1A} 1730 280 0 0 0.25 0.25 {layer=4}
T {M15: stage-2 tail, four units (40 uA)} 1610 375 0 0 0.25 0.25 {layer=4}
N -240 -240 180 -240 {lab=VDD}
N 180 -240 320 -240 {lab=VDD}
N 320 -240 560 -240 {lab=VDD}
N 560 -240 840 -240 {lab=VDD}
N 840 -240 1080 -240 {lab=VDD}
N 1080 -240 1220 -240 {lab=VDD}
N 1220 -240 1480 -240 {lab=VDD}
N 1480 -240 1720 -240 {lab=VDD}
N -240 600 180 600 {lab=VSS}
N 180 600 700 600 {lab=VSS}
N 700 600 1220 600 {lab=VSS}
N 1220 600 1600 600 {lab=VSS}
N 180 -240 180 30 {lab=VDD}
N 180 60 180 90 {lab=FA}
N 180 90 180 150 {lab=FA}
N 180 150 180 200 {lab=FA}
N 180 230 180 260 {lab=VSS}
N 180 260 180 600 {lab=VSS}
N 320 -240 320 -30 {lab=VDD}
N 320 -30 320 0 {lab=VDD}
N 320 30 320 60 {lab=N1A}
N 360 0 380 0 {lab=N1A}
N 380 0 380 60 {lab=N1A}
N 220 60 320 60 {lab=N1A}
N 320 60 380 60 {lab=N1A}
N 380 60 560 60 {lab=N1A}
N 560 -240 560 -30 {lab=VDD}
N 560 -30 560 0 {lab=VDD}
N 560 30 560 60 {lab=N1A}
N 560 60 560 100 {lab=N1A}
N 560 100 560 170 {lab=N1A}
N 840 -240 840 -30 {lab=VDD}
N 840 -30 840 0 {lab=VDD}
N 840 30 840 60 {lab=N1B}
N 840 60 840 100 {lab=N1B}
N 840 100 840 170 {lab=N1B}
N 1080 -240 1080 -30 {lab=VDD}
N 1080 -30 1080 0 {lab=VDD}
N 1080 30 1080 60 {lab=N1B}
N 1020 0 1040 0 {lab=N1B}
N 1020 0 1020 60 {lab=N1B}
N 840 60 1020 60 {lab=N1B}
N 1020 60 1080 60 {lab=N1B}
N 1080 60 1180 60 {lab=N1B}
N 600 0 840 100 {lab=N1B}
N 560 100 800 0 {lab=N1A}
N 560 200 560 230 {lab=TAIL}
N 560 230 560 260 {lab=TAIL}
N 840 200 840 230 {lab=TAIL}
N 840 230 840 260 {lab=TAIL}
N 560 260 700 260 {lab=TAIL}
N 700 260 840 260 {lab=TAIL}
N 700 260 700 300 {lab=TAIL}
N 700 330 700 360 {lab=VSS}
N 700 360 700 600 {lab=VSS}
N 1220 -240 1220 30 {lab=VDD}
N 1220 60 1220 90 {lab=FB}
N 1220 90 1220 150 {lab=FB}
N 1220 150 1220 200 {lab=FB}
N 1220 230 1220 260 {lab=VSS}
N 1220 260 1220 600 {lab=VSS}
N 1220 150 1400 150 {lab=FB}
N 1400 150 1400 200 {lab=FB}
N 1400 200 1440 200 {lab=FB}
N 1480 -240 1480 -30 {lab=VDD}
N 1480 -30 1480 0 {lab=VDD}
N 1480 30 1480 80 {lab=XM}
N 1480 80 1480 170 {lab=XM}
N 1720 -240 1720 -30 {lab=VDD}
N 1720 -30 1720 0 {lab=VDD}
N 1720 30 1720 100 {lab=X}
N 1720 100 1720 170 {lab=X}
N 1520 0 1540 0 {lab=XM}
N 1540 0 1680 0 {lab=XM}
N 1540 0 1540 80 {lab=XM}
N 1480 80 1540 80 {lab=XM}
N 1480 230 1480 260 {lab=T2}
N 1720 230 1720 260 {lab=T2}
N 1480 260 1600 260 {lab=T2}
N 1600 260 1720 260 {lab=T2}
N 1600 260 1600 300 {lab=T2}
N 1600 330 1600 360 {lab=VSS}
N 1600 360 1600 600 {lab=VSS}
N 1720 100 1900 100 {lab=X}
C {iopin.sym} -240 -240 0 1 {name=p1 lab=VDD}
C {iopin.sym} -240 600 0 1 {name=p2 lab=VSS}
C {ipin.sym} -240 400 0 0 {name=p3 lab=INP}
C {ipin.sym} -240 440 0 0 {name=p4 lab=INN}
C {ipin.sym} -240 480 0 0 {name=p5 lab=NB}
C {opin.sym} 1900 40 0 0 {name=p6 lab=N1A}
C {opin.sym} 1900 100 0 0 {name=p7 lab=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 540 200 0 0 {name=M1 W=10 L=4 nf=2 mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 860 200 0 1 {name=M2 W=10 L=4 nf=2 mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 330 0 0 {name=M16 W=10 L=4 nf=2 mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 340 0 0 1 {name=M3 W=32 L=6 nf=20 mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1060 0 0 0 {name=M4 W=32 L=6 nf=20 mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 820 0 0 0 {name=M5 W=28.8 L=6 nf=18 mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 0 0 1 {name=M6 W=28.8 L=6 nf=18 mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 60 0 1 {name=M7 W=16 L=0.5 nf=4 mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 60 0 0 {name=M8 W=16 L=0.5 nf=4 mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 230 0 1 {name=M9 W=10 L=4 nf=2 mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 230 0 0 {name=M10 W=10 L=4 nf=2 mult=1}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1460 200 0 0 {name=M11 W=20 L=2 nf=2 mult=1 body=VSS}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 1740 200 0 1 {name=M12 W=20 L=2 nf=2 mult=1 body=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 1 {name=M13 W=12 L=1.2 nf=4 mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1700 0 0 0 {name=M14 W=12 L=1.2 nf=4 mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 330 0 0 {name=M15 W=20 L=4 nf=4 mult=1}
C {lab_pin.sym} 520 200 0 0 {name=l1 sig_type=std_logic lab=INP}
C {lab_pin.sym} 880 200 0 1 {name=l2 sig_type=std_logic lab=INN}
C {lab_pin.sym} 220 230 0 1 {name=l3 sig_type=std_logic lab=NB}
C {lab_pin.sym} 660 330 0 0 {name=l4 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1180 230 0 0 {name=l5 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1560 330 0 0 {name=l6 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1760 200 0 1 {name=l7 sig_type=std_logic lab=FA}
C {lab_wire.sym} 180 150 0 0 {name=l8 sig_type=std_logic lab=FA}
C {lab_wire.sym} 1320 150 0 0 {name=l9 sig_type=std_logic lab=FB}
C {lab_wire.sym} 640 260 0 0 {name=l10 sig_type=std_logic lab=TAIL}
C {lab_wire.sym} 1560 260 0 0 {name=l11 sig_type=std_logic lab=T2}
C {lab_wire.sym} 1480 130 0 0 {name=l12 sig_type=std_logic lab=XM}
C {lab_wire.sym} 300 60 0 0 {name=l13 sig_type=std_logic lab=N1A}
C {lab_wire.sym} 1160 60 0 0 {name=l14 sig_type=std_logic lab=N1B}
