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
L 7 -100 -20 -80 -20 {}
T {INP} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INP dir=in}
L 7 -100 0 -80 0 {}
T {INN} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INN dir=in}
L 7 -100 20 -80 20 {}
T {NB} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=NB dir=in}
L 7 80 -20 100 -20 {}
T {N1A} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=N1A dir=out}
L 7 80 0 100 0 {}
T {X} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=X dir=out}
T {@symname} -80 -80 0 0 0.25 0.25 {}
T {@name} 80 -80 0 1 0.25 0.25 {}
