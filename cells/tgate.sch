v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==========================================================================
tgate.sch -- transmission gate with its own inverter
==========================================================================} -200 -420 0 0 0.3 0.3 {}
T {enb is a port, taken as en by the other half of a 2:1 mux.  Each use sets
units, the kit devices' m, because ngspice can drop an m on this subcircuit.
The pmos is 2.4 times wider than the nmos, for equal R_on near vcm.} -200 -330 0 0 0.2 0.2 {}
T {switch nmos, 1u a unit} 140 -130 0 0 0.2 0.2 {}
T {switch pmos, 2.4u a unit} 140 -10 0 0 0.2 0.2 {}
T {inverter, least hv sizes} 500 -150 0 0 0.2 0.2 {}
T {enb wire load} 540 -10 0 0 0.2 0.2 {}
C {devices/iopin.sym} -120 -200 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -120 -180 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -120 -160 0 0 {name=p3 lab=en}
C {devices/opin.sym} -120 -150 0 0 {name=p6 lab=enb}
C {devices/iopin.sym} -120 -140 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -120 -120 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -120 0 0 {name=M1 l=0.45u w=1u ng=1 m='units' model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 60 -150 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 60 -90 0 0 {name=l3 lab=b}
C {devices/lab_pin.sym} 60 -120 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 0 0 0 {name=M2 l=0.4u w=2.4u ng=1 m='units' model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 60 -30 0 0 {name=l5 lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 60 30 0 0 {name=l7 lab=b}
C {devices/lab_pin.sym} 60 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -120 0 0 {name=M3 l=0.4u w=0.6u ng=1 m='units' model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 380 -120 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l11 lab=enb}
C {devices/lab_pin.sym} 420 -120 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M4 l=0.45u w=0.3u ng=1 m='units' model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l13 lab=enb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 420 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 -60 0 0 {name=C1 model=cparasitic C='0.5f*units' spiceprefix=X}
C {devices/lab_pin.sym} 560 -90 0 0 {name=l17 lab=enb}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l18 lab=vss}
