v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@spiceprefix@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -160 100 -160 100 160 -100 160 -100 -160 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=y1 dir=in}
L 4 -120 -140 -100 -140 {}
T {y1} -95 -146 0 0 0.15 0.15 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=y2 dir=in}
L 4 -120 -120 -100 -120 {}
T {y2} -95 -126 0 0 0.15 0.15 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=vcm dir=in}
L 4 -120 -100 -100 -100 {}
T {vcm} -95 -106 0 0 0.15 0.15 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=xs dir=in}
L 4 -120 -80 -100 -80 {}
T {xs} -95 -86 0 0 0.15 0.15 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=pd dir=in}
L 4 -120 -60 -100 -60 {}
T {pd} -95 -66 0 0 0.15 0.15 {}
B 5 117.5 -142.5 122.5 -137.5 {name=x dir=out}
L 4 100 -140 120 -140 {}
T {x} 95 -146 0 1 0.15 0.15 {}
B 5 117.5 -122.5 122.5 -117.5 {name=zp dir=out}
L 4 100 -120 120 -120 {}
T {zp} 95 -126 0 1 0.15 0.15 {}
B 5 117.5 -102.5 122.5 -97.5 {name=zm dir=out}
L 4 100 -100 120 -100 {}
T {zm} 95 -106 0 1 0.15 0.15 {}
B 5 117.5 -82.5 122.5 -77.5 {name=to dir=out}
L 4 100 -80 120 -80 {}
T {to} 95 -86 0 1 0.15 0.15 {}
B 5 117.5 -62.5 122.5 -57.5 {name=vbn dir=out}
L 4 100 -60 120 -60 {}
T {vbn} 95 -66 0 1 0.15 0.15 {}
B 5 117.5 -42.5 122.5 -37.5 {name=rdy dir=out}
L 4 100 -40 120 -40 {}
T {rdy} 95 -46 0 1 0.15 0.15 {}
B 5 117.5 -22.5 122.5 -17.5 {name=rdyb dir=out}
L 4 100 -20 120 -20 {}
T {rdyb} 95 -26 0 1 0.15 0.15 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
L 4 0 -180 0 -160 {}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
L 4 0 160 0 180 {}
T {@name} 5 -200 0 0 0.2 0.2 {}
T {core} -20 -10 0 0 0.3 0.3 {}
