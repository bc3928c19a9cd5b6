v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==========================================================================
ta.sch -- transconductor of the DVCCTA
==========================================================================} -200 -860 0 0 0.3 0.3 {}
T {out sources gm (v(inp) - v(inn)), because the mirror's input is on the inp side.
The core wires inp = vcm and inn = n2 (R1), so that out sinks gm (v(n2) - v(vcm)) from n1.
Each pair device is the bias cell's gm reference unit at the same current and V_sb = 0,
so gm tracks 1/R whatever vcm is (D3).} -200 -760 0 0 0.2 0.2 {}
T {pair, the bias's gm reference unit, wells on the tail
separate instances for mismatch} 240 -230 0 0 0.2 0.2 {}
T {mirror, 8u/2u units, wide-swing cascoded
Uncascoded, the mirror's ratio moved gm by 0.6% from 2.7 to 3.6 V.} 240 -110 0 0 0.2 0.2 {}
T {mirror, 8u/2u units, wide-swing cascoded
Cascoded, the mirror holds gm within the supply range (0.6% moved uncascoded).} 240 -480 0 0 0.2 0.2 {}
T {cascode bias, a quarter unit into two diodes
vcn = V_gs + 0.3 V} 560 -560 0 0 0.2 0.2 {}
C {devices/ipin.sym} -100 -420 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -100 -400 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -100 -380 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -100 -360 0 0 {name=p4 lab=vbp}
C {devices/iopin.sym} -100 -340 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -100 -320 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=M5 l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l2 lab=tail}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=M6 l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -130 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l6 lab=tail}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l7 lab=vbp}
C {devices/lab_pin.sym} 120 -100 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -220 0 0 {name=M1 l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l10 lab=mir}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l11 lab=inp}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l12 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -220 0 0 {name=M2 l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 120 -190 0 0 {name=l14 lab=out}
C {devices/lab_pin.sym} 80 -220 0 0 {name=l15 lab=inn}
C {devices/lab_pin.sym} 120 -220 0 0 {name=l16 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -340 0 0 {name=MC3 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l17 lab=mir}
C {devices/lab_pin.sym} 20 -310 0 0 {name=l18 lab=d3}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l19 lab=vcn}
C {devices/lab_pin.sym} 20 -340 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -340 0 0 {name=MC4 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l21 lab=out}
C {devices/lab_pin.sym} 120 -310 0 0 {name=l22 lab=d4}
C {devices/lab_pin.sym} 80 -340 0 0 {name=l23 lab=vcn}
C {devices/lab_pin.sym} 120 -340 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -440 0 0 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l25 lab=d3}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l27 lab=mir}
C {devices/lab_pin.sym} 20 -440 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -440 0 0 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -470 0 0 {name=l29 lab=d4}
C {devices/lab_pin.sym} 120 -410 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 80 -440 0 0 {name=l31 lab=mir}
C {devices/lab_pin.sym} 120 -440 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MB l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l34 lab=vcn}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l35 lab=vbp}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -220 0 0 {name=MBC l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l37 lab=vcn}
C {devices/lab_pin.sym} 620 -190 0 0 {name=l38 lab=c}
C {devices/lab_pin.sym} 580 -220 0 0 {name=l39 lab=vcn}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -340 0 0 {name=MBD l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l41 lab=c}
C {devices/lab_pin.sym} 620 -310 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 580 -340 0 0 {name=l43 lab=c}
C {devices/lab_pin.sym} 620 -340 0 0 {name=l44 lab=vss}
