v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -120 80 -120 80 140 -80 140 -80 -120 {}
L 4 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=IREF dir=in}
T {IREF} -76 -106 0 0 0.2 0.2 {}
L 4 100 -100 80 -100 {}
B 5 97.5 -102.5 102.5 -97.5 {name=VCM dir=out}
T {VCM} 76 -106 0 1 0.2 0.2 {}
L 4 100 -80 80 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=VBLREF dir=out}
T {VBLREF} 76 -86 0 1 0.2 0.2 {}
L 4 100 -60 80 -60 {}
B 5 97.5 -62.5 102.5 -57.5 {name=IB_CSA dir=out}
T {IB_CSA} 76 -66 0 1 0.2 0.2 {}
L 4 100 -40 80 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=IB_SK1 dir=out}
T {IB_SK1} 76 -46 0 1 0.2 0.2 {}
L 4 100 -20 80 -20 {}
B 5 97.5 -22.5 102.5 -17.5 {name=IB_SK2 dir=out}
T {IB_SK2} 76 -26 0 1 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=IB_LAST dir=out}
T {IB_LAST} 76 -6 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=IB_VBL dir=out}
T {IB_VBL} 76 14 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=IB_CORE dir=out}
T {IB_CORE} 76 34 0 1 0.2 0.2 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=IB_PROBE dir=out}
T {IB_PROBE} 76 54 0 1 0.2 0.2 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=IB_Q dir=out}
T {IB_Q} 76 74 0 1 0.2 0.2 {}
L 4 100 100 80 100 {}
B 5 97.5 97.5 102.5 102.5 {name=AVDD dir=inout}
T {AVDD} 76 94 0 1 0.2 0.2 {}
L 4 100 120 80 120 {}
B 5 97.5 117.5 102.5 122.5 {name=AVSS dir=inout}
T {AVSS} 76 114 0 1 0.2 0.2 {}
T {@symname} -76 -144 0 0 0.3 0.3 {}
T {@name} -76 144 0 0 0.2 0.2 {}
