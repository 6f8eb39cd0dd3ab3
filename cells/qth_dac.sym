v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -20 80 -20 80 300 -80 300 -80 -20 {}
L 4 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=QB0 dir=in}
T {QB0} -76 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=QB0B dir=in}
T {QB0B} -76 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=QB1 dir=in}
T {QB1} -76 34 0 0 0.2 0.2 {}
L 4 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=QB1B dir=in}
T {QB1B} -76 54 0 0 0.2 0.2 {}
L 4 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=QB2 dir=in}
T {QB2} -76 74 0 0 0.2 0.2 {}
L 4 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=QB2B dir=in}
T {QB2B} -76 94 0 0 0.2 0.2 {}
L 4 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=QB3 dir=in}
T {QB3} -76 114 0 0 0.2 0.2 {}
L 4 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=QB3B dir=in}
T {QB3B} -76 134 0 0 0.2 0.2 {}
L 4 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=QB4 dir=in}
T {QB4} -76 154 0 0 0.2 0.2 {}
L 4 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=QB4B dir=in}
T {QB4B} -76 174 0 0 0.2 0.2 {}
L 4 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=QB5 dir=in}
T {QB5} -76 194 0 0 0.2 0.2 {}
L 4 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=QB5B dir=in}
T {QB5B} -76 214 0 0 0.2 0.2 {}
L 4 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=QRST dir=in}
T {QRST} -76 234 0 0 0.2 0.2 {}
L 4 -100 260 -80 260 {}
B 5 -102.5 257.5 -97.5 262.5 {name=QRSTB dir=in}
T {QRSTB} -76 254 0 0 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=QON dir=in}
T {QON} 76 -6 0 1 0.2 0.2 {}
L 4 100 20 80 20 {}
B 5 97.5 17.5 102.5 22.5 {name=QONB dir=in}
T {QONB} 76 14 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=IQ dir=in}
T {IQ} 76 34 0 1 0.2 0.2 {}
L 4 100 60 80 60 {}
B 5 97.5 57.5 102.5 62.5 {name=VREF dir=in}
T {VREF} 76 54 0 1 0.2 0.2 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=OUT dir=out}
T {OUT} 76 74 0 1 0.2 0.2 {}
L 4 100 100 80 100 {}
B 5 97.5 97.5 102.5 102.5 {name=INT dir=inout}
T {INT} 76 94 0 1 0.2 0.2 {}
L 4 100 120 80 120 {}
B 5 97.5 117.5 102.5 122.5 {name=INTFB dir=inout}
T {INTFB} 76 114 0 1 0.2 0.2 {}
L 4 100 140 80 140 {}
B 5 97.5 137.5 102.5 142.5 {name=SUM dir=inout}
T {SUM} 76 134 0 1 0.2 0.2 {}
L 4 100 160 80 160 {}
B 5 97.5 157.5 102.5 162.5 {name=DUMP dir=inout}
T {DUMP} 76 154 0 1 0.2 0.2 {}
L 4 100 180 80 180 {}
B 5 97.5 177.5 102.5 182.5 {name=DUMPFB dir=inout}
T {DUMPFB} 76 174 0 1 0.2 0.2 {}
L 4 100 200 80 200 {}
B 5 97.5 197.5 102.5 202.5 {name=AVDD dir=inout}
T {AVDD} 76 194 0 1 0.2 0.2 {}
L 4 100 220 80 220 {}
B 5 97.5 217.5 102.5 222.5 {name=AVSS dir=inout}
T {AVSS} 76 214 0 1 0.2 0.2 {}
T {@symname} -76 -44 0 0 0.3 0.3 {}
T {@name} -76 304 0 0 0.2 0.2 {}
