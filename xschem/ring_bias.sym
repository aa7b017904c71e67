v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VCTRL dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=VBP dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {VCTRL} -75 -6 0 0 0.2 0.2 {}
T {VBP} 75 -6 0 1 0.2 0.2 {}
T {VDD} 5 -36 0 0 0.2 0.2 {}
T {VSS} 5 20 0 0 0.2 0.2 {}
T {@symname} -40 -25 0 0 0.25 0.25 {}
T {@name} 85 -55 0 0 0.2 0.2 {}
