v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 40 -60 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -60 {}
L 4 0 -80 0 -60 {}
L 4 -60 0 -40 0 {}
L 4 0 60 0 80 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=top dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=fb dir=out}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {top} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {fb} -36 -7 0 0 0.2 0.2 {}
T {vss} 0 42 0 0 0.2 0.2 {hcenter=true}
T {@symname} 44 -20 0 0 0.25 0.25 {}
T {@name} 6 -80 0 0 0.2 0.2 {}
