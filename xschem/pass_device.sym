v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 0 -60 0 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vin dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=gate dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=vout dir=inout}
T {vin} 0 -36 0 0 0.2 0.2 {hcenter=true}
T {gate} -56 -7 0 0 0.2 0.2 {}
T {vout} 56 -7 0 1 0.2 0.2 {}
T {@symname} 0 14 0 0 0.25 0.25 {hcenter=true}
T {@name} 6 -60 0 0 0.2 0.2 {}
