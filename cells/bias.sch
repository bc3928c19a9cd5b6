v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==========================================================================
bias.sch -- constant-gm bias with start-up and ready detector
==========================================================================} -280 -420 0 0 0.3 0.3 {}
T {Beta multiplier on the TA's pair unit (MP1, K = 9, R_B of six R units), so gm(MP1) R = 1.007.
The start-up senses the core, so a core that collapses with pd = 0 restarts.
rdy rises once vbn's unit carries about 0.87 I_U and the vbp side has followed.} -280 -330 0 0 0.2 0.2 {}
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
T {MP1 gm reference, the TA pair unit, V_sb = 0} 150 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 100 0 0 {name=MP2a l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l5 lab=rbl}
C {devices/lab_pin.sym} 980 100 0 1 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l7 lab=dp2}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l8 lab=rbl}
T {MP2a..i, K = 9 units, wells on rbl
gm(MP1) R is 0.972 at K = 8, 1.007 at K = 9 (0.998..1.011 over the corners).} 1050 50 0 0 0.15 0.15 {}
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
T {RB1..RB6, R_B of six filter-R units} 1050 500 0 0 0.15 0.15 {}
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
T {MPC2 cascode, MP2 at V_sd = V_sg as MP1} 1050 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 850 0 0 {name=MN2 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 820 0 0 {name=l57 lab=vbn}
C {devices/lab_pin.sym} 1880 850 0 1 {name=l58 lab=vbn}
C {devices/lab_pin.sym} 1920 880 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1920 850 0 0 {name=l60 lab=vss}
T {MN2 NMOS unit, diode} 1950 800 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1000 0 0 {name=MN1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 970 0 0 {name=l61 lab=dn1}
C {devices/lab_pin.sym} 80 1000 0 1 {name=l62 lab=vbn}
C {devices/lab_pin.sym} 120 1030 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 120 1000 0 0 {name=l64 lab=vss}
T {MN1 mirror of MN2 into MP1} 150 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1000 0 0 {name=MNC1 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l65 lab=vbp}
C {devices/lab_pin.sym} 980 1000 0 1 {name=l66 lab=vcn}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l67 lab=dn1}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l68 lab=vss}
T {MNC1 cascode, MN1 at V_ds = V_gs as MN2} 1050 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1000 0 0 {name=MP5 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 970 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1880 1000 0 1 {name=l70 lab=vbp}
C {devices/lab_pin.sym} 1920 1030 0 0 {name=l71 lab=vcn}
C {devices/lab_pin.sym} 1920 1000 0 0 {name=l72 lab=vdd}
T {MP5 quarter unit into the vcn stack} 1950 950 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1150 0 0 {name=MNC3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1120 0 0 {name=l73 lab=vcn}
C {devices/lab_pin.sym} 80 1150 0 1 {name=l74 lab=vcn}
C {devices/lab_pin.sym} 120 1180 0 0 {name=l75 lab=c3}
C {devices/lab_pin.sym} 120 1150 0 0 {name=l76 lab=vss}
T {MNC3 quarter of MNC1, vcn = 2 V_gs} 150 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1150 0 0 {name=MN3 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1120 0 0 {name=l77 lab=c3}
C {devices/lab_pin.sym} 980 1150 0 1 {name=l78 lab=c3}
C {devices/lab_pin.sym} 1020 1180 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1020 1150 0 0 {name=l80 lab=vss}
T {MN3 quarter unit diode, c3 at vbn's level} 1050 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1150 0 0 {name=MP4 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 1120 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1880 1150 0 1 {name=l82 lab=p4}
C {devices/lab_pin.sym} 1920 1180 0 0 {name=l83 lab=p4}
C {devices/lab_pin.sym} 1920 1150 0 0 {name=l84 lab=vdd}
T {MP4 quarter unit diode, p4 at vbp's level} 1950 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1300 0 0 {name=MPC4 l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1270 0 0 {name=l85 lab=p4}
C {devices/lab_pin.sym} 80 1300 0 1 {name=l86 lab=vpc}
C {devices/lab_pin.sym} 120 1330 0 0 {name=l87 lab=vpc}
C {devices/lab_pin.sym} 120 1300 0 0 {name=l88 lab=p4}
T {MPC4 quarter of MPC2, diode, well on p4} 150 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1300 0 0 {name=MN4 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l89 lab=vpc}
C {devices/lab_pin.sym} 980 1300 0 1 {name=l90 lab=c3}
C {devices/lab_pin.sym} 1020 1330 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1020 1300 0 0 {name=l92 lab=vss}
T {MN4 quarter unit on c3, fed from vbp} 1050 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1300 0 0 {name=MPI l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 1270 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1880 1300 0 1 {name=l94 lab=pd}
C {devices/lab_pin.sym} 1920 1330 0 0 {name=l95 lab=pdb}
C {devices/lab_pin.sym} 1920 1300 0 0 {name=l96 lab=vdd}
T {MPI pd inverter
long, so pdb charges with under 15 uA on wake} 1950 1250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1450 0 0 {name=MNI l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1420 0 0 {name=l97 lab=pdb}
C {devices/lab_pin.sym} 80 1450 0 1 {name=l98 lab=pd}
C {devices/lab_pin.sym} 120 1480 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 120 1450 0 0 {name=l100 lab=vss}
T {MNI pd inverter nmos} 150 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1450 0 0 {name=M7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1420 0 0 {name=l101 lab=vbn}
C {devices/lab_pin.sym} 980 1450 0 1 {name=l102 lab=pd}
C {devices/lab_pin.sym} 1020 1480 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1020 1450 0 0 {name=l104 lab=vss}
T {M7 pd pulls vbn to vss} 1050 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1450 0 0 {name=M8 l=0.4u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 1420 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1880 1450 0 1 {name=l106 lab=pdb}
C {devices/lab_pin.sym} 1920 1480 0 0 {name=l107 lab=vbp}
C {devices/lab_pin.sym} 1920 1450 0 0 {name=l108 lab=vdd}
T {M8 pd pulls vbp to vdd} 1950 1400 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 1600 0 0 {name=MPU l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1570 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 80 1600 0 1 {name=l110 lab=pd}
C {devices/lab_pin.sym} 120 1630 0 0 {name=l111 lab=u1}
C {devices/lab_pin.sym} 120 1600 0 0 {name=l112 lab=vdd}
T {MPU pd cuts the pull-up} 150 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1600 0 0 {name=MPW l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1570 0 0 {name=l113 lab=u1}
C {devices/lab_pin.sym} 980 1600 0 1 {name=l114 lab=vcn}
C {devices/lab_pin.sym} 1020 1630 0 0 {name=l115 lab=s}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l116 lab=vdd}
T {MPW weak pull-up of s, gate at vcn
2..3 uA with the core off, 0.4 uA at tt once it runs} 1050 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1600 0 0 {name=MNS l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 1570 0 0 {name=l117 lab=s}
C {devices/lab_pin.sym} 1880 1600 0 1 {name=l118 lab=vbn}
C {devices/lab_pin.sym} 1920 1630 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1920 1600 0 0 {name=l120 lab=vss}
T {MNS sense, quarter unit at vbn
It takes the pull-up current once the core runs, so s falls.} 1950 1550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1750 0 0 {name=MNP l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1720 0 0 {name=l121 lab=s}
C {devices/lab_pin.sym} 80 1750 0 1 {name=l122 lab=pd}
C {devices/lab_pin.sym} 120 1780 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 120 1750 0 0 {name=l124 lab=vss}
T {MNP pd holds s low} 150 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1750 0 0 {name=MNV l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1720 0 0 {name=l125 lab=vcn}
C {devices/lab_pin.sym} 980 1750 0 1 {name=l126 lab=pd}
C {devices/lab_pin.sym} 1020 1780 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1020 1750 0 0 {name=l128 lab=vss}
T {MNV pd holds vcn low
MPW then pulls s up at full strength on release.} 1050 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 1750 0 0 {name=MND l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 1720 0 0 {name=l129 lab=s}
C {devices/lab_pin.sym} 1880 1750 0 1 {name=l130 lab=s}
C {devices/lab_pin.sym} 1920 1780 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1920 1750 0 0 {name=l132 lab=vss}
T {MND diode of the pull-up current} 1950 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 1900 0 0 {name=M11 l=4u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 1870 0 0 {name=l133 lab=vbp}
C {devices/lab_pin.sym} 80 1900 0 1 {name=l134 lab=s}
C {devices/lab_pin.sym} 120 1930 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 120 1900 0 0 {name=l136 lab=vss}
T {M11 injector, 10 times MND out of vbp} 150 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1900 0 0 {name=M11B l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 1870 0 0 {name=l137 lab=vpc}
C {devices/lab_pin.sym} 980 1900 0 1 {name=l138 lab=s}
C {devices/lab_pin.sym} 1020 1930 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1020 1900 0 0 {name=l140 lab=vss}
T {M11B injector into vpc, 2 times MND
MPC2 then passes MP2's current into vbn early, for a faster start at ss_hot.} 1050 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 1900 0 0 {name=MR1 l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 1870 0 0 {name=l141 lab=rd}
C {devices/lab_pin.sym} 1880 1900 0 1 {name=l142 lab=vbp}
C {devices/lab_pin.sym} 1920 1930 0 0 {name=l143 lab=det}
C {devices/lab_pin.sym} 1920 1900 0 0 {name=l144 lab=rd}
T {MR1..5 replica of the equation under R_D
Five units give 0.87 I_U, 13% below MDN's unit, so mismatch can't hold ready low.} 1950 1850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2050 0 0 {name=MR2 l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 2020 0 0 {name=l145 lab=rd}
C {devices/lab_pin.sym} 80 2050 0 1 {name=l146 lab=vbp}
C {devices/lab_pin.sym} 120 2080 0 0 {name=l147 lab=det}
C {devices/lab_pin.sym} 120 2050 0 0 {name=l148 lab=rd}
T {replica unit} 150 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2050 0 0 {name=MR3 l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2020 0 0 {name=l149 lab=rd}
C {devices/lab_pin.sym} 980 2050 0 1 {name=l150 lab=vbp}
C {devices/lab_pin.sym} 1020 2080 0 0 {name=l151 lab=det}
C {devices/lab_pin.sym} 1020 2050 0 0 {name=l152 lab=rd}
T {replica unit} 1050 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 2050 0 0 {name=MR4 l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 2020 0 0 {name=l153 lab=rd}
C {devices/lab_pin.sym} 1880 2050 0 1 {name=l154 lab=vbp}
C {devices/lab_pin.sym} 1920 2080 0 0 {name=l155 lab=det}
C {devices/lab_pin.sym} 1920 2050 0 0 {name=l156 lab=rd}
T {replica unit} 1950 2000 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2200 0 0 {name=MR5 l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 2170 0 0 {name=l157 lab=rd}
C {devices/lab_pin.sym} 80 2200 0 1 {name=l158 lab=vbp}
C {devices/lab_pin.sym} 120 2230 0 0 {name=l159 lab=det}
C {devices/lab_pin.sym} 120 2200 0 0 {name=l160 lab=rd}
T {replica unit} 150 2150 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 100 2350 0 0 {name=RD1 w=1u l=15.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 2320 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 100 2380 0 0 {name=l170 lab=rd1}
T {RD1..RD6, R_D as R_B} 150 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 2350 0 0 {name=RD2 w=1u l=15.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 2320 0 0 {name=l171 lab=rd1}
C {devices/lab_pin.sym} 1000 2380 0 0 {name=l172 lab=rd2}
T {R_D unit} 1050 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1900 2350 0 0 {name=RD3 w=1u l=15.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 2320 0 0 {name=l173 lab=rd2}
C {devices/lab_pin.sym} 1900 2380 0 0 {name=l174 lab=rd3}
T {R_D unit} 1950 2300 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 100 2500 0 0 {name=RD4 w=1u l=15.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 100 2470 0 0 {name=l175 lab=rd3}
C {devices/lab_pin.sym} 100 2530 0 0 {name=l176 lab=rd4}
T {R_D unit} 150 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1000 2500 0 0 {name=RD5 w=1u l=15.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 2470 0 0 {name=l177 lab=rd4}
C {devices/lab_pin.sym} 1000 2530 0 0 {name=l178 lab=rd5}
T {R_D unit} 1050 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1900 2500 0 0 {name=RD6 w=1u l=15.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 2470 0 0 {name=l179 lab=rd5}
C {devices/lab_pin.sym} 1900 2530 0 0 {name=l180 lab=rd}
T {R_D unit} 1950 2450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2650 0 0 {name=MDN l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 2620 0 0 {name=l181 lab=dn}
C {devices/lab_pin.sym} 80 2650 0 1 {name=l182 lab=vbn}
C {devices/lab_pin.sym} 120 2680 0 0 {name=l183 lab=vss}
C {devices/lab_pin.sym} 120 2650 0 0 {name=l184 lab=vss}
T {MDN vbn unit against the replica} 150 2600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2650 0 0 {name=MDC l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2620 0 0 {name=l185 lab=det}
C {devices/lab_pin.sym} 980 2650 0 1 {name=l186 lab=vcn}
C {devices/lab_pin.sym} 1020 2680 0 0 {name=l187 lab=dn}
C {devices/lab_pin.sym} 1020 2650 0 0 {name=l188 lab=vss}
T {MDC cascode at vcn
vcn comes from vbp, so MDN can't pull det down while the vbp side is off.} 1050 2600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 2650 0 0 {name=MDD l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 2620 0 0 {name=l189 lab=det}
C {devices/lab_pin.sym} 1880 2650 0 1 {name=l190 lab=det}
C {devices/lab_pin.sym} 1920 2680 0 0 {name=l191 lab=vss}
C {devices/lab_pin.sym} 1920 2650 0 0 {name=l192 lab=vss}
T {MDD diode of the replica's excess e
It keeps det low and fast, and turns off once MDN wins.} 1950 2600 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 2800 0 0 {name=M13P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 2770 0 0 {name=l193 lab=det}
C {devices/lab_pin.sym} 80 2800 0 1 {name=l194 lab=pd}
C {devices/lab_pin.sym} 120 2830 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 120 2800 0 0 {name=l196 lab=vss}
T {M13P det low in pd} 150 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2800 0 0 {name=MBM l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2770 0 0 {name=l197 lab=bp}
C {devices/lab_pin.sym} 980 2800 0 1 {name=l198 lab=det}
C {devices/lab_pin.sym} 1020 2830 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 1020 2800 0 0 {name=l200 lab=vss}
T {MBM booster copy of e} 1050 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 2800 0 0 {name=MBX l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 2770 0 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 1880 2800 0 1 {name=l202 lab=vbp}
C {devices/lab_pin.sym} 1920 2830 0 0 {name=l203 lab=bp}
C {devices/lab_pin.sym} 1920 2800 0 0 {name=l204 lab=vdd}
T {MBX half a unit at vbp into bp
The booster fades once vbn carries about 0.47 I_U, far from an overshoot.} 1950 2750 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 2950 0 0 {name=MBD l=2u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 2920 0 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 80 2950 0 1 {name=l206 lab=bp}
C {devices/lab_pin.sym} 120 2980 0 0 {name=l207 lab=bp}
C {devices/lab_pin.sym} 120 2950 0 0 {name=l208 lab=vdd}
T {MBD booster mirror diode} 150 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 2950 0 0 {name=MBO1 l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 2920 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 980 2950 0 1 {name=l210 lab=bp}
C {devices/lab_pin.sym} 1020 2980 0 0 {name=l211 lab=vbn}
C {devices/lab_pin.sym} 1020 2950 0 0 {name=l212 lab=vdd}
T {MBO1, MBO2 booster into vbn, 8 (e - I_P/2)
The DVCC's tails put 1712 um2 of gate on vbn, which the core alone
took 1.2 us to charge at ss_cold.} 1050 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 2950 0 0 {name=MBO2 l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 2920 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 1880 2950 0 1 {name=l214 lab=bp}
C {devices/lab_pin.sym} 1920 2980 0 0 {name=l215 lab=vbn}
C {devices/lab_pin.sym} 1920 2950 0 0 {name=l216 lab=vdd}
T {booster unit} 1950 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 3100 0 0 {name=MCP l=2u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 3070 0 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 80 3100 0 1 {name=l218 lab=vbp}
C {devices/lab_pin.sym} 120 3130 0 0 {name=l219 lab=p}
C {devices/lab_pin.sym} 120 3100 0 0 {name=l220 lab=vdd}
T {MCP pull-up of p, a sixteenth unit at vbp
p stays low while the vbp side is off.} 150 3050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3100 0 0 {name=MCN l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 3070 0 0 {name=l221 lab=p}
C {devices/lab_pin.sym} 980 3100 0 1 {name=l222 lab=det}
C {devices/lab_pin.sym} 1020 3130 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1020 3100 0 0 {name=l224 lab=vss}
T {MCN 4 e out of p
p rises once vbn's unit carries about 0.87 I_U.} 1050 3050 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 3100 0 0 {name=MCD l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 3070 0 0 {name=l225 lab=p}
C {devices/lab_pin.sym} 1880 3100 0 1 {name=l226 lab=pd}
C {devices/lab_pin.sym} 1920 3130 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 1920 3100 0 0 {name=l228 lab=vss}
T {MCD p low in pd} 1950 3050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 100 3250 0 0 {name=CF model=cap_cmim w=3e-6 l=3e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 3220 0 0 {name=l229 lab=rdy}
C {devices/lab_pin.sym} 100 3280 0 0 {name=l230 lab=p}
T {CF rdy to p, speeds the edge
The detector has no static hysteresis, because a Schmitt here folded
the macro's operating point on ngspice's gmin path.} 150 3200 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 3550 0 0 {name=CD model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 3520 0 0 {name=l255 lab=p}
C {devices/lab_pin.sym} 1000 3580 0 0 {name=l256 lab=vss}
T {CD delays p's rise by about 0.2 us
rdy then waits for the vbp side too, 0.88 of final at ss, bcs, 2.7 V, 125 C.} 1050 3500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 3250 0 0 {name=MAP l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 3220 0 0 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 980 3250 0 1 {name=l232 lab=p}
C {devices/lab_pin.sym} 1020 3280 0 0 {name=l233 lab=a}
C {devices/lab_pin.sym} 1020 3250 0 0 {name=l234 lab=vdd}
T {MAP p to a, long for a crowbar under 1 uA} 1050 3200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 3250 0 0 {name=MAN l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 3220 0 0 {name=l235 lab=a}
C {devices/lab_pin.sym} 1880 3250 0 1 {name=l236 lab=p}
C {devices/lab_pin.sym} 1920 3280 0 0 {name=l237 lab=vss}
C {devices/lab_pin.sym} 1920 3250 0 0 {name=l238 lab=vss}
T {MAN p to a nmos} 1950 3200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 3400 0 0 {name=M18 l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 3370 0 0 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 80 3400 0 1 {name=l240 lab=a}
C {devices/lab_pin.sym} 120 3430 0 0 {name=l241 lab=rdy}
C {devices/lab_pin.sym} 120 3400 0 0 {name=l242 lab=vdd}
T {M18 a to rdy, l = 8u for under 15 uA} 150 3350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 3400 0 0 {name=M19 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 3370 0 0 {name=l243 lab=rdy}
C {devices/lab_pin.sym} 980 3400 0 1 {name=l244 lab=a}
C {devices/lab_pin.sym} 1020 3430 0 0 {name=l245 lab=vss}
C {devices/lab_pin.sym} 1020 3400 0 0 {name=l246 lab=vss}
T {M19 rdy nmos} 1050 3350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 3400 0 0 {name=M28 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 3370 0 0 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 1880 3400 0 1 {name=l248 lab=rdy}
C {devices/lab_pin.sym} 1920 3430 0 0 {name=l249 lab=rdyb}
C {devices/lab_pin.sym} 1920 3400 0 0 {name=l250 lab=vdd}
T {M28 rdy to rdyb, long
M29 pulls the 60 fF of clamp enables down in 3 ns.} 1950 3350 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 3550 0 0 {name=M29 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 3520 0 0 {name=l251 lab=rdyb}
C {devices/lab_pin.sym} 80 3550 0 1 {name=l252 lab=rdy}
C {devices/lab_pin.sym} 120 3580 0 0 {name=l253 lab=vss}
C {devices/lab_pin.sym} 120 3550 0 0 {name=l254 lab=vss}
T {M29 rdyb nmos} 150 3500 0 0 0.15 0.15 {}
