v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==========================================================================
core.sch -- DVCCTA with its bias and resistor, as drawn
==========================================================================} -440 -720 0 0 0.3 0.3 {}
T {x and xs are separate ports, joined at R in the macro, so that x_loop can break
the X loop on the drawn core.  The cells here carry no wire loads, because the
extraction gives them.} -440 -620 0 0 0.2 0.2 {}
T {R = 15.9 kohm, four rppd units (3.975 kohm at tt)
The bias's R_B is made of the same unit and interleaved with R in the layout,
so gm R is a ratio of like resistors.} 700 120 0 0 0.2 0.2 {}
C {devices/ipin.sym} -360 -400 0 0 {name=p1 lab=y1}
C {devices/ipin.sym} -360 -380 0 0 {name=p2 lab=y2}
C {devices/ipin.sym} -360 -360 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} -360 -340 0 0 {name=p4 lab=x}
C {devices/ipin.sym} -360 -320 0 0 {name=p5 lab=xs}
C {devices/opin.sym} -360 -300 0 0 {name=p6 lab=zp}
C {devices/opin.sym} -360 -280 0 0 {name=p7 lab=zm}
C {devices/opin.sym} -360 -260 0 0 {name=p8 lab=to}
C {devices/opin.sym} -360 -240 0 0 {name=p9 lab=vbn}
C {devices/opin.sym} -360 -220 0 0 {name=p10 lab=rdy}
C {devices/opin.sym} -360 -200 0 0 {name=p11 lab=rdyb}
C {devices/ipin.sym} -360 -180 0 0 {name=p12 lab=pd}
C {devices/iopin.sym} -360 -160 0 0 {name=p13 lab=vdd}
C {devices/iopin.sym} -360 -140 0 0 {name=p14 lab=vss}
C {bias.sym} 0 0 0 0 {name=xbias}
C {devices/lab_pin.sym} 80 -30 0 0 {name=l1 lab=vbn}
C {devices/lab_pin.sym} 80 -10 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 80 10 0 0 {name=l3 lab=rdy}
C {devices/lab_pin.sym} 80 30 0 0 {name=l4 lab=rdyb}
C {devices/lab_pin.sym} -80 0 0 0 {name=l5 lab=pd}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 0 70 0 0 {name=l7 lab=vss}
C {dvcc.sym} 400 0 0 0 {name=xdvcc}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l8 lab=y1}
C {devices/lab_pin.sym} 320 -40 0 0 {name=l9 lab=y2}
C {devices/lab_pin.sym} 320 -20 0 0 {name=l10 lab=vcm}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l11 lab=x}
C {devices/lab_pin.sym} 480 -40 0 0 {name=l12 lab=xs}
C {devices/lab_pin.sym} 480 0 0 0 {name=l13 lab=zp}
C {devices/lab_pin.sym} 480 20 0 0 {name=l14 lab=zm}
C {devices/lab_pin.sym} 320 20 0 0 {name=l15 lab=vbn}
C {devices/lab_pin.sym} 320 40 0 0 {name=l16 lab=vbp}
C {devices/lab_pin.sym} 320 60 0 0 {name=l17 lab=pd}
C {devices/lab_pin.sym} 400 -100 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 400 100 0 0 {name=l19 lab=vss}
C {ta.sym} 400 300 0 0 {name=xta}
C {devices/lab_pin.sym} 340 280 0 0 {name=l20 lab=vcm}
C {devices/lab_pin.sym} 340 320 0 0 {name=l21 lab=zp}
C {devices/lab_pin.sym} 460 300 0 0 {name=l22 lab=to}
C {devices/lab_pin.sym} 380 250 0 0 {name=l23 lab=vbp}
C {devices/lab_pin.sym} 400 250 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 400 350 0 0 {name=l25 lab=vss}
C {sg13g2_pr/rppd.sym} 700 240 0 0 {name=R1 w=1u l=15.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 210 0 0 {name=l26 lab=x}
C {devices/lab_pin.sym} 700 270 0 0 {name=l27 lab=r1}
C {sg13g2_pr/rppd.sym} 820 240 0 0 {name=R2 w=1u l=15.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 820 210 0 0 {name=l28 lab=r1}
C {devices/lab_pin.sym} 820 270 0 0 {name=l29 lab=r2}
C {sg13g2_pr/rppd.sym} 940 240 0 0 {name=R3 w=1u l=15.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 940 210 0 0 {name=l30 lab=r2}
C {devices/lab_pin.sym} 940 270 0 0 {name=l31 lab=r3}
C {sg13g2_pr/rppd.sym} 1060 240 0 0 {name=R4 w=1u l=15.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1060 210 0 0 {name=l32 lab=r3}
C {devices/lab_pin.sym} 1060 270 0 0 {name=l33 lab=vcm}
