v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
T {@symname} -40 -6 0 0 0.25 0.25 {}
T {@name} 85 -72 0 0 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -60 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 80 0 60 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INP dir=in}
L 4 -100 -30 -80 -30 {}
T {INP} -75 -34 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=INN dir=in}
L 4 -100 0 -80 0 {}
T {INN} -75 -4 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=OUT dir=out}
L 4 100 -30 80 -30 {}
T {OUT} 75 -34 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=REF dir=out}
L 4 100 0 80 0 {}
T {REF} 75 -4 0 1 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VC dir=in}
L 4 -100 30 -80 30 {}
T {VC} -75 26 0 0 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=AGC dir=inout}
L 4 100 30 80 30 {}
T {AGC} 75 26 0 1 0.2 0.2 {}
