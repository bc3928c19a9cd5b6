v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {==========================================================================
dvcc.sch -- class-A differential voltage current conveyor
==========================================================================} -380 -1400 0 0 0.3 0.3 {}
T {xs senses x at R's terminal (Kelvin, joined in the macro) and drives gates only.
xs and y2 drain into the mirror's diode side fa, y1 and vcm into g, so the X loop is negative.
Every cascode line is I_U on an rppd, so it tracks the drops it must clear (R4).} -380 -1300 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -680 0 0 {name=p1 lab=y1}
C {devices/ipin.sym} -300 -660 0 0 {name=p2 lab=y2}
C {devices/ipin.sym} -300 -640 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} -300 -620 0 0 {name=p4 lab=x}
C {devices/ipin.sym} -300 -600 0 0 {name=p5 lab=xs}
C {devices/opin.sym} -300 -580 0 0 {name=p6 lab=zp}
C {devices/opin.sym} -300 -560 0 0 {name=p7 lab=zm}
C {devices/ipin.sym} -300 -540 0 0 {name=p8 lab=vbn}
C {devices/ipin.sym} -300 -520 0 0 {name=p9 lab=vbp}
C {devices/ipin.sym} -300 -500 0 0 {name=p10 lab=pd}
C {devices/iopin.sym} -300 -480 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -300 -460 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.7u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_M1a lab=fg}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_M1g lab=y1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_M1b lab=t1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_M1k lab=vss}
T {pairs 7u/0.7u, weak inversion at I_U/2
Drains on the fold nodes, so y1 sees no Miller capacitance.
separate instances for mismatch} 40 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M2 l=0.7u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l_M2a lab=fa}
C {devices/lab_pin.sym} 380 0 0 0 {name=l_M2g lab=y2}
C {devices/lab_pin.sym} 420 30 0 0 {name=l_M2b lab=t1}
C {devices/lab_pin.sym} 420 0 0 0 {name=l_M2k lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M3 l=0.7u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l_M3a lab=fa}
C {devices/lab_pin.sym} 780 0 0 0 {name=l_M3g lab=xs}
C {devices/lab_pin.sym} 820 30 0 0 {name=l_M3b lab=t2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l_M3k lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M4 l=0.7u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l_M4a lab=fg}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l_M4g lab=vcm}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l_M4b lab=t2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l_M4k lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=M5 l=16u w=52u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l_M5a lab=t1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l_M5g lab=vbn}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l_M5b lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l_M5k lab=vss}
T {tail, one vbn unit at 52u/16u
The y-to-x gain is the ratio of the two tail currents, so their area
sets its spread (0.3% at tt, 1.6% at 8u/2u).} 1640 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=M6 l=16u w=52u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l_M6a lab=t2}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l_M6g lab=vbn}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l_M6b lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l_M6k lab=vss}
T {tail: as M5} 2040 50 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=M7 l=2u w=16u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l_M7a lab=sfa}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l_M7g lab=pf}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l_M7b lab=fa}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l_M7k lab=vdd}
T {fold sources, two pf units
The 19 kohm degeneration keeps their noise under a pair device's.} 2440 50 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=R7 w=1u l=55u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 -30 0 0 {name=l_R7a lab=vdd}
C {devices/lab_pin.sym} 2800 30 0 0 {name=l_R7b lab=sfa}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=M8 l=2u w=16u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l_M8a lab=sfg}
C {devices/lab_pin.sym} -20 320 0 0 {name=l_M8g lab=pf}
C {devices/lab_pin.sym} 20 350 0 0 {name=l_M8b lab=fg}
C {devices/lab_pin.sym} 20 320 0 0 {name=l_M8k lab=vdd}
C {sg13g2_pr/rppd.sym} 400 320 0 0 {name=R8 w=1u l=55u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 290 0 0 {name=l_R8a lab=vdd}
C {devices/lab_pin.sym} 400 350 0 0 {name=l_R8b lab=sfg}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 320 0 0 {name=M41 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 290 0 0 {name=l_M41a lab=fa}
C {devices/lab_pin.sym} 780 320 0 0 {name=l_M41g lab=vcf}
C {devices/lab_pin.sym} 820 350 0 0 {name=l_M41b lab=a}
C {devices/lab_pin.sym} 820 320 0 0 {name=l_M41k lab=vdd}
T {fold cascodes 20u/0.5u at vcf
20u for V_dsat at ff_hot, where g sits only 1.15 V below vdd
(M42 keeps 124 mV, 43 mV at 8u).} 840 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 320 0 0 {name=M42 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l_M42a lab=fg}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l_M42g lab=vcf}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l_M42b lab=g}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l_M42k lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 320 0 0 {name=M43 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l_M43a lab=a}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l_M43g lab=vcn}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l_M43b lab=ma}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l_M43k lab=vss}
T {fold mirror, 2u/0.7u on 39 kohm, cascoded at vcn
The rppd cuts the mirror's 1/f noise (13% of the output on 5 kohm).
At 0.7u the short channel's lower V_th keeps a low enough for M41
at ss, 125 C with bcs passives (131 mV, 49 mV at 1u).} 1640 370 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 320 0 0 {name=M44 l=0.7u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l_M44a lab=ma}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l_M44g lab=a}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l_M44b lab=ra}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l_M44k lab=vss}
C {sg13g2_pr/rppd.sym} 2400 320 0 0 {name=R44 w=1u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 290 0 0 {name=l_R44a lab=ra}
C {devices/lab_pin.sym} 2400 350 0 0 {name=l_R44b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 320 0 0 {name=M45 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 290 0 0 {name=l_M45a lab=g}
C {devices/lab_pin.sym} 2780 320 0 0 {name=l_M45g lab=vcn}
C {devices/lab_pin.sym} 2820 350 0 0 {name=l_M45b lab=mg}
C {devices/lab_pin.sym} 2820 320 0 0 {name=l_M45k lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 640 0 0 {name=M46 l=0.7u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l_M46a lab=mg}
C {devices/lab_pin.sym} -20 640 0 0 {name=l_M46g lab=a}
C {devices/lab_pin.sym} 20 670 0 0 {name=l_M46b lab=rg}
C {devices/lab_pin.sym} 20 640 0 0 {name=l_M46k lab=vss}
C {sg13g2_pr/rppd.sym} 400 640 0 0 {name=R46 w=1u l=150u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 610 0 0 {name=l_R46a lab=rg}
C {devices/lab_pin.sym} 400 670 0 0 {name=l_R46b lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 640 0 0 {name=Cc model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 610 0 0 {name=l_Cca lab=g}
C {devices/lab_pin.sym} 800 670 0 0 {name=l_Ccb lab=cz}
T {C_c 74 fF, dominant pole at g
g's track has empty neighbours, because 13 fF from g to zmd fed vin
into n1 past the filter (low-pass -28 dB at 10 MHz).} 840 690 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 640 0 0 {name=Rz w=1u l=120u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 610 0 0 {name=l_Rza lab=cz}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l_Rzb lab=vdd}
T {R_z, lead zero against the x pole} 1240 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 640 0 0 {name=M9 l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 610 0 0 {name=l_M9a lab=vdd}
C {devices/lab_pin.sym} 1580 640 0 0 {name=l_M9g lab=vbp}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l_M9b lab=nb}
C {devices/lab_pin.sym} 1620 640 0 0 {name=l_M9k lab=vdd}
T {nb line, one vbp unit
Every standing current of x, zp and zm copies nb, so the bias cell's
noise and V_ds error cancel at zp and zm (D1, D2).} 1640 690 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 640 0 0 {name=M10 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 610 0 0 {name=l_M10a lab=nb}
C {devices/lab_pin.sym} 1980 640 0 0 {name=l_M10g lab=nb}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l_M10b lab=snb}
C {devices/lab_pin.sym} 2020 640 0 0 {name=l_M10k lab=vss}
T {nb diode, 20u/1u on 47 kohm
20u/1u for V_dsat, so the sinks keep 137 mV at ss_cold.} 2040 690 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 640 0 0 {name=R10 w=1u l=180u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 610 0 0 {name=l_R10a lab=snb}
C {devices/lab_pin.sym} 2400 670 0 0 {name=l_R10b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 640 0 0 {name=M47 l=1u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 610 0 0 {name=l_M47a lab=pf}
C {devices/lab_pin.sym} 2780 640 0 0 {name=l_M47g lab=nb}
C {devices/lab_pin.sym} 2820 670 0 0 {name=l_M47b lab=rpf}
C {devices/lab_pin.sym} 2820 640 0 0 {name=l_M47k lab=vss}
T {pf, one nb unit into a pmos diode} 2840 690 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 960 0 0 {name=R47 w=1u l=180u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 930 0 0 {name=l_R47a lab=rpf}
C {devices/lab_pin.sym} 0 990 0 0 {name=l_R47b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 960 0 0 {name=M48 l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 0 {name=l_M48a lab=spf}
C {devices/lab_pin.sym} 380 960 0 0 {name=l_M48g lab=pf}
C {devices/lab_pin.sym} 420 990 0 0 {name=l_M48b lab=pf}
C {devices/lab_pin.sym} 420 960 0 0 {name=l_M48k lab=vdd}
C {sg13g2_pr/rppd.sym} 800 960 0 0 {name=R48 w=1u l=110u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 930 0 0 {name=l_R48a lab=vdd}
C {devices/lab_pin.sym} 800 990 0 0 {name=l_R48b lab=spf}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 960 0 0 {name=M11 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l_M11a lab=px}
C {devices/lab_pin.sym} 1180 960 0 0 {name=l_M11g lab=g}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l_M11b lab=dx}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l_M11k lab=vdd}
T {x pmos 8u/1u on 5.2 kohm
A g-to-x gain near 0.6 bounds the copies' noise to about that of R.} 1240 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1600 960 0 0 {name=R11 w=1u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 930 0 0 {name=l_R11a lab=vdd}
C {devices/lab_pin.sym} 1600 990 0 0 {name=l_R11b lab=px}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 960 0 0 {name=M12 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l_M12a lab=dx}
C {devices/lab_pin.sym} 1980 960 0 0 {name=l_M12g lab=vcp}
C {devices/lab_pin.sym} 2020 990 0 0 {name=l_M12b lab=x}
C {devices/lab_pin.sym} 2020 960 0 0 {name=l_M12k lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 960 0 0 {name=M13 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l_M13a lab=x}
C {devices/lab_pin.sym} 2380 960 0 0 {name=l_M13g lab=vcn}
C {devices/lab_pin.sym} 2420 990 0 0 {name=l_M13b lab=sx}
C {devices/lab_pin.sym} 2420 960 0 0 {name=l_M13k lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 960 0 0 {name=M14 l=1u w=20u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 930 0 0 {name=l_M14a lab=sx}
C {devices/lab_pin.sym} 2780 960 0 0 {name=l_M14g lab=nb}
C {devices/lab_pin.sym} 2820 990 0 0 {name=l_M14b lab=rx}
C {devices/lab_pin.sym} 2820 960 0 0 {name=l_M14k lab=vss}
T {x sink, two nb units (I_S = 15 uA)
The 23 kohm degeneration sets its noise and offset.} 2840 1010 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1280 0 0 {name=R14 w=1u l=90u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1250 0 0 {name=l_R14a lab=rx}
C {devices/lab_pin.sym} 0 1310 0 0 {name=l_R14b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1280 0 0 {name=M15 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l_M15a lab=pzp}
C {devices/lab_pin.sym} 380 1280 0 0 {name=l_M15g lab=g}
C {devices/lab_pin.sym} 420 1310 0 0 {name=l_M15b lab=dzp}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l_M15k lab=vdd}
T {zp, copy of the x branch} 440 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 1280 0 0 {name=R15 w=1u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1250 0 0 {name=l_R15a lab=vdd}
C {devices/lab_pin.sym} 800 1310 0 0 {name=l_R15b lab=pzp}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1280 0 0 {name=M16 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1250 0 0 {name=l_M16a lab=dzp}
C {devices/lab_pin.sym} 1180 1280 0 0 {name=l_M16g lab=vcp}
C {devices/lab_pin.sym} 1220 1310 0 0 {name=l_M16b lab=zp}
C {devices/lab_pin.sym} 1220 1280 0 0 {name=l_M16k lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1280 0 0 {name=M17 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1250 0 0 {name=l_M17a lab=zp}
C {devices/lab_pin.sym} 1580 1280 0 0 {name=l_M17g lab=vcn}
C {devices/lab_pin.sym} 1620 1310 0 0 {name=l_M17b lab=szp}
C {devices/lab_pin.sym} 1620 1280 0 0 {name=l_M17k lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1280 0 0 {name=M18 l=1u w=20u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1250 0 0 {name=l_M18a lab=szp}
C {devices/lab_pin.sym} 1980 1280 0 0 {name=l_M18g lab=nb}
C {devices/lab_pin.sym} 2020 1310 0 0 {name=l_M18b lab=rzp}
C {devices/lab_pin.sym} 2020 1280 0 0 {name=l_M18k lab=vss}
C {sg13g2_pr/rppd.sym} 2400 1280 0 0 {name=R18 w=1u l=90u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 1250 0 0 {name=l_R18a lab=rzp}
C {devices/lab_pin.sym} 2400 1310 0 0 {name=l_R18b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1280 0 0 {name=M19 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1250 0 0 {name=l_M19a lab=pzc}
C {devices/lab_pin.sym} 2780 1280 0 0 {name=l_M19g lab=g}
C {devices/lab_pin.sym} 2820 1310 0 0 {name=l_M19b lab=dzc}
C {devices/lab_pin.sym} 2820 1280 0 0 {name=l_M19k lab=vdd}
T {zm, 1:1 copy of the x pmos} 2840 1330 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=R19 w=1u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l_R19a lab=vdd}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l_R19b lab=pzc}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1600 0 0 {name=M20 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l_M20a lab=dzc}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l_M20g lab=vcp}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l_M20b lab=zmd}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l_M20k lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1600 0 0 {name=M21 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l_M21a lab=zmd}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l_M21g lab=vcn}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l_M21b lab=zms}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l_M21k lab=vss}
T {zm mirror 1:1 on 12 kohm, cascoded at vcn
2.6u wide, so zmd sits low enough for M20 at ss, 125 C with bcs passives.} 840 1650 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1600 0 0 {name=M22 l=2u w=2.6u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l_M22a lab=zms}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l_M22g lab=zmd}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l_M22b lab=rzi}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l_M22k lab=vss}
C {sg13g2_pr/rppd.sym} 1600 1600 0 0 {name=R22 w=1u l=45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 1570 0 0 {name=l_R22a lab=rzi}
C {devices/lab_pin.sym} 1600 1630 0 0 {name=l_R22b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1600 0 0 {name=M23 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1570 0 0 {name=l_M23a lab=zm}
C {devices/lab_pin.sym} 1980 1600 0 0 {name=l_M23g lab=vcn}
C {devices/lab_pin.sym} 2020 1630 0 0 {name=l_M23b lab=zmo}
C {devices/lab_pin.sym} 2020 1600 0 0 {name=l_M23k lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 1600 0 0 {name=M24 l=2u w=2.6u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1570 0 0 {name=l_M24a lab=zmo}
C {devices/lab_pin.sym} 2380 1600 0 0 {name=l_M24g lab=zmd}
C {devices/lab_pin.sym} 2420 1630 0 0 {name=l_M24b lab=rzo}
C {devices/lab_pin.sym} 2420 1600 0 0 {name=l_M24k lab=vss}
C {sg13g2_pr/rppd.sym} 2800 1600 0 0 {name=R24 w=1u l=45u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 1570 0 0 {name=l_R24a lab=rzo}
C {devices/lab_pin.sym} 2800 1630 0 0 {name=l_R24b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1920 0 0 {name=M25 l=0.5u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1890 0 0 {name=l_M25a lab=pzd}
C {devices/lab_pin.sym} -20 1920 0 0 {name=l_M25g lab=vcn}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l_M25b lab=nzr}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l_M25k lab=vss}
T {zm standing source, two nb units
zm = I_S - (I_S + i_x) = -i_x (D1).
M25 keeps 128 mV at ss, 125 C with bcs passives.} 40 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1920 0 0 {name=M26 l=1u w=20u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1890 0 0 {name=l_M26a lab=nzr}
C {devices/lab_pin.sym} 380 1920 0 0 {name=l_M26g lab=nb}
C {devices/lab_pin.sym} 420 1950 0 0 {name=l_M26b lab=rzr}
C {devices/lab_pin.sym} 420 1920 0 0 {name=l_M26k lab=vss}
C {sg13g2_pr/rppd.sym} 800 1920 0 0 {name=R26 w=1u l=90u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 1890 0 0 {name=l_R26a lab=rzr}
C {devices/lab_pin.sym} 800 1950 0 0 {name=l_R26b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1920 0 0 {name=M27 l=0.5u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1890 0 0 {name=l_M27a lab=dzd}
C {devices/lab_pin.sym} 1180 1920 0 0 {name=l_M27g lab=vcph}
C {devices/lab_pin.sym} 1220 1950 0 0 {name=l_M27b lab=pzd}
C {devices/lab_pin.sym} 1220 1920 0 0 {name=l_M27k lab=vdd}
T {standing-source diode, cascoded at vcph
M28, M30 at 20u/0.7u lift pzd for M25 at ss, 125 C with bcs passives.
M28's V_sg holds the V_ds of both M27 and M28, so M27, M29 are 24u wide
for a small V_dsat (M27 159 mV at ff_hot, M28 139 mV at ss_cold).} 1240 1970 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1920 0 0 {name=M28 l=0.7u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1890 0 0 {name=l_M28a lab=pzs}
C {devices/lab_pin.sym} 1580 1920 0 0 {name=l_M28g lab=pzd}
C {devices/lab_pin.sym} 1620 1950 0 0 {name=l_M28b lab=dzd}
C {devices/lab_pin.sym} 1620 1920 0 0 {name=l_M28k lab=vdd}
C {sg13g2_pr/rppd.sym} 2000 1920 0 0 {name=R28 w=1u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 1890 0 0 {name=l_R28a lab=vdd}
C {devices/lab_pin.sym} 2000 1950 0 0 {name=l_R28b lab=pzs}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 1920 0 0 {name=M29 l=0.5u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1890 0 0 {name=l_M29a lab=dzo}
C {devices/lab_pin.sym} 2380 1920 0 0 {name=l_M29g lab=vcph}
C {devices/lab_pin.sym} 2420 1950 0 0 {name=l_M29b lab=zm}
C {devices/lab_pin.sym} 2420 1920 0 0 {name=l_M29k lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1920 0 0 {name=M30 l=0.7u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1890 0 0 {name=l_M30a lab=pzo}
C {devices/lab_pin.sym} 2780 1920 0 0 {name=l_M30g lab=pzd}
C {devices/lab_pin.sym} 2820 1950 0 0 {name=l_M30b lab=dzo}
C {devices/lab_pin.sym} 2820 1920 0 0 {name=l_M30k lab=vdd}
C {sg13g2_pr/rppd.sym} 0 2240 0 0 {name=R30 w=1u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 2210 0 0 {name=l_R30a lab=vdd}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l_R30b lab=pzo}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2240 0 0 {name=M31 l=2u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2210 0 0 {name=l_M31a lab=vdd}
C {devices/lab_pin.sym} 380 2240 0 0 {name=l_M31g lab=vbp}
C {devices/lab_pin.sym} 420 2270 0 0 {name=l_M31b lab=vcn}
C {devices/lab_pin.sym} 420 2240 0 0 {name=l_M31k lab=vdd}
T {vcn, one vbp unit into R31
R31 at 350u parts x's stack between M13, least at ss, 125 C with
bcs passives (132 mV), and M14, least at ss_cold (137 mV).} 440 2290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2240 0 0 {name=M32 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2210 0 0 {name=l_M32a lab=vcn}
C {devices/lab_pin.sym} 780 2240 0 0 {name=l_M32g lab=vcn}
C {devices/lab_pin.sym} 820 2270 0 0 {name=l_M32b lab=vcnr}
C {devices/lab_pin.sym} 820 2240 0 0 {name=l_M32k lab=vss}
T {vcn diode, source on R31 for the cascodes' body effect
The vcn cascodes are 0.5u long, because at 1u their V_dsat
left M13 46 mV at ss, 125 C with bcs passives.} 840 2290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 2240 0 0 {name=R31 w=1u l=350u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1200 2210 0 0 {name=l_R31a lab=vcnr}
C {devices/lab_pin.sym} 1200 2270 0 0 {name=l_R31b lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 2240 0 0 {name=M33 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2210 0 0 {name=l_M33a lab=vcp}
C {devices/lab_pin.sym} 1580 2240 0 0 {name=l_M33g lab=vbn}
C {devices/lab_pin.sym} 1620 2270 0 0 {name=l_M33b lab=vss}
C {devices/lab_pin.sym} 1620 2240 0 0 {name=l_M33k lab=vss}
T {vcp, one vbn unit from a diode and R33
R33 at 290u lifts vcp for M20, whose drain zmd sits above x.} 1640 2290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 2240 0 0 {name=M34 l=0.5u w=3.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2210 0 0 {name=l_M34a lab=vcpr}
C {devices/lab_pin.sym} 1980 2240 0 0 {name=l_M34g lab=vcp}
C {devices/lab_pin.sym} 2020 2270 0 0 {name=l_M34b lab=vcph}
C {devices/lab_pin.sym} 2020 2240 0 0 {name=l_M34k lab=vdd}
T {vcp diode, source on R33 for the cascodes' body effect
The copies' denser cascodes sit 60 mV higher (dx).} 2040 2290 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 2240 0 0 {name=R33 w=1u l=290u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 2210 0 0 {name=l_R33a lab=vdd}
C {devices/lab_pin.sym} 2400 2270 0 0 {name=l_R33b lab=vcpr}
C {sg13g2_pr/rppd.sym} 2800 2240 0 0 {name=R34 w=1u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2800 2210 0 0 {name=l_R34a lab=vcph}
C {devices/lab_pin.sym} 2800 2270 0 0 {name=l_R34b lab=vcp}
T {vcph for M27, M29, I_U R34 above vcp} 2840 2290 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2560 0 0 {name=M49 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2530 0 0 {name=l_M49a lab=vcf}
C {devices/lab_pin.sym} -20 2560 0 0 {name=l_M49g lab=vbn}
C {devices/lab_pin.sym} 20 2590 0 0 {name=l_M49b lab=vss}
C {devices/lab_pin.sym} 20 2560 0 0 {name=l_M49k lab=vss}
T {vcf, one vbn unit from a diode and R49} 40 2610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2560 0 0 {name=M50 l=0.5u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2530 0 0 {name=l_M50a lab=vcfr}
C {devices/lab_pin.sym} 380 2560 0 0 {name=l_M50g lab=vcf}
C {devices/lab_pin.sym} 420 2590 0 0 {name=l_M50b lab=vcf}
C {devices/lab_pin.sym} 420 2560 0 0 {name=l_M50k lab=vdd}
T {vcf diode, source on R49 at the fold cascodes' density} 440 2610 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 800 2560 0 0 {name=R49 w=1u l=296u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 2530 0 0 {name=l_R49a lab=vdd}
C {devices/lab_pin.sym} 800 2590 0 0 {name=l_R49b lab=vcfr}
C {sg13g2_pr/cap_cmim.sym} 1200 2560 0 0 {name=Cb1 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2530 0 0 {name=l_Cb1a lab=vcp}
C {devices/lab_pin.sym} 1200 2590 0 0 {name=l_Cb1b lab=vdd}
T {cascode line decoupling
The copies' Cgs would move the lines with i_x.} 1240 2610 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1600 2560 0 0 {name=Cb2 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2530 0 0 {name=l_Cb2a lab=vcf}
C {devices/lab_pin.sym} 1600 2590 0 0 {name=l_Cb2b lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2000 2560 0 0 {name=Cb3 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2530 0 0 {name=l_Cb3a lab=vcn}
C {devices/lab_pin.sym} 2000 2590 0 0 {name=l_Cb3b lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 2560 0 0 {name=M35 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 2530 0 0 {name=l_M35a lab=vdd}
C {devices/lab_pin.sym} 2380 2560 0 0 {name=l_M35g lab=pdb}
C {devices/lab_pin.sym} 2420 2590 0 0 {name=l_M35b lab=g}
C {devices/lab_pin.sym} 2420 2560 0 0 {name=l_M35k lab=vdd}
T {pd, g to vdd turns off x, zp and the zm copy} 2440 2610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 2560 0 0 {name=M36 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 2530 0 0 {name=l_M36a lab=zmd}
C {devices/lab_pin.sym} 2780 2560 0 0 {name=l_M36g lab=pd}
C {devices/lab_pin.sym} 2820 2590 0 0 {name=l_M36b lab=vss}
C {devices/lab_pin.sym} 2820 2560 0 0 {name=l_M36k lab=vss}
T {pd, zm mirror off} 2840 2610 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2880 0 0 {name=M37 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2850 0 0 {name=l_M37a lab=nb}
C {devices/lab_pin.sym} -20 2880 0 0 {name=l_M37g lab=pd}
C {devices/lab_pin.sym} 20 2910 0 0 {name=l_M37b lab=vss}
C {devices/lab_pin.sym} 20 2880 0 0 {name=l_M37k lab=vss}
T {pd, nb to vss} 40 2930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2880 0 0 {name=M38 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2850 0 0 {name=l_M38a lab=vdd}
C {devices/lab_pin.sym} 380 2880 0 0 {name=l_M38g lab=pdb}
C {devices/lab_pin.sym} 420 2910 0 0 {name=l_M38b lab=pzd}
C {devices/lab_pin.sym} 420 2880 0 0 {name=l_M38k lab=vdd}
T {pd, zm standing source off} 440 2930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2880 0 0 {name=M39 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2850 0 0 {name=l_M39a lab=vdd}
C {devices/lab_pin.sym} 780 2880 0 0 {name=l_M39g lab=pd}
C {devices/lab_pin.sym} 820 2910 0 0 {name=l_M39b lab=pdb}
C {devices/lab_pin.sym} 820 2880 0 0 {name=l_M39k lab=vdd}
T {pd inverter
nmos 0.5u, the narrowest the kit's Magic generator draws clean} 840 2930 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2880 0 0 {name=M40 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2850 0 0 {name=l_M40a lab=pdb}
C {devices/lab_pin.sym} 1180 2880 0 0 {name=l_M40g lab=pd}
C {devices/lab_pin.sym} 1220 2910 0 0 {name=l_M40b lab=vss}
C {devices/lab_pin.sym} 1220 2880 0 0 {name=l_M40k lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1600 2880 0 0 {name=Cl1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2850 0 0 {name=l_Cl1a lab=px}
C {devices/lab_pin.sym} 1600 2910 0 0 {name=l_Cl1b lab=vdd}
T {copy lead, 0.49 pF across R11, R15, R19
A zero near 60 MHz lifts the copies' gm at the X loop's crossing.
The same on all three, so zp and zm still copy x.} 1640 2930 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2880 0 0 {name=Cl2 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2850 0 0 {name=l_Cl2a lab=pzp}
C {devices/lab_pin.sym} 2000 2910 0 0 {name=l_Cl2b lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2400 2880 0 0 {name=Cl3 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 2850 0 0 {name=l_Cl3a lab=pzc}
C {devices/lab_pin.sym} 2400 2910 0 0 {name=l_Cl3b lab=vdd}
