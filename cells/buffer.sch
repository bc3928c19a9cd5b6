v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==========================================================================
buffer.sch -- two-stage Miller buffer with class-AB output
==========================================================================} -200 -1600 0 0 0.3 0.3 {}
T {Class-AB output on replica biases (D6).  The floating pair MAP, MAN sets MN = MP = 1.5 I_U, so the idle device never turns off.
The buffer's currents run whenever vbn does, so it is biased before the macro opens the vout clamp.
pd (the bias's rdyb) and det set three static states:
  hold (pd = 1), gn and gp tied to the replicas' levels and Cc kept charged under the vout clamp
  live (pd = 0, bias above 40%), the loop starts from its own operating point, so vout does not slew
  off (pd = 0, bias below 40%), gn at vss and the floating pair off, so vout floats and Cc stays charged
The states have no latch or timer, so the operating point is one state.} -200 -1510 0 0 0.2 0.2 {}
C {devices/ipin.sym} -100 -900 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -100 -880 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -100 -860 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -100 -840 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} -100 -820 0 0 {name=p5 lab=pd}
C {devices/iopin.sym} -100 -800 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -100 -780 0 0 {name=p7 lab=vss}
T {tail, 7 PMOS units (52 uA at tt)
sized for gm1's noise and a UGB of 18..27 MHz} 160 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -640 0 0 {name=M5 l=2u w=24u ng=1 m=7 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -670 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 -640 0 0 {name=l2 lab=vbpl}
C {devices/lab_pin.sym} 120 -610 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 120 -640 0 0 {name=l4 lab=vdd}
T {tail capacitor, 0.5 pF to vdd
When the sampling capacitor pulls out to a rail, the tail must not follow, or M2's gate
charge is drawn from the filter node (D6 kick 33 to 18 mV).  Larger would cost distortion at 1 MHz.} 560 -820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -700 0 0 {name=CT model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -730 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 400 -670 0 0 {name=l6 lab=vdd}
T {pair 80u/0.5u, weak inversion, bulk on the tail
Short l keeps Cgs and the inp load small.  M1 (inn) is on the diode side.
separate instances for mismatch} 160 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -460 0 0 {name=M1 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -490 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l8 lab=inn}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l9 lab=d1}
C {devices/lab_pin.sym} 20 -460 0 0 {name=l10 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -460 0 0 {name=M2 l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -490 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 180 -460 0 0 {name=l12 lab=inp}
C {devices/lab_pin.sym} 220 -430 0 0 {name=l13 lab=gn}
C {devices/lab_pin.sym} 220 -460 0 0 {name=l14 lab=tail}
T {mirror cascode MC3 at vbnab
M3's drain then sits at gn's level, so M3 and M4 see the same V_ds
(M4 near triode at ff_hot without it).} 560 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -340 0 0 {name=MC3 l=1u w=28u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l15 lab=d1}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l16 lab=vbnab}
C {devices/lab_pin.sym} 20 -310 0 0 {name=l17 lab=s3}
C {devices/lab_pin.sym} 20 -340 0 0 {name=l18 lab=vss}
T {mirror 5u/2u, strong inversion
Its gm stays under a third of gm1, for noise.} 160 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -220 0 0 {name=M3 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l19 lab=s3}
C {devices/lab_pin.sym} -20 -220 0 0 {name=l20 lab=d1}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -220 0 0 {name=M4 l=2u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l23 lab=gn}
C {devices/lab_pin.sym} 180 -220 0 0 {name=l24 lab=d1}
C {devices/lab_pin.sym} 220 -190 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l26 lab=vss}
T {output nmos 120u/0.5u, weak inversion at 1.5..2.7 I_U
mA of pull-down with gn near vdd, short l for a small Cgs on gn} 1360 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -460 0 0 {name=MN l=0.5u w=120u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -490 0 0 {name=l27 lab=out}
C {devices/lab_pin.sym} 1280 -460 0 0 {name=l28 lab=gn}
C {devices/lab_pin.sym} 1320 -430 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1320 -460 0 0 {name=l30 lab=vss}
T {output pmos 96u/0.5u
mA of pull-up into the 5 pF, where the class-A source gave 48 uA (D6)} 1360 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -660 0 0 {name=MP l=0.5u w=96u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -690 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1280 -660 0 0 {name=l32 lab=gp}
C {devices/lab_pin.sym} 1320 -630 0 0 {name=l33 lab=out}
C {devices/lab_pin.sym} 1320 -660 0 0 {name=l34 lab=vdd}
T {Rz about 3.6 kohm, with MS1 in series
The zero of Cc sits near the UGB, for 62..68 deg into 5 pF over the corners.} 1360 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -400 0 0 {name=R1 w=1u l=14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 -430 0 0 {name=l35 lab=gz}
C {devices/lab_pin.sym} 1200 -370 0 0 {name=l36 lab=cz}
T {Cc 3.75 pF, UGB 18..27 MHz
top plate on cz, bottom plate and its substrate capacitance on out} 1360 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 -260 0 0 {name=C1 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -290 0 0 {name=l37 lab=cz}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l38 lab=out}
T {class-AB sources, half units (I_U/2)
MIN mirrors MPF through MNF, so the source into gp and the sink out of gn
match at every corner and carry the bias's noise alike.} 560 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -940 0 0 {name=MIP l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -970 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 680 -940 0 0 {name=l40 lab=vbpl}
C {devices/lab_pin.sym} 720 -910 0 0 {name=l41 lab=gp}
C {devices/lab_pin.sym} 720 -940 0 0 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -940 0 0 {name=MPF l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -970 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 880 -940 0 0 {name=l44 lab=vbpl}
C {devices/lab_pin.sym} 920 -910 0 0 {name=l45 lab=vbnf}
C {devices/lab_pin.sym} 920 -940 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -820 0 0 {name=MNF l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -850 0 0 {name=l47 lab=vbnf}
C {devices/lab_pin.sym} 880 -820 0 0 {name=l48 lab=vbnf}
C {devices/lab_pin.sym} 920 -790 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 920 -820 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -220 0 0 {name=MIN l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l51 lab=gn}
C {devices/lab_pin.sym} 680 -220 0 0 {name=l52 lab=vbnf}
C {devices/lab_pin.sym} 720 -190 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 720 -220 0 0 {name=l54 lab=vss}
T {vbnf filter, 0.5 pF
cuts the noise of MPF and MNF above about 10 MHz} 1000 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -820 0 0 {name=CNF model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -850 0 0 {name=l55 lab=vbnf}
C {devices/lab_pin.sym} 1100 -790 0 0 {name=l56 lab=vss}
T {floating pair at I_U/4, the replicas' densities, l = 1u for matching
gates fp, fn from vbpab, vbnab through MS7, MS5, held off by MS8, MS6} 760 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -620 0 0 {name=MAP l=1u w=6u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -650 0 0 {name=l57 lab=gp}
C {devices/lab_pin.sym} 680 -620 0 0 {name=l58 lab=fp}
C {devices/lab_pin.sym} 720 -590 0 0 {name=l59 lab=gn}
C {devices/lab_pin.sym} 720 -620 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -440 0 0 {name=MAN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l61 lab=gp}
C {devices/lab_pin.sym} 680 -440 0 0 {name=l62 lab=fn}
C {devices/lab_pin.sym} 720 -410 0 0 {name=l63 lab=gn}
C {devices/lab_pin.sym} 720 -440 0 0 {name=l64 lab=vss}
T {nmos replica stack at I_U/2
vbnab = Vgs(MRN3) + Vgs(MRN2), so MN carries 1.5 I_U.  rn is MN's gate level.} 1760 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -940 0 0 {name=MRN1 l=2u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -970 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1680 -940 0 0 {name=l66 lab=vbpl}
C {devices/lab_pin.sym} 1720 -910 0 0 {name=l67 lab=vbnab}
C {devices/lab_pin.sym} 1720 -940 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -820 0 0 {name=MRN2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -850 0 0 {name=l69 lab=vbnab}
C {devices/lab_pin.sym} 1680 -820 0 0 {name=l70 lab=vbnab}
C {devices/lab_pin.sym} 1720 -790 0 0 {name=l71 lab=rn}
C {devices/lab_pin.sym} 1720 -820 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -700 0 0 {name=MRN3 l=0.5u w=40u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -730 0 0 {name=l73 lab=rn}
C {devices/lab_pin.sym} 1680 -700 0 0 {name=l74 lab=rn}
C {devices/lab_pin.sym} 1720 -670 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1720 -700 0 0 {name=l76 lab=vss}
T {pmos replica stack at I_U/2
MP carries 1.5 I_U and rp is its gate level.  On vbnf, vbpab comes up with vbpl.} 1760 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -500 0 0 {name=MRP3 l=0.5u w=32u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -530 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1680 -500 0 0 {name=l78 lab=rp}
C {devices/lab_pin.sym} 1720 -470 0 0 {name=l79 lab=rp}
C {devices/lab_pin.sym} 1720 -500 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -380 0 0 {name=MRP2 l=1u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -410 0 0 {name=l81 lab=rp}
C {devices/lab_pin.sym} 1680 -380 0 0 {name=l82 lab=vbpab}
C {devices/lab_pin.sym} 1720 -350 0 0 {name=l83 lab=vbpab}
C {devices/lab_pin.sym} 1720 -380 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -260 0 0 {name=MRP1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -290 0 0 {name=l85 lab=vbpab}
C {devices/lab_pin.sym} 1680 -260 0 0 {name=l86 lab=vbnf}
C {devices/lab_pin.sym} 1720 -230 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1720 -260 0 0 {name=l88 lab=vss}
T {PMOS reference, one NMOS unit at vbn
No pd switches, because vbn at vss in power-down turns every current off.} 2160 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -940 0 0 {name=MD l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -970 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 2080 -940 0 0 {name=l90 lab=vbpl}
C {devices/lab_pin.sym} 2120 -910 0 0 {name=l91 lab=vbpl}
C {devices/lab_pin.sym} 2120 -940 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -820 0 0 {name=MR l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -850 0 0 {name=l93 lab=vbpl}
C {devices/lab_pin.sym} 2080 -820 0 0 {name=l94 lab=vbn}
C {devices/lab_pin.sym} 2120 -790 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 2120 -820 0 0 {name=l96 lab=vss}
T {bias detector, about 1.3 uA at tt
Four quarter PMOS units over RK against a quarter NMOS unit at vbnf.
det falls once the bias passes 37..42% of I_U.  The sink follows later (vbnf),
so det reads low current while the bias starts.} 3060 -1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -940 0 0 {name=MKP l=2u w=6u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -970 0 0 {name=l97 lab=kd}
C {devices/lab_pin.sym} 2980 -940 0 0 {name=l98 lab=vbpl}
C {devices/lab_pin.sym} 3020 -910 0 0 {name=l99 lab=det}
C {devices/lab_pin.sym} 3020 -940 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/rppd.sym} 3200 -940 0 0 {name=RK w=0.5u l=160u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3200 -970 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 3200 -910 0 0 {name=l102 lab=kd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -820 0 0 {name=MKN l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -850 0 0 {name=l103 lab=det}
C {devices/lab_pin.sym} 2980 -820 0 0 {name=l104 lab=vbnf}
C {devices/lab_pin.sym} 3020 -790 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 3020 -820 0 0 {name=l106 lab=vss}
T {logic, least hv sizes
pdb = not pd, offb = nand(pdb, det), off = not offb} 3060 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -640 0 0 {name=MI1 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -670 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 2980 -640 0 0 {name=l108 lab=pd}
C {devices/lab_pin.sym} 3020 -610 0 0 {name=l109 lab=pdb}
C {devices/lab_pin.sym} 3020 -640 0 0 {name=l110 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -520 0 0 {name=MI2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -550 0 0 {name=l111 lab=pdb}
C {devices/lab_pin.sym} 2980 -520 0 0 {name=l112 lab=pd}
C {devices/lab_pin.sym} 3020 -490 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 3020 -520 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -640 0 0 {name=MA1 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -670 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 3180 -640 0 0 {name=l116 lab=pdb}
C {devices/lab_pin.sym} 3220 -610 0 0 {name=l117 lab=offb}
C {devices/lab_pin.sym} 3220 -640 0 0 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -640 0 0 {name=MA2 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 -670 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 3380 -640 0 0 {name=l120 lab=det}
C {devices/lab_pin.sym} 3420 -610 0 0 {name=l121 lab=offb}
C {devices/lab_pin.sym} 3420 -640 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -520 0 0 {name=MA3 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -550 0 0 {name=l123 lab=offb}
C {devices/lab_pin.sym} 3180 -520 0 0 {name=l124 lab=pdb}
C {devices/lab_pin.sym} 3220 -490 0 0 {name=l125 lab=na}
C {devices/lab_pin.sym} 3220 -520 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 -400 0 0 {name=MA4 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -430 0 0 {name=l127 lab=na}
C {devices/lab_pin.sym} 3180 -400 0 0 {name=l128 lab=det}
C {devices/lab_pin.sym} 3220 -370 0 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 3220 -400 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -640 0 0 {name=MI5 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -670 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 3580 -640 0 0 {name=l132 lab=offb}
C {devices/lab_pin.sym} 3620 -610 0 0 {name=l133 lab=off}
C {devices/lab_pin.sym} 3620 -640 0 0 {name=l134 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -520 0 0 {name=MI6 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3620 -550 0 0 {name=l135 lab=off}
C {devices/lab_pin.sym} 3580 -520 0 0 {name=l136 lab=offb}
C {devices/lab_pin.sym} 3620 -490 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 3620 -520 0 0 {name=l138 lab=vss}
T {hold switches, about 1 kohm each
They carry only the replicas' error currents.} 2260 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -640 0 0 {name=MHN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -670 0 0 {name=l139 lab=gn}
C {devices/lab_pin.sym} 2180 -640 0 0 {name=l140 lab=pd}
C {devices/lab_pin.sym} 2220 -610 0 0 {name=l141 lab=rn}
C {devices/lab_pin.sym} 2220 -640 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -640 0 0 {name=MHP l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -670 0 0 {name=l143 lab=rp}
C {devices/lab_pin.sym} 2380 -640 0 0 {name=l144 lab=pdb}
C {devices/lab_pin.sym} 2420 -610 0 0 {name=l145 lab=gp}
C {devices/lab_pin.sym} 2420 -640 0 0 {name=l146 lab=vdd}
T {off switches
MS1 (0.3 kohm) adds to Rz.  MS3 pulls gn to vss against the 52 uA tail.
MS5 and MS7 are 2u wide to keep their channel noise off the floating pair's gates.} 2260 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -260 0 0 {name=MS1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -290 0 0 {name=l147 lab=gn}
C {devices/lab_pin.sym} 2180 -260 0 0 {name=l148 lab=offb}
C {devices/lab_pin.sym} 2220 -230 0 0 {name=l149 lab=gz}
C {devices/lab_pin.sym} 2220 -260 0 0 {name=l150 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -260 0 0 {name=MS2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -290 0 0 {name=l151 lab=gz}
C {devices/lab_pin.sym} 2380 -260 0 0 {name=l152 lab=off}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l153 lab=rn}
C {devices/lab_pin.sym} 2420 -260 0 0 {name=l154 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -260 0 0 {name=MS3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -290 0 0 {name=l155 lab=gn}
C {devices/lab_pin.sym} 2580 -260 0 0 {name=l156 lab=off}
C {devices/lab_pin.sym} 2620 -230 0 0 {name=l157 lab=vss}
C {devices/lab_pin.sym} 2620 -260 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -140 0 0 {name=MS5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 -170 0 0 {name=l159 lab=fn}
C {devices/lab_pin.sym} 2180 -140 0 0 {name=l160 lab=offb}
C {devices/lab_pin.sym} 2220 -110 0 0 {name=l161 lab=vbnab}
C {devices/lab_pin.sym} 2220 -140 0 0 {name=l162 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -140 0 0 {name=MS6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l163 lab=fn}
C {devices/lab_pin.sym} 2380 -140 0 0 {name=l164 lab=off}
C {devices/lab_pin.sym} 2420 -110 0 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 2420 -140 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -140 0 0 {name=MS7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 -170 0 0 {name=l167 lab=fp}
C {devices/lab_pin.sym} 2580 -140 0 0 {name=l168 lab=offb}
C {devices/lab_pin.sym} 2620 -110 0 0 {name=l169 lab=vbpab}
C {devices/lab_pin.sym} 2620 -140 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -140 0 0 {name=MS8 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -170 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 2780 -140 0 0 {name=l172 lab=offb}
C {devices/lab_pin.sym} 2820 -110 0 0 {name=l173 lab=fp}
C {devices/lab_pin.sym} 2820 -140 0 0 {name=l174 lab=vdd}
T {wire load estimates
out 20f, gn and gp 10f, tail and vbpl 5f, the others 2f to 3f} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 0 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l175 lab=out}
C {devices/lab_pin.sym} 0 30 0 0 {name=l176 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 80 0 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 80 -30 0 0 {name=l177 lab=gn}
C {devices/lab_pin.sym} 80 30 0 0 {name=l178 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 160 0 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l179 lab=gp}
C {devices/lab_pin.sym} 160 30 0 0 {name=l180 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 0 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l181 lab=d1}
C {devices/lab_pin.sym} 240 30 0 0 {name=l182 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 0 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l183 lab=tail}
C {devices/lab_pin.sym} 320 30 0 0 {name=l184 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l185 lab=cz}
C {devices/lab_pin.sym} 400 30 0 0 {name=l186 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 0 0 0 {name=C8 model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l187 lab=vbpl}
C {devices/lab_pin.sym} 480 30 0 0 {name=l188 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 560 0 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l189 lab=vbnab}
C {devices/lab_pin.sym} 560 30 0 0 {name=l190 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 0 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l191 lab=vbpab}
C {devices/lab_pin.sym} 640 30 0 0 {name=l192 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 0 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l193 lab=vbnf}
C {devices/lab_pin.sym} 720 30 0 0 {name=l194 lab=vss}
