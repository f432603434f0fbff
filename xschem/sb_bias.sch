v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sb_bias} -460 -200 0 0 0.6 0.6 {}
T {Beta-multiplier reference for the NB sinks and PB sources, with start-up} -460 -140 0 0 0.3 0.3 {}
T {MS2C: weak pull-up; gates on NB,
0 V until start-up, so no gate
holds all of VDD once biased} -205 85 0 0 0.25 0.25 {layer=4}
T {MS2B: weak pull-up} -205 185 0 0 0.25 0.25 {layer=4}
T {MS2A: weak pull-up,
three in series for
about 1.4 uA at start} -205 280 0 0 0.25 0.25 {layer=4}
T {MS3: senses NB,
overpowers the
pull-up once biased} -205 425 0 0 0.25 0.25 {layer=4}
T {MS1: start-up
device, pulls PB
low while SU is
high} -30 420 0 0 0.25 0.25 {layer=4}
T {CW_PB: estimated wire load} 130 380 0 0 0.25 0.25 {layer=4}
T {MB2D: one of four
units, K = 4} 270 298 0 0 0.25 0.25 {layer=4}
T {MB2C: one of four
units, K = 4} 430 298 0 0 0.25 0.25 {layer=4}
T {MB2B: one of four
units, K = 4} 590 298 0 0 0.25 0.25 {layer=4}
T {MB2A: one of four
units, K = 4} 750 298 0 0 0.25 0.25 {layer=4}
T {RB: sets 10 uA a branch} 560 410 0 0 0.25 0.25 {layer=4}
T {MB4: PB diode, unit of every PB source} 630 85 0 1 0.25 0.25 {layer=4}
T {MB3: mirror into the
reference diode} 1110 80 0 0 0.25 0.25 {layer=4}
T {MB1: reference diode,
unit of every NB sink
(10 uA)} 1110 240 0 0 0.25 0.25 {layer=4}
T {CW_NB: estimated wire load} 1310 260 0 0 0.25 0.25 {layer=4}
N -460 0 -300 0 {lab=VDD}
N -300 0 760 0 {lab=VDD}
N 760 0 1000 0 {lab=VDD}
N -460 560 -420 560 {lab=VSS}
N -420 560 -300 560 {lab=VSS}
N -300 560 -40 560 {lab=VSS}
N -40 560 120 560 {lab=VSS}
N 120 560 520 560 {lab=VSS}
N 520 560 1000 560 {lab=VSS}
N 1000 560 1300 560 {lab=VSS}
N -300 0 -300 70 {lab=VDD}
N -300 130 -300 170 {lab=P2}
N -300 230 -300 270 {lab=P1}
N -300 330 -300 370 {lab=SU}
N -300 370 -300 410 {lab=SU}
N -300 440 -300 470 {lab=VSS}
N -300 470 -300 560 {lab=VSS}
N -420 100 -340 100 {lab=NB}
N -420 200 -340 200 {lab=NB}
N -420 300 -340 300 {lab=NB}
N -420 100 -420 200 {lab=NB}
N -420 200 -420 300 {lab=NB}
N -420 300 -420 440 {lab=NB}
N -420 440 -340 440 {lab=NB}
N -300 370 -80 370 {lab=SU}
N -40 180 -40 340 {lab=PB}
N -40 370 -40 400 {lab=VSS}
N -40 400 -40 560 {lab=VSS}
N -40 180 120 180 {lab=PB}
N 120 180 280 180 {lab=PB}
N 280 180 440 180 {lab=PB}
N 440 180 600 180 {lab=PB}
N 600 180 760 180 {lab=PB}
N 120 240 120 560 {lab=VSS}
N 280 180 280 230 {lab=PB}
N 440 180 440 230 {lab=PB}
N 600 180 600 230 {lab=PB}
N 760 130 760 180 {lab=PB}
N 760 180 760 230 {lab=PB}
N 280 290 280 340 {lab=RS}
N 440 290 440 340 {lab=RS}
N 600 290 600 340 {lab=RS}
N 760 290 760 340 {lab=RS}
N 280 340 440 340 {lab=RS}
N 440 340 520 340 {lab=RS}
N 520 340 600 340 {lab=RS}
N 600 340 760 340 {lab=RS}
N 520 340 520 390 {lab=RS}
N 520 450 520 480 {lab=VSS}
N 520 480 520 560 {lab=VSS}
N 540 420 540 480 {lab=VSS}
N 520 480 540 480 {lab=VSS}
N 760 0 760 70 {lab=VDD}
N 760 70 760 100 {lab=VDD}
N 1000 0 1000 70 {lab=VDD}
N 1000 70 1000 100 {lab=VDD}
N 800 100 820 100 {lab=PB}
N 820 100 890 100 {lab=PB}
N 890 100 960 100 {lab=PB}
N 890 40 890 100 {lab=PB}
N 820 100 820 180 {lab=PB}
N 760 180 820 180 {lab=PB}
N 800 260 940 260 {lab=NB}
N 940 260 960 260 {lab=NB}
N 940 180 940 260 {lab=NB}
N 940 180 1000 180 {lab=NB}
N 1000 130 1000 180 {lab=NB}
N 1000 180 1000 230 {lab=NB}
N 1000 260 1000 290 {lab=VSS}
N 1000 290 1000 560 {lab=VSS}
N 1000 180 1300 180 {lab=NB}
N 1300 180 1380 180 {lab=NB}
N 1300 240 1300 560 {lab=VSS}
C {iopin.sym} -460 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -460 560 0 1 {name=p2 lab=VSS}
C {opin.sym} 1380 180 0 0 {name=p3 lab=NB}
C {opin.sym} 890 40 0 0 {name=p4 lab=PB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 260 0 0 {name=MB1 W=5 L=4 nf=1 mult=1}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 780 260 0 1 {name=MB2A W=5 L=4 nf=1 mult=1 body=VSS}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 620 260 0 1 {name=MB2B W=5 L=4 nf=1 mult=1 body=VSS}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 460 260 0 1 {name=MB2C W=5 L=4 nf=1 mult=1 body=VSS}
C {sky130_fd_pr/nfet3_g5v0d10v5.sym} 300 260 0 1 {name=MB2D W=5 L=4 nf=1 mult=1 body=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 420 2 0 {name=RB W=1.41 L=68 mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 980 100 0 0 {name=MB3 W=16 L=4 nf=1 mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 780 100 0 1 {name=MB4 W=16 L=4 nf=1 mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -60 370 0 0 {name=MS1 W=1 L=1 nf=1 mult=1}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -320 300 0 0 {name=MS2A W=0.42 L=20 nf=1 mult=1 body=VDD}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -320 200 0 0 {name=MS2B W=0.42 L=20 nf=1 mult=1 body=VDD}
C {sky130_fd_pr/pfet3_g5v0d10v5.sym} -320 100 0 0 {name=MS2C W=0.42 L=20 nf=1 mult=1 body=VDD}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -320 440 0 0 {name=MS3 W=5 L=4 nf=1 mult=1}
C {devices/capa.sym} 1300 210 0 0 {name=CW_NB value=20f m=1}
C {devices/capa.sym} 120 210 0 0 {name=CW_PB value=20f m=1}
C {lab_pin.sym} 320 260 0 1 {name=l1 sig_type=std_logic lab=NB}
C {lab_pin.sym} 480 260 0 1 {name=l2 sig_type=std_logic lab=NB}
C {lab_pin.sym} 640 260 0 1 {name=l3 sig_type=std_logic lab=NB}
C {lab_pin.sym} -340 440 0 0 {name=l4 sig_type=std_logic lab=NB}
C {lab_wire.sym} 380 340 0 0 {name=l5 sig_type=std_logic lab=RS}
C {lab_wire.sym} -100 370 0 0 {name=l6 sig_type=std_logic lab=SU}
C {lab_wire.sym} -300 250 0 0 {name=l7 sig_type=std_logic lab=P1}
C {lab_wire.sym} -300 150 0 0 {name=l8 sig_type=std_logic lab=P2}
C {lab_wire.sym} 60 180 0 0 {name=l9 sig_type=std_logic lab=PB}
C {lab_wire.sym} 1080 180 0 0 {name=l10 sig_type=std_logic lab=NB}
