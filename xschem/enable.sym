v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 140 {}
L 4 80 140 -80 140 {}
L 4 -80 140 -80 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 140 0 160 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 80 -40 100 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
L 4 80 80 100 80 {}
L 4 80 120 100 120 {}
L 4 80 -60 100 -60 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vin dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=en dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=off dir=out}
B 5 -102.5 -2.5 -97.5 2.5 {name=ibias dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=ibin dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=vbp dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=ea dir=inout}
B 5 97.5 77.5 102.5 82.5 {name=gate dir=inout}
B 5 97.5 117.5 102.5 122.5 {name=vout dir=inout}
T {vin} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 122 0 0 0.2 0.2 {hcenter=true}
T {en} -76 -47 0 0 0.2 0.2 {}
T {ibias} -76 -7 0 0 0.2 0.2 {}
T {off} 76 -67 0 1 0.2 0.2 {}
T {ibin} 76 -47 0 1 0.2 0.2 {}
T {vbp} 76 -7 0 1 0.2 0.2 {}
T {ea} 76 33 0 1 0.2 0.2 {}
T {gate} 76 73 0 1 0.2 0.2 {}
T {vout} 76 113 0 1 0.2 0.2 {}
T {@symname} 0 50 0 0 0.25 0.25 {hcenter=true}
T {@name} 6 -100 0 0 0.2 0.2 {}
