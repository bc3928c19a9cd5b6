v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {bias: constant-gm (beta-multiplier) reference built on the TA's own pair device, a start-up that restarts, and a ready detector.
gm reference MP1: one pmos 24u/2u unit, diode, well on its source (vdd), at I_U: the TA pair device at the same current and V_sb = 0.
MP2a..i: K = 9 units, well on their source rbl, R_B = six filter-R units (23.9 kohm = 1.5 R) from vdd to rbl: gm(MP1) R = 1.007 with R four units.
R_B's upper end is vdd, its lower end the net rbl: I_U = (v(vdd) - v(rbl)) / R_B from nets.  Any PMOS unit at vbp sources I_U, any NMOS unit (8u/2u) at vbn sinks I_U.
Cascodes: MNC1 (gate vcn) holds MN1's drain at vbn's level, MPC2 (gate vpc) holds MP2's drain at vbp's level, so MN1 sees V_ds = V_gs as the diode MN2
and MP2 sees V_sd = V_sg as the diode MP1: gm(MP1) R_B moves 0.03% from 2.7 to 3.6 V.  vcn and vpc come from quarter branches fed from vbp alone.
Start-up: s is pulled up by MPW (gate at vcn: some uA while the core is off, under 1 uA once it runs) into the diode MND; M11 mirrors it 10 times out
of vbp and M11B pulls vpc down.  The sense MNS (a quarter NMOS unit at vbn) takes the pull-up current once the core runs: s falls, the injector stops.
It senses the core, so a core that collapses with pd = 0 restarts; it draws only the pull-up current (0.4 uA at tt) once started.
pd = 1: vbn at vss, vbp at vdd, s, vcn and det held low, the pull-up cut: nothing drawn (2e-5 uA at tt).
rdy: a PMOS replica unit at vbp against a sink of four NMOS units over four R units at vbn: static crossing 0.64..0.76 I_U; no start-up term in det or rdy: M13 (s holds det low) and M27 (s holds rdy low) removed, they made rdy fall and rise again along the macro operating point's gmin path (failures.md).
Schmitt stage, then a -> rdy -> rdyb, every pull-up long (l = 2u..10u): wake peak 42 uA of the cell, 16 uA above its settled current (tt).
At tt, 3.3 V, 27 C: I_U 7.5 uA, 26 uA in all, pd release to rdy 0.23 us.} 0 -472 0 0 0.3 0.3 {}
C {devices/opin.sym} -200 -100 0 0 {name=p1 lab=vbn}
C {devices/opin.sym} -200 -80 0 0 {name=p2 lab=vbp}
C {devices/opin.sym} -200 -60 0 0 {name=p3 lab=rdy}
C {devices/opin.sym} -200 -40 0 0 {name=p4 lab=rdyb}
C {devices/ipin.sym} -200 -20 0 0 {name=p5 lab=pd}
C {devices/iopin.sym} -200 0 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 20 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 100 0 0 {name=MP1 l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 70 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 100 0 1 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 120 130 0 0 {name=l3 lab=vbp}
C {devices/lab_pin.sym} 120 100 0 0 {name=l4 lab=vdd}
T {MP1: the gm reference, exactly the TA pair unit (24u/2u), diode, V_sb = 0; its gate is vbp} 150 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 100 0 0 {name=MP2a l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l5 lab=rbl}
C {devices/lab_pin.sym} 980 100 0 1 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l7 lab=dp2}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l8 lab=rbl}
T {MP2a..i: K = 9 units, well on rbl (V_sb = 0); gm(MP1) R: K = 8 0.972, K = 9 1.007 at tt, 0.998..1.011 over the corners} 1050 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 100 0 0 {name=MP2b l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 70 0 0 {name=l9 lab=rbl}
C {devices/lab_pin.sym} 1880 100 0 1 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l11 lab=dp2}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l12 lab=rbl}
T {unit of K = 9} 1950 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 250 0 0 {name=MP2c l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 220 0 0 {name=l13 lab=rbl}
C {devices/lab_pin.sym} 80 250 0 1 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 120 280 0 0 {name=l15 lab=dp2}
C {devices/lab_pin.sym} 120 250 0 0 {name=l16 lab=rbl}
T {unit of K = 9} 150 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 250 0 0 {name=MP2d l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l17 lab=rbl}
C {devices/lab_pin.sym} 980 250 0 1 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l19 lab=dp2}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l20 lab=rbl}
T {unit of K = 9} 1050 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 250 0 0 {name=MP2e l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 220 0 0 {name=l21 lab=rbl}
C {devices/lab_pin.sym} 1880 250 0 1 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 1920 280 0 0 {name=l23 lab=dp2}
C {devices/lab_pin.sym} 1920 250 0 0 {name=l24 lab=rbl}
T {unit of K = 9} 1950 200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 400 0 0 {name=MP2f l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 0 {name=l25 lab=rbl}
C {devices/lab_pin.sym} 80 400 0 1 {name=l26 lab=vbp}
C {devices/lab_pin.sym} 120 430 0 0 {name=l27 lab=dp2}
C {devices/lab_pin.sym} 120 400 0 0 {name=l28 lab=rbl}
T {unit of K = 9} 150 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 400 0 0 {name=MP2g l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l29 lab=rbl}
C {devices/lab_pin.sym} 980 400 0 1 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l31 lab=dp2}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l32 lab=rbl}
T {unit of K = 9} 1050 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 400 0 0 {name=MP2h l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 370 0 0 {name=l33 lab=rbl}
C {devices/lab_pin.sym} 1880 400 0 1 {name=l34 lab=vbp}
C {devices/lab_pin.sym} 1920 430 0 0 {name=l35 lab=dp2}
C {devices/lab_pin.sym} 1920 400 0 0 {name=l36 lab=rbl}
T {unit of K = 9} 1950 350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 550 0 0 {name=MP2i l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 520 0 0 {name=l37 lab=rbl}
C {devices/lab_pin.sym} 80 550 0 1 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 120 580 0 0 {name=l39 lab=dp2}
C {devices/lab_pin.sym} 120 550 0 0 {name=l40 lab=rbl}
T {unit of K = 9} 150 500 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 550 0 0 {name=RB1 w=1u l=15.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 520 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1000 580 0 0 {name=l42 lab=rb1}
T {RB1..RB6: R_B, six filter-R units (1u x 15.1u) in series, from vdd to rbl} 1050 500 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1900 550 0 0 {name=RB2 w=1u l=15.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 520 0 0 {name=l43 lab=rb1}
C {devices/lab_pin.sym} 1900 580 0 0 {name=l44 lab=rb2}
T {R_B unit} 1950 500 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 100 700 0 0 {name=RB3 w=1u l=15.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 670 0 0 {name=l45 lab=rb2}
C {devices/lab_pin.sym} 100 730 0 0 {name=l46 lab=rb3}
T {R_B unit} 150 650 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 700 0 0 {name=RB4 w=1u l=15.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l47 lab=rb3}
C {devices/lab_pin.sym} 1000 730 0 0 {name=l48 lab=rb4}
T {R_B unit} 1050 650 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1900 700 0 0 {name=RB5 w=1u l=15.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 670 0 0 {name=l49 lab=rb4}
C {devices/lab_pin.sym} 1900 730 0 0 {name=l50 lab=rb5}
T {R_B unit} 1950 650 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 100 850 0 0 {name=RB6 w=1u l=15.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 820 0 0 {name=l51 lab=rb5}
C {devices/lab_pin.sym} 100 880 0 0 {name=l52 lab=rbl}
T {R_B unit} 150 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 850 0 0 {name=MPC2 l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 820 0 0 {name=l53 lab=dp2}
C {devices/lab_pin.sym} 980 850 0 1 {name=l54 lab=vpc}
C {devices/lab_pin.sym} 1020 880 0 0 {name=l55 lab=vbn}
C {devices/lab_pin.sym} 1020 850 0 0 {name=l56 lab=dp2}
T {MPC2: cascode, holds dp2 at the level of vbp (p4), so MP2 sees V_sd = V_sg as MP1 does} 1050 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 850 0 0 {name=MN2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 820 0 0 {name=l57 lab=vbn}
C {devices/lab_pin.sym} 1880 850 0 1 {name=l58 lab=vbn}
C {devices/lab_pin.sym} 1920 880 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1920 850 0 0 {name=l60 lab=vss}
T {MN2: the NMOS unit, diode at I_U; its gate is vbn} 1950 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1000 0 0 {name=MN1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 970 0 0 {name=l61 lab=dn1}
C {devices/lab_pin.sym} 80 1000 0 1 {name=l62 lab=vbn}
C {devices/lab_pin.sym} 120 1030 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 120 1000 0 0 {name=l64 lab=vss}
T {MN1: mirror of MN2 into MP1} 150 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1000 0 0 {name=MNC1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l65 lab=vbp}
C {devices/lab_pin.sym} 980 1000 0 1 {name=l66 lab=vcn}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l67 lab=dn1}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l68 lab=vss}
T {MNC1: cascode, holds dn1 at the level of vbn (c3): MN1 sees V_ds = V_gs as MN2} 1050 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1000 0 0 {name=MP5 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 970 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1880 1000 0 1 {name=l70 lab=vbp}
C {devices/lab_pin.sym} 1920 1030 0 0 {name=l71 lab=vcn}
C {devices/lab_pin.sym} 1920 1000 0 0 {name=l72 lab=vdd}
T {MP5: quarter PMOS unit, I_U/4 into the vcn stack} 1950 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1150 0 0 {name=MNC3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1120 0 0 {name=l73 lab=vcn}
C {devices/lab_pin.sym} 80 1150 0 1 {name=l74 lab=vcn}
C {devices/lab_pin.sym} 120 1180 0 0 {name=l75 lab=c3}
C {devices/lab_pin.sym} 120 1150 0 0 {name=l76 lab=vss}
T {MNC3: quarter of MNC1 at I_U/4: vcn = V_gs + V_gs} 150 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1150 0 0 {name=MN3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1120 0 0 {name=l77 lab=c3}
C {devices/lab_pin.sym} 980 1150 0 1 {name=l78 lab=c3}
C {devices/lab_pin.sym} 1020 1180 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1020 1150 0 0 {name=l80 lab=vss}
T {MN3: quarter NMOS unit, diode: c3 at the level of vbn} 1050 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1150 0 0 {name=MP4 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 1120 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1880 1150 0 1 {name=l82 lab=p4}
C {devices/lab_pin.sym} 1920 1180 0 0 {name=l83 lab=p4}
C {devices/lab_pin.sym} 1920 1150 0 0 {name=l84 lab=vdd}
T {MP4: quarter PMOS unit, diode: p4 at the level of vbp} 1950 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1300 0 0 {name=MPC4 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1270 0 0 {name=l85 lab=p4}
C {devices/lab_pin.sym} 80 1300 0 1 {name=l86 lab=vpc}
C {devices/lab_pin.sym} 120 1330 0 0 {name=l87 lab=vpc}
C {devices/lab_pin.sym} 120 1300 0 0 {name=l88 lab=p4}
T {MPC4: quarter of MPC2, diode, well on p4} 150 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1300 0 0 {name=MN4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l89 lab=vpc}
C {devices/lab_pin.sym} 980 1300 0 1 {name=l90 lab=c3}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l92 lab=vss}
T {MN4: quarter NMOS unit on c3 (mirror of MN3, so fed from vbp): I_U/4 out of the vpc stack} 1050 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1300 0 0 {name=MPI l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 1270 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1880 1300 0 1 {name=l94 lab=pd}
C {devices/lab_pin.sym} 1920 1330 0 0 {name=l95 lab=pdb}
C {devices/lab_pin.sym} 1920 1300 0 0 {name=l96 lab=vdd}
T {MPI, MNI: the cell own pd inverter; MPI long so pdb charges with under 15 uA on wake} 1950 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1450 0 0 {name=MNI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1420 0 0 {name=l97 lab=pdb}
C {devices/lab_pin.sym} 80 1450 0 1 {name=l98 lab=pd}
C {devices/lab_pin.sym} 120 1480 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 120 1450 0 0 {name=l100 lab=vss}
T {MNI: pd inverter nmos} 150 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1450 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1420 0 0 {name=l101 lab=vbn}
C {devices/lab_pin.sym} 980 1450 0 1 {name=l102 lab=pd}
C {devices/lab_pin.sym} 1020 1480 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1020 1450 0 0 {name=l104 lab=vss}
T {M7: pd pulls vbn to vss} 1050 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1450 0 0 {name=M8 l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 1420 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1880 1450 0 1 {name=l106 lab=pdb}
C {devices/lab_pin.sym} 1920 1480 0 0 {name=l107 lab=vbp}
C {devices/lab_pin.sym} 1920 1450 0 0 {name=l108 lab=vdd}
T {M8: pd pulls vbp to vdd} 1950 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1600 0 0 {name=MPU l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1570 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 80 1600 0 1 {name=l110 lab=pd}
C {devices/lab_pin.sym} 120 1630 0 0 {name=l111 lab=u1}
C {devices/lab_pin.sym} 120 1600 0 0 {name=l112 lab=vdd}
T {MPU: pd cuts the pull-up} 150 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1600 0 0 {name=MPW l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1570 0 0 {name=l113 lab=u1}
C {devices/lab_pin.sym} 980 1600 0 1 {name=l114 lab=vcn}
C {devices/lab_pin.sym} 1020 1630 0 0 {name=l115 lab=s}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l116 lab=vdd}
T {MPW: weak pull-up of s, gate at vcn: 2..3 uA with the core off (vcn low); once vcn is up 0.4 uA at tt, 0.01..0.7 over the corners} 1050 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1600 0 0 {name=MNS l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 1570 0 0 {name=l117 lab=s}
C {devices/lab_pin.sym} 1880 1600 0 1 {name=l118 lab=vbn}
C {devices/lab_pin.sym} 1920 1630 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1920 1600 0 0 {name=l120 lab=vss}
T {MNS: sense, quarter NMOS unit at vbn (I_U/4): takes the pull-up current once the core runs, s falls} 1950 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1750 0 0 {name=MNP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1720 0 0 {name=l121 lab=s}
C {devices/lab_pin.sym} 80 1750 0 1 {name=l122 lab=pd}
C {devices/lab_pin.sym} 120 1780 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 120 1750 0 0 {name=l124 lab=vss}
T {MNP: pd holds s low (injector off)} 150 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1750 0 0 {name=MNV l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1720 0 0 {name=l125 lab=vcn}
C {devices/lab_pin.sym} 980 1750 0 1 {name=l126 lab=pd}
C {devices/lab_pin.sym} 1020 1780 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1020 1750 0 0 {name=l128 lab=vss}
T {MNV: pd holds vcn low, so MPW pulls s up at full strength on release} 1050 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1750 0 0 {name=MND l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 1720 0 0 {name=l129 lab=s}
C {devices/lab_pin.sym} 1880 1750 0 1 {name=l130 lab=s}
C {devices/lab_pin.sym} 1920 1780 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1920 1750 0 0 {name=l132 lab=vss}
T {MND: diode, takes the pull-up current: s sits one V_gs up while the core is off} 1950 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1900 0 0 {name=M11 l=4u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1870 0 0 {name=l133 lab=vbp}
C {devices/lab_pin.sym} 80 1900 0 1 {name=l134 lab=s}
C {devices/lab_pin.sym} 120 1930 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 120 1900 0 0 {name=l136 lab=vss}
T {M11: injector, mirror of MND: 10 times the pull-up current (20..30 uA) out of vbp, so MP1 pulls vbp down} 150 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1900 0 0 {name=M11B l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1870 0 0 {name=l137 lab=vpc}
C {devices/lab_pin.sym} 980 1900 0 1 {name=l138 lab=s}
C {devices/lab_pin.sym} 1020 1930 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1020 1900 0 0 {name=l140 lab=vss}
T {M11B: second leg (2 times), pulls vpc down so MPC2 passes MP2 current into vbn early: faster start at ss_hot} 1050 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2050 0 0 {name=M13P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 2020 0 0 {name=l145 lab=det}
C {devices/lab_pin.sym} 80 2050 0 1 {name=l146 lab=pd}
C {devices/lab_pin.sym} 120 2080 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 120 2050 0 0 {name=l148 lab=vss}
T {M13P: det low in pd} 150 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 2050 0 0 {name=M14 l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 2020 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1880 2050 0 1 {name=l154 lab=vbp}
C {devices/lab_pin.sym} 1920 2080 0 0 {name=l155 lab=det}
C {devices/lab_pin.sym} 1920 2050 0 0 {name=l156 lab=vdd}
T {M14: replica, one PMOS unit at vbp: I_U} 1950 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2200 0 0 {name=M15a l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 2170 0 0 {name=l157 lab=det}
C {devices/lab_pin.sym} 80 2200 0 1 {name=l158 lab=vbn}
C {devices/lab_pin.sym} 120 2230 0 0 {name=l159 lab=nd}
C {devices/lab_pin.sym} 120 2200 0 0 {name=l160 lab=vss}
T {M15a..d + R5..R8: sink, four NMOS units over four R units: above the replica at low current, below it near the bias point; static crossing 0.64..0.76 I_U over the corners} 150 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2200 0 0 {name=M15b l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2170 0 0 {name=l161 lab=det}
C {devices/lab_pin.sym} 980 2200 0 1 {name=l162 lab=vbn}
C {devices/lab_pin.sym} 1020 2230 0 0 {name=l163 lab=nd}
C {devices/lab_pin.sym} 1020 2200 0 0 {name=l164 lab=vss}
T {sink unit} 1050 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 2200 0 0 {name=M15c l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 2170 0 0 {name=l165 lab=det}
C {devices/lab_pin.sym} 1880 2200 0 1 {name=l166 lab=vbn}
C {devices/lab_pin.sym} 1920 2230 0 0 {name=l167 lab=nd}
C {devices/lab_pin.sym} 1920 2200 0 0 {name=l168 lab=vss}
T {sink unit} 1950 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2350 0 0 {name=M15d l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 2320 0 0 {name=l169 lab=det}
C {devices/lab_pin.sym} 80 2350 0 1 {name=l170 lab=vbn}
C {devices/lab_pin.sym} 120 2380 0 0 {name=l171 lab=nd}
C {devices/lab_pin.sym} 120 2350 0 0 {name=l172 lab=vss}
T {sink unit} 150 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 2350 0 0 {name=R5 w=1u l=15.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 2320 0 0 {name=l173 lab=nd}
C {devices/lab_pin.sym} 1000 2380 0 0 {name=l174 lab=q1}
T {R5..R8: sink resistor, four filter-R units} 1050 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1900 2350 0 0 {name=R6 w=1u l=15.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 2320 0 0 {name=l175 lab=q1}
C {devices/lab_pin.sym} 1900 2380 0 0 {name=l176 lab=q2}
T {sink R unit} 1950 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 100 2500 0 0 {name=R7 w=1u l=15.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 2470 0 0 {name=l177 lab=q2}
C {devices/lab_pin.sym} 100 2530 0 0 {name=l178 lab=q3}
T {sink R unit} 150 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 2500 0 0 {name=R8 w=1u l=15.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 2470 0 0 {name=l179 lab=q3}
C {devices/lab_pin.sym} 1000 2530 0 0 {name=l180 lab=vss}
T {sink R unit} 1050 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 2500 0 0 {name=M16 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 2470 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 1880 2500 0 1 {name=l182 lab=det}
C {devices/lab_pin.sym} 1920 2530 0 0 {name=l183 lab=pm}
C {devices/lab_pin.sym} 1920 2500 0 0 {name=l184 lab=vdd}
T {M16, M17, M20 / M21, M22, M23: Schmitt det -> a, small and long: no crowbar above 10 uA} 1950 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2650 0 0 {name=M17 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 2620 0 0 {name=l185 lab=pm}
C {devices/lab_pin.sym} 80 2650 0 1 {name=l186 lab=det}
C {devices/lab_pin.sym} 120 2680 0 0 {name=l187 lab=a}
C {devices/lab_pin.sym} 120 2650 0 0 {name=l188 lab=vdd}
T {M17: Schmitt pmos} 150 2600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2650 0 0 {name=M20 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2620 0 0 {name=l189 lab=vss}
C {devices/lab_pin.sym} 980 2650 0 1 {name=l190 lab=a}
C {devices/lab_pin.sym} 1020 2680 0 0 {name=l191 lab=pm}
C {devices/lab_pin.sym} 1020 2650 0 0 {name=l192 lab=vdd}
T {M20: hysteresis, lower threshold} 1050 2600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 2650 0 0 {name=M21 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 2620 0 0 {name=l193 lab=nm}
C {devices/lab_pin.sym} 1880 2650 0 1 {name=l194 lab=det}
C {devices/lab_pin.sym} 1920 2680 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 1920 2650 0 0 {name=l196 lab=vss}
T {M21: Schmitt nmos} 1950 2600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2800 0 0 {name=M22 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 2770 0 0 {name=l197 lab=a}
C {devices/lab_pin.sym} 80 2800 0 1 {name=l198 lab=det}
C {devices/lab_pin.sym} 120 2830 0 0 {name=l199 lab=nm}
C {devices/lab_pin.sym} 120 2800 0 0 {name=l200 lab=vss}
T {M22: Schmitt nmos} 150 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2800 0 0 {name=M23 l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2770 0 0 {name=l201 lab=nm}
C {devices/lab_pin.sym} 980 2800 0 1 {name=l202 lab=a}
C {devices/lab_pin.sym} 1020 2830 0 0 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 1020 2800 0 0 {name=l204 lab=vss}
T {M23: hysteresis, upper threshold; l = 10u limits its current while det crosses} 1050 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 2800 0 0 {name=M18 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 2770 0 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 1880 2800 0 1 {name=l206 lab=a}
C {devices/lab_pin.sym} 1920 2830 0 0 {name=l207 lab=rdy}
C {devices/lab_pin.sym} 1920 2800 0 0 {name=l208 lab=vdd}
T {M18, M19: a -> rdy; l = 8u: charges rdy with under 15 uA} 1950 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2950 0 0 {name=M19 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 2920 0 0 {name=l209 lab=rdy}
C {devices/lab_pin.sym} 80 2950 0 1 {name=l210 lab=a}
C {devices/lab_pin.sym} 120 2980 0 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 120 2950 0 0 {name=l212 lab=vss}
T {M19: rdy nmos} 150 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2950 0 0 {name=M28 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2920 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 980 2950 0 1 {name=l214 lab=rdy}
C {devices/lab_pin.sym} 1020 2980 0 0 {name=l215 lab=rdyb}
C {devices/lab_pin.sym} 1020 2950 0 0 {name=l216 lab=vdd}
T {M28, M29: rdy -> rdyb (60 fF of clamp enables): M29 pulls down in 3 ns, M28 (long) rises in about 20 ns on pd} 1050 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 2950 0 0 {name=M29 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 2920 0 0 {name=l217 lab=rdyb}
C {devices/lab_pin.sym} 1880 2950 0 1 {name=l218 lab=rdy}
C {devices/lab_pin.sym} 1920 2980 0 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 1920 2950 0 0 {name=l220 lab=vss}
T {M29: rdyb nmos} 1950 2900 0 0 0.15 0.15 {}
