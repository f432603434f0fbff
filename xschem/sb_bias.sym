v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
L 7 0 -80 0 -60 {}
T {VDD} 0 -56 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 7 0 60 0 80 {}
T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 7 -100 -10 -80 -10 {}
T {DVDD} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=DVDD dir=inout}
L 7 -100 10 -80 10 {}
T {EN} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=EN dir=in}
L 7 80 -30 100 -30 {}
T {NB} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=NB dir=out}
L 7 80 -10 100 -10 {}
T {PB} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=PB dir=out}
L 7 80 10 100 10 {}
T {EN_H} 75 4 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=EN_H dir=out}
L 7 80 30 100 30 {}
T {ENB_H} 75 24 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=ENB_H dir=out}
T {@symname} -80 -80 0 0 0.25 0.25 {}
T {@name} 80 -80 0 1 0.25 0.25 {}
