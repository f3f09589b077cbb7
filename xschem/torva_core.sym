v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist torva_core"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -80 130 -80 {}
L 4 130 -80 130 80 {}
L 4 130 80 -130 80 {}
L 4 -130 80 -130 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 130 20 150 20 {}
L 4 130 -20 150 -20 {}
L 4 -150 -60 -130 -60 {}
L 4 -150 -40 -130 -40 {}
L 4 -150 -20 -130 -20 {}
L 4 -150 0 -130 0 {}
L 4 -150 20 -130 20 {}
L 4 -150 40 -130 40 {}
L 4 -150 60 -130 60 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VIN dir=inout pinnumber=1}
B 5 -2.5 97.5 2.5 102.5 {name=GND dir=inout pinnumber=2}
B 5 147.5 17.5 152.5 22.5 {name=VOUT dir=out pinnumber=3}
B 5 147.5 -22.5 152.5 -17.5 {name=SENSE dir=in pinnumber=4}
B 5 -152.5 -62.5 -147.5 -57.5 {name=VREF dir=in pinnumber=5}
B 5 -152.5 -42.5 -147.5 -37.5 {name=IBIAS dir=in pinnumber=6}
B 5 -152.5 -22.5 -147.5 -17.5 {name=RANGE dir=in pinnumber=7}
B 5 -152.5 -2.5 -147.5 2.5 {name=TRIM0 dir=in pinnumber=8}
B 5 -152.5 17.5 -147.5 22.5 {name=TRIM1 dir=in pinnumber=9}
B 5 -152.5 37.5 -147.5 42.5 {name=TRIM2 dir=in pinnumber=10}
B 5 -152.5 57.5 -147.5 62.5 {name=TRIM3 dir=in pinnumber=11}
T {VIN} -12 -77 0 0 0.2 0.2 {}
T {GND} -14 63 0 0 0.2 0.2 {}
T {VOUT} 125 13 0 1 0.2 0.2 {}
T {SENSE} 125 -27 0 1 0.2 0.2 {}
T {VREF} -125 -67 0 0 0.2 0.2 {}
T {IBIAS} -125 -47 0 0 0.2 0.2 {}
T {RANGE} -125 -27 0 0 0.2 0.2 {}
T {TRIM0} -125 -7 0 0 0.2 0.2 {}
T {TRIM1} -125 13 0 0 0.2 0.2 {}
T {TRIM2} -125 33 0 0 0.2 0.2 {}
T {TRIM3} -125 53 0 0 0.2 0.2 {}
T {torva_core} -40 -10 0 0 0.3 0.3 {}
T {@name} 135 -100 0 0 0.2 0.2 {}
