v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 -20 100 -20 {}
L 4 80 20 100 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -30 -70 -20 {}
L 4 -70 -20 -80 -10 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=CK dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=RESET_B dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=Q dir=out}
B 5 97.5 17.5 102.5 22.5 {name=QB dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {CK} -65 -26 0 0 0.2 0.2 {}
T {RESET_B} -75 14 0 0 0.2 0.2 {}
T {Q} 65 -26 0 1 0.2 0.2 {}
T {QB} 65 14 0 1 0.2 0.2 {}
T {VDD} 5 -56 0 0 0.2 0.2 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
T {@symname} -40 -5 0 0 0.25 0.25 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
