v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@IN @@OUT @@VCTRL @@VBP @@GATE @@GATE_B @@VDD @@VSS @cell"
template="name=x1 cell=ring_stage_low"
}
V {}
S {}
E {}
T {The netlister writes only the instance line, for the stage cell named by the cell attribute.} -80 100 0 0 0.15 0.15 {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -40 100 -40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IN dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=OUT dir=out}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VCTRL dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VBP dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=GATE dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=GATE_B dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {IN} -75 -46 0 0 0.2 0.2 {}
T {OUT} 75 -46 0 1 0.2 0.2 {}
T {VCTRL} -75 -26 0 0 0.2 0.2 {}
T {VBP} -75 -6 0 0 0.2 0.2 {}
T {GATE} -75 14 0 0 0.2 0.2 {}
T {GATE_B} -75 34 0 0 0.2 0.2 {}
T {VDD} 5 -56 0 0 0.2 0.2 {}
T {VSS} 5 40 0 0 0.2 0.2 {}
T {@cell} 0 -5 0 0 0.25 0.25 {}
T {@name} 85 -75 0 0 0.2 0.2 {}
