v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 -40 40 {}
L 4 -40 -40 40 0 {}
L 4 -40 40 40 0 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inp dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=inn dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
B 5 -22.5 -52.5 -17.5 -47.5 {name=vbp dir=in}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
T {+} -35 -28 0 0 0.2 0.2 {}
T {-} -35 12 0 0 0.2 0.2 {}
T {@name} 10 -40 0 0 0.2 0.2 {}
T {ta} -10 -5 0 0 0.2 0.2 {}
