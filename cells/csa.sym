v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -50 80 -50 80 50 -80 50 -80 -50 {}
L 4 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=IN dir=in}
T {IN} -76 -36 0 0 0.2 0.2 {}
L 4 100 -30 80 -30 {}
B 5 97.5 -32.5 102.5 -27.5 {name=OUT dir=out}
T {OUT} 76 -36 0 1 0.2 0.2 {}
L 4 100 -10 80 -10 {}
B 5 97.5 -12.5 102.5 -7.5 {name=FB dir=inout}
T {FB} 76 -16 0 1 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VCM dir=in}
T {VCM} -76 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=IBIAS dir=in}
T {IBIAS} -76 4 0 0 0.2 0.2 {}
L 4 100 10 80 10 {}
B 5 97.5 7.5 102.5 12.5 {name=AVDD dir=inout}
T {AVDD} 76 4 0 1 0.2 0.2 {}
L 4 100 30 80 30 {}
B 5 97.5 27.5 102.5 32.5 {name=AVSS dir=inout}
T {AVSS} 76 24 0 1 0.2 0.2 {}
T {@symname} -76 -74 0 0 0.3 0.3 {}
T {@name} -76 54 0 0 0.2 0.2 {}
