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
L 4 -120 220 120 220 {}
L 4 -120 -20 -120 220 {}
L 4 120 -20 120 220 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=SH dir=in}
L 4 -160 0 -120 0 {}
T {SH} -115 -6 0 0 0.2 0.2 {}
B 5 -162.5 17.5 -157.5 22.5 {name=VTH dir=in}
L 4 -160 20 -120 20 {}
T {VTH} -115 14 0 0 0.2 0.2 {}
B 5 157.5 -2.5 162.5 2.5 {name=HOLD_PK dir=inout}
L 4 120 0 160 0 {}
T {HOLD_PK} 115 -6 0 1 0.2 0.2 {}
B 5 157.5 97.5 162.5 102.5 {name=AZ_BOT dir=inout}
L 4 120 100 160 100 {}
T {AZ_BOT} 115 94 0 1 0.2 0.2 {}
B 5 -162.5 37.5 -157.5 42.5 {name=AZ_TRK dir=in}
L 4 -160 40 -120 40 {}
T {AZ_TRK} -115 34 0 0 0.2 0.2 {}
B 5 -162.5 57.5 -157.5 62.5 {name=AZ_TRKB dir=in}
L 4 -160 60 -120 60 {}
T {AZ_TRKB} -115 54 0 0 0.2 0.2 {}
B 5 -162.5 77.5 -157.5 82.5 {name=PK_TRK dir=in}
L 4 -160 80 -120 80 {}
T {PK_TRK} -115 74 0 0 0.2 0.2 {}
B 5 -162.5 97.5 -157.5 102.5 {name=PK_TRKB dir=in}
L 4 -160 100 -120 100 {}
T {PK_TRKB} -115 94 0 0 0.2 0.2 {}
B 5 -162.5 117.5 -157.5 122.5 {name=TH_SEL dir=in}
L 4 -160 120 -120 120 {}
T {TH_SEL} -115 114 0 0 0.2 0.2 {}
B 5 -162.5 137.5 -157.5 142.5 {name=BOT_GND dir=in}
L 4 -160 140 -120 140 {}
T {BOT_GND} -115 134 0 0 0.2 0.2 {}
B 5 -162.5 157.5 -157.5 162.5 {name=STB dir=in}
L 4 -160 160 -120 160 {}
T {STB} -115 154 0 0 0.2 0.2 {}
B 5 -162.5 177.5 -157.5 182.5 {name=STBB dir=in}
L 4 -160 180 -120 180 {}
T {STBB} -115 174 0 0 0.2 0.2 {}
B 5 157.5 17.5 162.5 22.5 {name=DEC_H dir=out}
L 4 120 20 160 20 {}
T {DEC_H} 115 14 0 1 0.2 0.2 {}
B 5 157.5 37.5 162.5 42.5 {name=IBIAS dir=inout}
L 4 120 40 160 40 {}
T {IBIAS} 115 34 0 1 0.2 0.2 {}
B 5 157.5 57.5 162.5 62.5 {name=AVDD dir=inout}
L 4 120 60 160 60 {}
T {AVDD} 115 54 0 1 0.2 0.2 {}
B 5 157.5 77.5 162.5 82.5 {name=AVSS dir=inout}
L 4 120 80 160 80 {}
T {AVSS} 115 74 0 1 0.2 0.2 {}
T {@symname} -40 225 0 0 0.3 0.3 {}
T {@name} -40 -45 0 0 0.3 0.3 {}
