v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 -40 -80 -40 {}
L 4 80 0 100 0 {}
L 4 80 40 100 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vin dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 97.5 -2.5 102.5 2.5 {name=gate dir=in}
B 5 97.5 37.5 102.5 42.5 {name=vout dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=ea dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=vbp dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=off dir=in}
T {vin} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 42 0 0 0.2 0.2 {hcenter=true}
T {ea} -76 -7 0 0 0.2 0.2 {}
T {vbp} -76 33 0 0 0.2 0.2 {}
T {off} -76 -47 0 0 0.2 0.2 {}
T {gate} 76 -7 0 1 0.2 0.2 {}
T {vout} 76 33 0 1 0.2 0.2 {}
T {@symname} -76 -25 0 0 0.25 0.25 {}
T {@name} 6 -80 0 0 0.2 0.2 {}
