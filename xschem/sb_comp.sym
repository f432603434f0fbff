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
L 7 80 -10 100 -10 {}
T {X} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=X dir=inout}
L 7 80 10 100 10 {}
T {N1A} 75 4 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=N1A dir=inout}
L 7 0 60 0 80 {}
T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} -80 -80 0 0 0.25 0.25 {}
T {@name} 80 -80 0 1 0.25 0.25 {}
