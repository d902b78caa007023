v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -800 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} -800 -320 0 0 {name=p3 lab=mc}
C {opin.sym} -800 -280 0 0 {name=p4 lab=out}
C {ipin.sym} -800 -240 0 0 {name=p5 lab=rstb}
C {iopin.sym} -800 -200 0 0 {name=p6 lab=ibias}
C {iopin.sym} -800 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -800 -120 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MB l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 430 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 400 0 0 {name=l4 lab=vss}
T {50 uA input diode, every tail a multiple at 0.5 um} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 400 0 0 {name=CB model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 220 430 0 0 {name=l6 lab=vss}
T {bias decoupling} 260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 400 0 0 {name=MRN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l7 lab=rp}
C {lab_pin.sym} 460 430 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 460 400 0 0 {name=l10 lab=vss}
T {50 uA into the clock bias replica} 480 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 400 0 0 {name=MRP1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 370 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 680 430 0 0 {name=l12 lab=rp}
C {lab_pin.sym} 640 400 0 0 {name=l13 lab=rp}
C {lab_pin.sym} 680 400 0 0 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 400 0 0 {name=MRP2 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 900 430 0 0 {name=l16 lab=vck}
C {lab_pin.sym} 860 400 0 0 {name=l17 lab=rp}
C {lab_pin.sym} 900 400 0 0 {name=l18 lab=vdd}
C {sg13g2_pr/rppd.sym} 1100 400 0 0 {name=RRK w=1u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 370 0 0 {name=l19 lab=vck}
C {lab_pin.sym} 1100 430 0 0 {name=l20 lab=vcg}
T {the core's clock bias sits about 0.12 V above that of the divide-by-two} 1140 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 400 0 0 {name=MRC l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 370 0 0 {name=l21 lab=vcg}
C {lab_pin.sym} 1340 430 0 0 {name=l22 lab=vrt}
C {lab_pin.sym} 1300 400 0 0 {name=l23 lab=vcg}
C {lab_pin.sym} 1340 400 0 0 {name=l24 lab=vss}
T {replica clock switch at the density of a balanced switch} 1360 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1540 400 0 0 {name=RRT w=1u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 370 0 0 {name=l25 lab=vrt}
C {lab_pin.sym} 1540 430 0 0 {name=l26 lab=vss}
T {tail node of the replica, about 0.25 V, so the tails keep 0.1 V over vdsat} 1580 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CCK model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l27 lab=vck}
C {lab_pin.sym} 0 630 0 0 {name=l28 lab=vss}
T {clock bias decoupling} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 600 0 0 {name=CIP model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l29 lab=inp}
C {lab_pin.sym} 220 630 0 0 {name=l30 lab=ckp}
T {input coupling, about 5 times the clock gate load} 260 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 600 0 0 {name=CIN model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 440 570 0 0 {name=l31 lab=inn}
C {lab_pin.sym} 440 630 0 0 {name=l32 lab=ckn}
C {sg13g2_pr/rhigh.sym} 660 600 0 0 {name=RIP w=0.5u l=4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 570 0 0 {name=l33 lab=ckp}
C {lab_pin.sym} 660 630 0 0 {name=l34 lab=vck}
T {11 k, corner well below the input} 700 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 880 600 0 0 {name=RIN w=0.5u l=4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 570 0 0 {name=l35 lab=ckn}
C {lab_pin.sym} 880 630 0 0 {name=l36 lab=vck}
C {sg13g2_pr/cap_cpara.sym} 1100 600 0 0 {name=CWKp model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1100 570 0 0 {name=l37 lab=ckp}
C {lab_pin.sym} 1100 630 0 0 {name=l38 lab=vss}
T {clock wire, 60 um est.} 1140 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1320 600 0 0 {name=CWKn model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1320 570 0 0 {name=l39 lab=ckn}
C {lab_pin.sym} 1320 630 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 600 0 0 {name=MD10 l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 570 0 0 {name=l41 lab=a1p}
C {lab_pin.sym} 1560 630 0 0 {name=l42 lab=s1}
C {lab_pin.sym} 1520 600 0 0 {name=l43 lab=q1p}
C {lab_pin.sym} 1560 600 0 0 {name=l44 lab=vss}
T {a1 = nor(q1, q2): q2 is high only while q1 is low, so its device is twice as wide to win} 1580 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MD11 l=0.13u w=20u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l45 lab=a1p}
C {lab_pin.sym} 20 830 0 0 {name=l46 lab=s1}
C {lab_pin.sym} -20 800 0 0 {name=l47 lab=q2p}
C {lab_pin.sym} 20 800 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 800 0 0 {name=MD12 l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 770 0 0 {name=l49 lab=a1n}
C {lab_pin.sym} 240 830 0 0 {name=l50 lab=s1}
C {lab_pin.sym} 200 800 0 0 {name=l51 lab=q1n}
C {lab_pin.sym} 240 800 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 800 0 0 {name=MH1p l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 770 0 0 {name=l53 lab=a1p}
C {lab_pin.sym} 460 830 0 0 {name=l54 lab=h1}
C {lab_pin.sym} 420 800 0 0 {name=l55 lab=a1n}
C {lab_pin.sym} 460 800 0 0 {name=l56 lab=vss}
T {regeneration} 480 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 800 0 0 {name=MH1n l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 770 0 0 {name=l57 lab=a1n}
C {lab_pin.sym} 680 830 0 0 {name=l58 lab=h1}
C {lab_pin.sym} 640 800 0 0 {name=l59 lab=a1p}
C {lab_pin.sym} 680 800 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 800 0 0 {name=MK1t l=0.13u w=20u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l61 lab=s1}
C {lab_pin.sym} 900 830 0 0 {name=l62 lab=t1}
C {lab_pin.sym} 860 800 0 0 {name=l63 lab=ckn}
C {lab_pin.sym} 900 800 0 0 {name=l64 lab=vss}
T {headroom at ss and 1.14 V: outputs 0.69 to 1.14 V, pair source 0.23 to 0.5 V, tail node 0.16 to 0.20 V at 105 C and 0.13 to 0.17 V at -40 C with the clock bias at 0.85 and 0.90 V} 920 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=MK1h l=0.13u w=20u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l65 lab=h1}
C {lab_pin.sym} 1120 830 0 0 {name=l66 lab=t1}
C {lab_pin.sym} 1080 800 0 0 {name=l67 lab=ckp}
C {lab_pin.sym} 1120 800 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 800 0 0 {name=MT1 l=0.5u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 770 0 0 {name=l69 lab=t1}
C {lab_pin.sym} 1340 830 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1300 800 0 0 {name=l71 lab=ibias}
C {lab_pin.sym} 1340 800 0 0 {name=l72 lab=vss}
T {750 uA} 1360 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1540 800 0 0 {name=RL1p w=1u l=2.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 770 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1540 830 0 0 {name=l74 lab=a1p}
T {0.45 V swing at 750 uA, since 0.3 V leaves the pairs too little gain at slow} 1580 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RL1n w=1u l=2.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 0 1030 0 0 {name=l76 lab=a1n}
C {sg13g2_pr/cap_cpara.sym} 220 1000 0 0 {name=CW1p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l77 lab=a1p}
C {lab_pin.sym} 220 1030 0 0 {name=l78 lab=vss}
T {wire, 30 um est.} 260 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 1000 0 0 {name=CW1n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 440 970 0 0 {name=l79 lab=a1n}
C {lab_pin.sym} 440 1030 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1000 0 0 {name=MD20 l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 970 0 0 {name=l81 lab=q1n}
C {lab_pin.sym} 680 1030 0 0 {name=l82 lab=s2}
C {lab_pin.sym} 640 1000 0 0 {name=l83 lab=a1p}
C {lab_pin.sym} 680 1000 0 0 {name=l84 lab=vss}
T {slave of the first flip-flop} 700 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1000 0 0 {name=MD21 l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l85 lab=q1p}
C {lab_pin.sym} 900 1030 0 0 {name=l86 lab=s2}
C {lab_pin.sym} 860 1000 0 0 {name=l87 lab=a1n}
C {lab_pin.sym} 900 1000 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1000 0 0 {name=MH2p l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 970 0 0 {name=l89 lab=q1p}
C {lab_pin.sym} 1120 1030 0 0 {name=l90 lab=h2}
C {lab_pin.sym} 1080 1000 0 0 {name=l91 lab=q1n}
C {lab_pin.sym} 1120 1000 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1000 0 0 {name=MH2n l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 970 0 0 {name=l93 lab=q1n}
C {lab_pin.sym} 1340 1030 0 0 {name=l94 lab=h2}
C {lab_pin.sym} 1300 1000 0 0 {name=l95 lab=q1p}
C {lab_pin.sym} 1340 1000 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1000 0 0 {name=MK2t l=0.13u w=20u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 970 0 0 {name=l97 lab=s2}
C {lab_pin.sym} 1560 1030 0 0 {name=l98 lab=t2}
C {lab_pin.sym} 1520 1000 0 0 {name=l99 lab=ckp}
C {lab_pin.sym} 1560 1000 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MK2h l=0.13u w=20u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l101 lab=h2}
C {lab_pin.sym} 20 1230 0 0 {name=l102 lab=t2}
C {lab_pin.sym} -20 1200 0 0 {name=l103 lab=ckn}
C {lab_pin.sym} 20 1200 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1200 0 0 {name=MT2 l=0.5u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1170 0 0 {name=l105 lab=t2}
C {lab_pin.sym} 240 1230 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 200 1200 0 0 {name=l107 lab=ibias}
C {lab_pin.sym} 240 1200 0 0 {name=l108 lab=vss}
C {sg13g2_pr/rppd.sym} 440 1200 0 0 {name=RL2p w=1u l=2.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 1170 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 440 1230 0 0 {name=l110 lab=q1p}
C {sg13g2_pr/rppd.sym} 660 1200 0 0 {name=RL2n w=1u l=2.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 1170 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 660 1230 0 0 {name=l112 lab=q1n}
C {sg13g2_pr/cap_cpara.sym} 880 1200 0 0 {name=CW2p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 880 1170 0 0 {name=l113 lab=q1p}
C {lab_pin.sym} 880 1230 0 0 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 1200 0 0 {name=CW2n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 0 {name=l115 lab=q1n}
C {lab_pin.sym} 1100 1230 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1200 0 0 {name=MD30 l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1170 0 0 {name=l117 lab=a2n}
C {lab_pin.sym} 1340 1230 0 0 {name=l118 lab=s3}
C {lab_pin.sym} 1300 1200 0 0 {name=l119 lab=q1p}
C {lab_pin.sym} 1340 1200 0 0 {name=l120 lab=vss}
T {master of the second flip-flop} 1360 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1200 0 0 {name=MD31 l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 0 {name=l121 lab=a2p}
C {lab_pin.sym} 1560 1230 0 0 {name=l122 lab=s3}
C {lab_pin.sym} 1520 1200 0 0 {name=l123 lab=q1n}
C {lab_pin.sym} 1560 1200 0 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MH3p l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l125 lab=a2p}
C {lab_pin.sym} 20 1430 0 0 {name=l126 lab=h3}
C {lab_pin.sym} -20 1400 0 0 {name=l127 lab=a2n}
C {lab_pin.sym} 20 1400 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1400 0 0 {name=MH3n l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1370 0 0 {name=l129 lab=a2n}
C {lab_pin.sym} 240 1430 0 0 {name=l130 lab=h3}
C {lab_pin.sym} 200 1400 0 0 {name=l131 lab=a2p}
C {lab_pin.sym} 240 1400 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1400 0 0 {name=MK3t l=0.13u w=20u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1370 0 0 {name=l133 lab=s3}
C {lab_pin.sym} 460 1430 0 0 {name=l134 lab=t3}
C {lab_pin.sym} 420 1400 0 0 {name=l135 lab=ckn}
C {lab_pin.sym} 460 1400 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1400 0 0 {name=MK3h l=0.13u w=20u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1370 0 0 {name=l137 lab=h3}
C {lab_pin.sym} 680 1430 0 0 {name=l138 lab=t3}
C {lab_pin.sym} 640 1400 0 0 {name=l139 lab=ckp}
C {lab_pin.sym} 680 1400 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1400 0 0 {name=MT3 l=0.5u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l141 lab=t3}
C {lab_pin.sym} 900 1430 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 860 1400 0 0 {name=l143 lab=ibias}
C {lab_pin.sym} 900 1400 0 0 {name=l144 lab=vss}
C {sg13g2_pr/rppd.sym} 1100 1400 0 0 {name=RL3p w=1u l=2.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1370 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 1100 1430 0 0 {name=l146 lab=a2p}
C {sg13g2_pr/rppd.sym} 1320 1400 0 0 {name=RL3n w=1u l=2.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1370 0 0 {name=l147 lab=vdd}
C {lab_pin.sym} 1320 1430 0 0 {name=l148 lab=a2n}
C {sg13g2_pr/cap_cpara.sym} 1540 1400 0 0 {name=CW3p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1540 1370 0 0 {name=l149 lab=a2p}
C {lab_pin.sym} 1540 1430 0 0 {name=l150 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1600 0 0 {name=CW3n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l151 lab=a2n}
C {lab_pin.sym} 0 1630 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1600 0 0 {name=MD40 l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1570 0 0 {name=l153 lab=q2p}
C {lab_pin.sym} 240 1630 0 0 {name=l154 lab=s4}
C {lab_pin.sym} 200 1600 0 0 {name=l155 lab=a2n}
C {lab_pin.sym} 240 1600 0 0 {name=l156 lab=vss}
T {q2 = a2 m, taken in the slave so that m has half a period more to settle} 260 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1600 0 0 {name=MD41 l=0.13u w=20u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1570 0 0 {name=l157 lab=q2p}
C {lab_pin.sym} 460 1630 0 0 {name=l158 lab=s4}
C {lab_pin.sym} 420 1600 0 0 {name=l159 lab=mn}
C {lab_pin.sym} 460 1600 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1600 0 0 {name=MD42 l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1570 0 0 {name=l161 lab=q2n}
C {lab_pin.sym} 680 1630 0 0 {name=l162 lab=s4}
C {lab_pin.sym} 640 1600 0 0 {name=l163 lab=a2p}
C {lab_pin.sym} 680 1600 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1600 0 0 {name=MH4p l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1570 0 0 {name=l165 lab=q2p}
C {lab_pin.sym} 900 1630 0 0 {name=l166 lab=h4}
C {lab_pin.sym} 860 1600 0 0 {name=l167 lab=q2n}
C {lab_pin.sym} 900 1600 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1600 0 0 {name=MH4n l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1570 0 0 {name=l169 lab=q2n}
C {lab_pin.sym} 1120 1630 0 0 {name=l170 lab=h4}
C {lab_pin.sym} 1080 1600 0 0 {name=l171 lab=q2p}
C {lab_pin.sym} 1120 1600 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1600 0 0 {name=MK4t l=0.13u w=20u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1570 0 0 {name=l173 lab=s4}
C {lab_pin.sym} 1340 1630 0 0 {name=l174 lab=t4}
C {lab_pin.sym} 1300 1600 0 0 {name=l175 lab=ckp}
C {lab_pin.sym} 1340 1600 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1600 0 0 {name=MK4h l=0.13u w=20u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1570 0 0 {name=l177 lab=h4}
C {lab_pin.sym} 1560 1630 0 0 {name=l178 lab=t4}
C {lab_pin.sym} 1520 1600 0 0 {name=l179 lab=ckn}
C {lab_pin.sym} 1560 1600 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MT4 l=0.5u w=60u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l181 lab=t4}
C {lab_pin.sym} 20 1830 0 0 {name=l182 lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l183 lab=ibias}
C {lab_pin.sym} 20 1800 0 0 {name=l184 lab=vss}
C {sg13g2_pr/rppd.sym} 220 1800 0 0 {name=RL4p w=1u l=2.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 1770 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 220 1830 0 0 {name=l186 lab=q2p}
C {sg13g2_pr/rppd.sym} 440 1800 0 0 {name=RL4n w=1u l=2.0u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 1770 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 440 1830 0 0 {name=l188 lab=q2n}
C {sg13g2_pr/cap_cpara.sym} 660 1800 0 0 {name=CW4p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 660 1770 0 0 {name=l189 lab=q2p}
C {lab_pin.sym} 660 1830 0 0 {name=l190 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 880 1800 0 0 {name=CW4n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 880 1770 0 0 {name=l191 lab=q2n}
C {lab_pin.sym} 880 1830 0 0 {name=l192 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 1800 0 0 {name=CWQp model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1100 1770 0 0 {name=l193 lab=q1p}
C {lab_pin.sym} 1100 1830 0 0 {name=l194 lab=vss}
T {q1 also reaches the divide-by-two, 40 um est.} 1140 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1320 1800 0 0 {name=CWQn model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1320 1770 0 0 {name=l195 lab=q1n}
C {lab_pin.sym} 1320 1830 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1800 0 0 {name=MEB0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1770 0 0 {name=l197 lab=ebn}
C {lab_pin.sym} 1560 1830 0 0 {name=l198 lab=te}
C {lab_pin.sym} 1520 1800 0 0 {name=l199 lab=q1p}
C {lab_pin.sym} 1560 1800 0 0 {name=l200 lab=vss}
T {buffer lifts q1 to a 0.6 V clock and keeps the divide-by-two off the core's outputs} 1580 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MEB1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l201 lab=ebp}
C {lab_pin.sym} 20 2030 0 0 {name=l202 lab=te}
C {lab_pin.sym} -20 2000 0 0 {name=l203 lab=q1n}
C {lab_pin.sym} 20 2000 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2000 0 0 {name=MTE l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1970 0 0 {name=l205 lab=te}
C {lab_pin.sym} 240 2030 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 200 2000 0 0 {name=l207 lab=ibias}
C {lab_pin.sym} 240 2000 0 0 {name=l208 lab=vss}
T {250 uA} 260 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 440 2000 0 0 {name=RLEp w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 1970 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 440 2030 0 0 {name=l210 lab=ebp}
T {0.6 V swing at 250 uA} 480 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 2000 0 0 {name=RLEn w=1u l=9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 1970 0 0 {name=l211 lab=vdd}
C {lab_pin.sym} 660 2030 0 0 {name=l212 lab=ebn}
C {sg13g2_pr/cap_cmim.sym} 880 2000 0 0 {name=CDP model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 880 1970 0 0 {name=l213 lab=ebp}
C {lab_pin.sym} 880 2030 0 0 {name=l214 lab=dkp}
T {ac coupling onto the clock bias, four times the gate load} 920 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 2000 0 0 {name=CDN model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1970 0 0 {name=l215 lab=ebn}
C {lab_pin.sym} 1100 2030 0 0 {name=l216 lab=dkn}
C {sg13g2_pr/rhigh.sym} 1320 2000 0 0 {name=RDP w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1970 0 0 {name=l217 lab=dkp}
C {lab_pin.sym} 1320 2030 0 0 {name=l218 lab=vcg}
T {22 k} 1360 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1540 2000 0 0 {name=RDN w=0.5u l=8u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 1970 0 0 {name=l219 lab=dkn}
C {lab_pin.sym} 1540 2030 0 0 {name=l220 lab=vcg}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MD50 l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l221 lab=bp}
C {lab_pin.sym} 20 2230 0 0 {name=l222 lab=s5}
C {lab_pin.sym} -20 2200 0 0 {name=l223 lab=qdp}
C {lab_pin.sym} 20 2200 0 0 {name=l224 lab=vss}
T {master takes not qd} 40 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2200 0 0 {name=MD51 l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2170 0 0 {name=l225 lab=bn}
C {lab_pin.sym} 240 2230 0 0 {name=l226 lab=s5}
C {lab_pin.sym} 200 2200 0 0 {name=l227 lab=qdn}
C {lab_pin.sym} 240 2200 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2200 0 0 {name=MH5p l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2170 0 0 {name=l229 lab=bp}
C {lab_pin.sym} 460 2230 0 0 {name=l230 lab=h5}
C {lab_pin.sym} 420 2200 0 0 {name=l231 lab=bn}
C {lab_pin.sym} 460 2200 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2200 0 0 {name=MH5n l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2170 0 0 {name=l233 lab=bn}
C {lab_pin.sym} 680 2230 0 0 {name=l234 lab=h5}
C {lab_pin.sym} 640 2200 0 0 {name=l235 lab=bp}
C {lab_pin.sym} 680 2200 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2200 0 0 {name=MK5t l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2170 0 0 {name=l237 lab=s5}
C {lab_pin.sym} 900 2230 0 0 {name=l238 lab=t5}
C {lab_pin.sym} 860 2200 0 0 {name=l239 lab=dkp}
C {lab_pin.sym} 900 2200 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2200 0 0 {name=MK5h l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2170 0 0 {name=l241 lab=h5}
C {lab_pin.sym} 1120 2230 0 0 {name=l242 lab=t5}
C {lab_pin.sym} 1080 2200 0 0 {name=l243 lab=dkn}
C {lab_pin.sym} 1120 2200 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2200 0 0 {name=MT5 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 2170 0 0 {name=l245 lab=t5}
C {lab_pin.sym} 1340 2230 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 1300 2200 0 0 {name=l247 lab=ibias}
C {lab_pin.sym} 1340 2200 0 0 {name=l248 lab=vss}
T {500 uA at half the core rate} 1360 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1540 2200 0 0 {name=RL5p w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 2170 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1540 2230 0 0 {name=l250 lab=bp}
T {0.45 V swing at 500 uA} 1580 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=RL5n w=1u l=3.06u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l251 lab=vdd}
C {lab_pin.sym} 0 2430 0 0 {name=l252 lab=bn}
T {2 % long, so that the divider leaves its balanced operating point} 40 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 2400 0 0 {name=CW5p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 220 2370 0 0 {name=l253 lab=bp}
C {lab_pin.sym} 220 2430 0 0 {name=l254 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 2400 0 0 {name=CW5n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 440 2370 0 0 {name=l255 lab=bn}
C {lab_pin.sym} 440 2430 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2400 0 0 {name=MD60 l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2370 0 0 {name=l257 lab=qdn}
C {lab_pin.sym} 680 2430 0 0 {name=l258 lab=s6}
C {lab_pin.sym} 640 2400 0 0 {name=l259 lab=bp}
C {lab_pin.sym} 680 2400 0 0 {name=l260 lab=vss}
T {slave, so qd moves just after the edge that samples m} 700 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2400 0 0 {name=MD61 l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2370 0 0 {name=l261 lab=qdp}
C {lab_pin.sym} 900 2430 0 0 {name=l262 lab=s6}
C {lab_pin.sym} 860 2400 0 0 {name=l263 lab=bn}
C {lab_pin.sym} 900 2400 0 0 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2400 0 0 {name=MH6p l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2370 0 0 {name=l265 lab=qdp}
C {lab_pin.sym} 1120 2430 0 0 {name=l266 lab=h6}
C {lab_pin.sym} 1080 2400 0 0 {name=l267 lab=qdn}
C {lab_pin.sym} 1120 2400 0 0 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2400 0 0 {name=MH6n l=0.13u w=10u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 2370 0 0 {name=l269 lab=qdn}
C {lab_pin.sym} 1340 2430 0 0 {name=l270 lab=h6}
C {lab_pin.sym} 1300 2400 0 0 {name=l271 lab=qdp}
C {lab_pin.sym} 1340 2400 0 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2400 0 0 {name=MK6t l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 2370 0 0 {name=l273 lab=s6}
C {lab_pin.sym} 1560 2430 0 0 {name=l274 lab=t6}
C {lab_pin.sym} 1520 2400 0 0 {name=l275 lab=dkn}
C {lab_pin.sym} 1560 2400 0 0 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MK6h l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l277 lab=h6}
C {lab_pin.sym} 20 2630 0 0 {name=l278 lab=t6}
C {lab_pin.sym} -20 2600 0 0 {name=l279 lab=dkp}
C {lab_pin.sym} 20 2600 0 0 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2600 0 0 {name=MT6 l=0.5u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2570 0 0 {name=l281 lab=t6}
C {lab_pin.sym} 240 2630 0 0 {name=l282 lab=vss}
C {lab_pin.sym} 200 2600 0 0 {name=l283 lab=ibias}
C {lab_pin.sym} 240 2600 0 0 {name=l284 lab=vss}
C {sg13g2_pr/rppd.sym} 440 2600 0 0 {name=RL6p w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 2570 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 440 2630 0 0 {name=l286 lab=qdp}
C {sg13g2_pr/rppd.sym} 660 2600 0 0 {name=RL6n w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 2570 0 0 {name=l287 lab=vdd}
C {lab_pin.sym} 660 2630 0 0 {name=l288 lab=qdn}
C {sg13g2_pr/cap_cpara.sym} 880 2600 0 0 {name=CW6p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 880 2570 0 0 {name=l289 lab=qdp}
C {lab_pin.sym} 880 2630 0 0 {name=l290 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 2600 0 0 {name=CW6n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 2570 0 0 {name=l291 lab=qdn}
C {lab_pin.sym} 1100 2630 0 0 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2600 0 0 {name=MPG1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 2570 0 0 {name=l293 lab=vdd}
C {lab_pin.sym} 1340 2630 0 0 {name=l294 lab=mcb}
C {lab_pin.sym} 1300 2600 0 0 {name=l295 lab=mc}
C {lab_pin.sym} 1340 2600 0 0 {name=l296 lab=vdd}
T {rstb low holds the swallow switch off} 1360 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 2600 0 0 {name=MPG2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 2570 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 1560 2630 0 0 {name=l298 lab=mcb}
C {lab_pin.sym} 1520 2600 0 0 {name=l299 lab=rstb}
C {lab_pin.sym} 1560 2600 0 0 {name=l300 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MNG1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l301 lab=mcb}
C {lab_pin.sym} 20 2830 0 0 {name=l302 lab=gn}
C {lab_pin.sym} -20 2800 0 0 {name=l303 lab=mc}
C {lab_pin.sym} 20 2800 0 0 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2800 0 0 {name=MNG2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2770 0 0 {name=l305 lab=gn}
C {lab_pin.sym} 240 2830 0 0 {name=l306 lab=vss}
C {lab_pin.sym} 200 2800 0 0 {name=l307 lab=rstb}
C {lab_pin.sym} 240 2800 0 0 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2800 0 0 {name=MDG0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2770 0 0 {name=l309 lab=mp}
C {lab_pin.sym} 460 2830 0 0 {name=l310 lab=sg}
C {lab_pin.sym} 420 2800 0 0 {name=l311 lab=qdp}
C {lab_pin.sym} 460 2800 0 0 {name=l312 lab=vss}
T {m follows not qd while mc is high} 480 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2800 0 0 {name=MDG1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2770 0 0 {name=l313 lab=mn}
C {lab_pin.sym} 680 2830 0 0 {name=l314 lab=sg}
C {lab_pin.sym} 640 2800 0 0 {name=l315 lab=qdn}
C {lab_pin.sym} 680 2800 0 0 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2800 0 0 {name=MKG0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2770 0 0 {name=l317 lab=sg}
C {lab_pin.sym} 900 2830 0 0 {name=l318 lab=tg}
C {lab_pin.sym} 860 2800 0 0 {name=l319 lab=mc}
C {lab_pin.sym} 900 2800 0 0 {name=l320 lab=vss}
T {cmos switches steer the tail, mc straight from the counters} 920 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2800 0 0 {name=MKG1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2770 0 0 {name=l321 lab=mp}
C {lab_pin.sym} 1120 2830 0 0 {name=l322 lab=tg}
C {lab_pin.sym} 1080 2800 0 0 {name=l323 lab=mcb}
C {lab_pin.sym} 1120 2800 0 0 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2800 0 0 {name=MTG l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 2770 0 0 {name=l325 lab=tg}
C {lab_pin.sym} 1340 2830 0 0 {name=l326 lab=vss}
C {lab_pin.sym} 1300 2800 0 0 {name=l327 lab=ibias}
C {lab_pin.sym} 1340 2800 0 0 {name=l328 lab=vss}
T {250 uA, so m settles within 40 ps on the wide swallow device} 1360 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1540 2800 0 0 {name=RLGp w=1u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 2770 0 0 {name=l329 lab=vdd}
C {lab_pin.sym} 1540 2830 0 0 {name=l330 lab=mp}
T {0.6 V swing at 250 uA, so the off swallow device is well off} 1580 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3000 0 0 {name=RLGn w=1u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2970 0 0 {name=l331 lab=vdd}
C {lab_pin.sym} 0 3030 0 0 {name=l332 lab=mn}
C {sg13g2_pr/cap_cpara.sym} 220 3000 0 0 {name=CWGp model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 220 2970 0 0 {name=l333 lab=mp}
C {lab_pin.sym} 220 3030 0 0 {name=l334 lab=vss}
T {wire, 30 um est.} 260 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 3000 0 0 {name=CWGn model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 440 2970 0 0 {name=l335 lab=mn}
C {lab_pin.sym} 440 3030 0 0 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 3000 0 0 {name=MCV0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2970 0 0 {name=l337 lab=cvd}
C {lab_pin.sym} 680 3030 0 0 {name=l338 lab=tc}
C {lab_pin.sym} 640 3000 0 0 {name=l339 lab=bp}
C {lab_pin.sym} 680 3000 0 0 {name=l340 lab=vss}
T {dc-coupled pair on the divide-by-two's master, which leads qd by one input period and so shortens the mc loop by as much} 700 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 3000 0 0 {name=MCV1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2970 0 0 {name=l341 lab=cvo}
C {lab_pin.sym} 900 3030 0 0 {name=l342 lab=tc}
C {lab_pin.sym} 860 3000 0 0 {name=l343 lab=bn}
C {lab_pin.sym} 900 3000 0 0 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3000 0 0 {name=MTC l=0.5u w=32u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2970 0 0 {name=l345 lab=tc}
C {lab_pin.sym} 1120 3030 0 0 {name=l346 lab=vss}
C {lab_pin.sym} 1080 3000 0 0 {name=l347 lab=ibias}
C {lab_pin.sym} 1120 3000 0 0 {name=l348 lab=vss}
T {400 uA, so the mirror slews 0.5 V in about 40 ps} 1140 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 3000 0 0 {name=MCV2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 2970 0 0 {name=l349 lab=vdd}
C {lab_pin.sym} 1340 3030 0 0 {name=l350 lab=cvd}
C {lab_pin.sym} 1300 3000 0 0 {name=l351 lab=cvd}
C {lab_pin.sym} 1340 3000 0 0 {name=l352 lab=vdd}
T {mirror turns the pair single-ended} 1360 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 3000 0 0 {name=MCV3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 2970 0 0 {name=l353 lab=vdd}
C {lab_pin.sym} 1560 3030 0 0 {name=l354 lab=cvo}
C {lab_pin.sym} 1520 3000 0 0 {name=l355 lab=cvd}
C {lab_pin.sym} 1560 3000 0 0 {name=l356 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MPC1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l357 lab=vdd}
C {lab_pin.sym} 20 3230 0 0 {name=l358 lab=cy1}
C {lab_pin.sym} -20 3200 0 0 {name=l359 lab=cvo}
C {lab_pin.sym} 20 3200 0 0 {name=l360 lab=vdd}
T {inverter held at its threshold by RFB} 40 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 3200 0 0 {name=MNC1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 3170 0 0 {name=l361 lab=cy1}
C {lab_pin.sym} 240 3230 0 0 {name=l362 lab=vss}
C {lab_pin.sym} 200 3200 0 0 {name=l363 lab=cvo}
C {lab_pin.sym} 240 3200 0 0 {name=l364 lab=vss}
C {sg13g2_pr/rhigh.sym} 440 3200 0 0 {name=RFB w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 3170 0 0 {name=l365 lab=cy1}
C {lab_pin.sym} 440 3230 0 0 {name=l366 lab=cvo}
T {about 25 k, far above the mirror's output resistance} 480 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 3200 0 0 {name=MPC3 l=0.13u w=16u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 3170 0 0 {name=l367 lab=vdd}
C {lab_pin.sym} 680 3230 0 0 {name=l368 lab=out}
C {lab_pin.sym} 640 3200 0 0 {name=l369 lab=cy1}
C {lab_pin.sym} 680 3200 0 0 {name=l370 lab=vdd}
T {drives the counters' clock wire} 700 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 3200 0 0 {name=MNC3 l=0.13u w=8u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 3170 0 0 {name=l371 lab=out}
C {lab_pin.sym} 900 3230 0 0 {name=l372 lab=vss}
C {lab_pin.sym} 860 3200 0 0 {name=l373 lab=cy1}
C {lab_pin.sym} 900 3200 0 0 {name=l374 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 3200 0 0 {name=CWO model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 3170 0 0 {name=l375 lab=out}
C {lab_pin.sym} 1100 3230 0 0 {name=l376 lab=vss}
T {wire to the counters, 40 um est.} 1140 3190 0 0 0.2 0.2 {}
