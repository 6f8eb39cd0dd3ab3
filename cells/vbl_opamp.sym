v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
L 4 -80 -20 -60 -20 {}
T {INP} -75 -34 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
L 4 -80 20 -60 20 {}
T {INN} -75 6 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
L 4 60 0 80 0 {}
T {OUT} 85 -14 0 0 0.15 0.15 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=D dir=out}
L 4 -40 -80 -40 -50 {}
T {D} -55 -94 0 0 0.15 0.15 {}
B 5 37.5 -82.5 42.5 -77.5 {name=DG dir=in}
L 4 40 -80 40 -10 {}
T {DG} 45 -94 0 0 0.15 0.15 {}
B 5 -22.5 77.5 -17.5 82.5 {name=IBIAS dir=inout}
L 4 -20 80 -20 50 {}
T {IBIAS} -15 66 0 0 0.15 0.15 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=AVDD dir=inout}
L 4 0 -80 0 -30 {}
T {AVDD} 5 -94 0 0 0.15 0.15 {}
B 5 17.5 77.5 22.5 82.5 {name=AVSS dir=inout}
L 4 20 80 20 40 {}
T {AVSS} 25 66 0 0 0.15 0.15 {}
T {@symname} -40 -90 0 0 0.2 0.2 {}
T {@name} 60 -40 0 0 0.2 0.2 {}
