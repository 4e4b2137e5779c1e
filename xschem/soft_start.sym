v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 80 40 -80 40 {}
L 4 -80 40 -80 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -100 0 -80 0 {}
L 4 80 0 100 0 {}
L 4 80 20 100 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vin dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=ref dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 97.5 17.5 102.5 22.5 {name=off dir=in}
T {vin} 0 -36 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 22 0 0 0.2 0.2 {hcenter=true}
T {ref} -76 -7 0 0 0.2 0.2 {}
T {out} 76 -7 0 1 0.2 0.2 {}
T {off} 76 13 0 1 0.2 0.2 {}
T {@symname} 0 -20 0 0 0.25 0.25 {hcenter=true}
T {@name} 6 -60 0 0 0.2 0.2 {}
