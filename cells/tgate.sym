v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname units=@units"
template="name=x1 units=1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 -40 20 40 20 {}
L 4 -40 -20 -40 20 {}
L 4 40 -20 40 20 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=a dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=b dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=en dir=in}
B 5 17.5 -42.5 22.5 -37.5 {name=enb dir=out}
B 5 -2.5 37.5 2.5 42.5 {name=vdd dir=inout}
B 5 17.5 37.5 22.5 42.5 {name=vss dir=inout}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
T {@name} -35 -15 0 0 0.2 0.2 {}
T {tgate} -35 0 0 0 0.2 0.2 {}
