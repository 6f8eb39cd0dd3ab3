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
L 4 -120 100 120 100 {}
L 4 -120 -20 -120 100 {}
L 4 120 -20 120 100 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=IN dir=in}
L 4 -160 0 -120 0 {}
T {IN} -115 -6 0 0 0.2 0.2 {}
B 5 -162.5 17.5 -157.5 22.5 {name=EN dir=in}
L 4 -160 20 -120 20 {}
T {EN} -115 14 0 0 0.2 0.2 {}
B 5 -162.5 37.5 -157.5 42.5 {name=ENB dir=in}
L 4 -160 40 -120 40 {}
T {ENB} -115 34 0 0 0.2 0.2 {}
B 5 157.5 -2.5 162.5 2.5 {name=OUT dir=out}
L 4 120 0 160 0 {}
T {OUT} 115 -6 0 1 0.2 0.2 {}
B 5 -162.5 57.5 -157.5 62.5 {name=FB dir=in}
L 4 -160 60 -120 60 {}
T {FB} -115 54 0 0 0.2 0.2 {}
B 5 157.5 17.5 162.5 22.5 {name=IBIAS dir=inout}
L 4 120 20 160 20 {}
T {IBIAS} 115 14 0 1 0.2 0.2 {}
B 5 157.5 37.5 162.5 42.5 {name=AVDD dir=inout}
L 4 120 40 160 40 {}
T {AVDD} 115 34 0 1 0.2 0.2 {}
B 5 157.5 57.5 162.5 62.5 {name=AVSS dir=inout}
L 4 120 60 160 60 {}
T {AVSS} 115 54 0 1 0.2 0.2 {}
T {@symname} -40 105 0 0 0.3 0.3 {}
T {@name} -40 -45 0 0 0.3 0.3 {}
