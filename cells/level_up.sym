v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -20 120 -20 {}
L 4 -120 120 120 120 {}
L 4 -120 -20 -120 120 {}
L 4 120 -20 120 120 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=A dir=in}
L 4 -160 0 -120 0 {}
T {A} -115 -6 0 0 0.2 0.2 {}
B 5 157.5 -2.5 162.5 2.5 {name=Y dir=out}
L 4 120 0 160 0 {}
T {Y} 115 -6 0 1 0.2 0.2 {}
B 5 157.5 17.5 162.5 22.5 {name=YB dir=out}
L 4 120 20 160 20 {}
T {YB} 115 14 0 1 0.2 0.2 {}
B 5 157.5 37.5 162.5 42.5 {name=DVDD dir=inout}
L 4 120 40 160 40 {}
T {DVDD} 115 34 0 1 0.2 0.2 {}
B 5 157.5 57.5 162.5 62.5 {name=AVDD dir=inout}
L 4 120 60 160 60 {}
T {AVDD} 115 54 0 1 0.2 0.2 {}
B 5 157.5 77.5 162.5 82.5 {name=AVSS dir=inout}
L 4 120 80 160 80 {}
T {AVSS} 115 74 0 1 0.2 0.2 {}
T {@symname} -40 125 0 0 0.3 0.3 {}
T {@name} -40 -45 0 0 0.3 0.3 {}
