v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} 85 -62 0 0 0.2 0.2 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
L 4 0 -70 0 -50 {}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
L 4 0 50 0 70 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=IN dir=in}
L 4 -100 -20 -80 -20 {}
T {IN} -75 -24 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT dir=out}
L 4 80 -20 100 -20 {}
T {OUT} 75 -24 0 1 0.2 0.2 {}
