v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {tgate: CMOS transmission gate a-b, on when en = 1; its own inverter makes enb, which is also
a port, so that the other half of a 2:1 mux (on when en = 0) takes it as its en: a driver, not logic.
One unit: nmos 1u/0.45u, pmos 2.4u/0.4u; each use sets its size by the parameter units, the
kit devices' m (not an m on this subcircuit, which ngspice can drop), so the switch, its inverter
and the enb wire load scale together.
wp = 2.4 wn: the hv pmos carries about 1/2.4 of the nmos current a square, so the two
halves share R_on near vcm.} 0 -260 0 0 0.3 0.3 {}
T {switch nmos: l = 0.45u, the least for hv nmos; w = 1u a unit} 100 -150 0 0 0.2 0.2 {}
T {switch pmos: l = 0.4u, the least for hv pmos; w = 2.4u a unit} 100 -30 0 0 0.2 0.2 {}
T {inverter: the least hv sizes; it drives only the switch gates} 460 -150 0 0 0.2 0.2 {}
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
