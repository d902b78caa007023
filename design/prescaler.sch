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
C {iopin.sym} -800 -240 0 0 {name=p5 lab=ibias}
C {iopin.sym} -800 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -800 -160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MB l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 430 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 400 0 0 {name=l4 lab=vss}
T {diode for the 50 uA input and dc bias of the clock gates, which sit on vss with no tail source to save headroom} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 400 0 0 {name=CD model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} 220 430 0 0 {name=l6 lab=vss}
T {bias decoupling} 260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 440 400 0 0 {name=CIP model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 440 370 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 440 430 0 0 {name=l8 lab=ckp}
T {input coupling, about 5 times the clock gate load} 480 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 400 0 0 {name=CIN model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 660 370 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 660 430 0 0 {name=l10 lab=ckn}
C {sg13g2_pr/rhigh.sym} 880 400 0 0 {name=RIP w=0.5u l=4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 370 0 0 {name=l11 lab=ckp}
C {lab_pin.sym} 880 430 0 0 {name=l12 lab=ibias}
T {11 k, corner well below the input} 920 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 400 0 0 {name=RIN w=0.5u l=4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 370 0 0 {name=l13 lab=ckn}
C {lab_pin.sym} 1100 430 0 0 {name=l14 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 400 0 0 {name=MC10s l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 370 0 0 {name=l15 lab=s10}
C {lab_pin.sym} 1340 430 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 1300 400 0 0 {name=l17 lab=ckn}
C {lab_pin.sym} 1340 400 0 0 {name=l18 lab=vss}
T {one clock device a pair, so that a weak input cannot take the current of the other} 1360 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 400 0 0 {name=MC10h l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 370 0 0 {name=l19 lab=h1}
C {lab_pin.sym} 1560 430 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l21 lab=ckp}
C {lab_pin.sym} 1560 400 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MD100 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l23 lab=d1p}
C {lab_pin.sym} 20 630 0 0 {name=l24 lab=s10}
C {lab_pin.sym} -20 600 0 0 {name=l25 lab=q1p}
C {lab_pin.sym} 20 600 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 600 0 0 {name=MD101 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 570 0 0 {name=l27 lab=d1n}
C {lab_pin.sym} 240 630 0 0 {name=l28 lab=s10}
C {lab_pin.sym} 200 600 0 0 {name=l29 lab=q1n}
C {lab_pin.sym} 240 600 0 0 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 600 0 0 {name=MC11s l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 570 0 0 {name=l31 lab=s11}
C {lab_pin.sym} 460 630 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l33 lab=ckn}
C {lab_pin.sym} 460 600 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 600 0 0 {name=MC11h l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 570 0 0 {name=l35 lab=h1}
C {lab_pin.sym} 680 630 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 640 600 0 0 {name=l37 lab=ckp}
C {lab_pin.sym} 680 600 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 600 0 0 {name=MD110 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l39 lab=d1p}
C {lab_pin.sym} 900 630 0 0 {name=l40 lab=s11}
C {lab_pin.sym} 860 600 0 0 {name=l41 lab=q2p}
C {lab_pin.sym} 900 600 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MD111 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l43 lab=d1n}
C {lab_pin.sym} 1120 630 0 0 {name=l44 lab=s11}
C {lab_pin.sym} 1080 600 0 0 {name=l45 lab=q2n}
C {lab_pin.sym} 1120 600 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 600 0 0 {name=MC1o l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 570 0 0 {name=l47 lab=d1p}
C {lab_pin.sym} 1340 630 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 1300 600 0 0 {name=l49 lab=ckn}
C {lab_pin.sym} 1340 600 0 0 {name=l50 lab=vss}
T {threshold offset, off while holding} 1360 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 600 0 0 {name=MC1d l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 570 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1560 630 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l53 lab=ckp}
C {lab_pin.sym} 1560 600 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MH1p l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l55 lab=d1p}
C {lab_pin.sym} 20 830 0 0 {name=l56 lab=h1}
C {lab_pin.sym} -20 800 0 0 {name=l57 lab=d1n}
C {lab_pin.sym} 20 800 0 0 {name=l58 lab=vss}
T {regeneration} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 800 0 0 {name=MH1n l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 770 0 0 {name=l59 lab=d1n}
C {lab_pin.sym} 240 830 0 0 {name=l60 lab=h1}
C {lab_pin.sym} 200 800 0 0 {name=l61 lab=d1p}
C {lab_pin.sym} 240 800 0 0 {name=l62 lab=vss}
C {sg13g2_pr/rppd.sym} 440 800 0 0 {name=RL1p w=1u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 770 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 440 830 0 0 {name=l64 lab=d1p}
T {load for about 0.5 V swing} 480 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 800 0 0 {name=RL1n w=1u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 770 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 660 830 0 0 {name=l66 lab=d1n}
C {sg13g2_pr/cap_cpara.sym} 880 800 0 0 {name=CW1p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 880 770 0 0 {name=l67 lab=d1p}
C {lab_pin.sym} 880 830 0 0 {name=l68 lab=vss}
T {wire, 30 um est.} 920 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 800 0 0 {name=CW1n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 770 0 0 {name=l69 lab=d1n}
C {lab_pin.sym} 1100 830 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 800 0 0 {name=MC20s l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 770 0 0 {name=l71 lab=s20}
C {lab_pin.sym} 1340 830 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 1300 800 0 0 {name=l73 lab=ckp}
C {lab_pin.sym} 1340 800 0 0 {name=l74 lab=vss}
T {slave} 1360 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 800 0 0 {name=MC20h l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 770 0 0 {name=l75 lab=h2}
C {lab_pin.sym} 1560 830 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l77 lab=ckn}
C {lab_pin.sym} 1560 800 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MD200 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l79 lab=q1n}
C {lab_pin.sym} 20 1030 0 0 {name=l80 lab=s20}
C {lab_pin.sym} -20 1000 0 0 {name=l81 lab=d1p}
C {lab_pin.sym} 20 1000 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1000 0 0 {name=MD201 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 970 0 0 {name=l83 lab=q1p}
C {lab_pin.sym} 240 1030 0 0 {name=l84 lab=s20}
C {lab_pin.sym} 200 1000 0 0 {name=l85 lab=d1n}
C {lab_pin.sym} 240 1000 0 0 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1000 0 0 {name=MH2p l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 970 0 0 {name=l87 lab=q1p}
C {lab_pin.sym} 460 1030 0 0 {name=l88 lab=h2}
C {lab_pin.sym} 420 1000 0 0 {name=l89 lab=q1n}
C {lab_pin.sym} 460 1000 0 0 {name=l90 lab=vss}
T {regeneration} 480 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1000 0 0 {name=MH2n l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 970 0 0 {name=l91 lab=q1n}
C {lab_pin.sym} 680 1030 0 0 {name=l92 lab=h2}
C {lab_pin.sym} 640 1000 0 0 {name=l93 lab=q1p}
C {lab_pin.sym} 680 1000 0 0 {name=l94 lab=vss}
C {sg13g2_pr/rppd.sym} 880 1000 0 0 {name=RL2p w=1u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 970 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 880 1030 0 0 {name=l96 lab=q1p}
T {load for about 0.5 V swing} 920 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 1000 0 0 {name=RL2n w=1u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 970 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1100 1030 0 0 {name=l98 lab=q1n}
C {sg13g2_pr/cap_cpara.sym} 1320 1000 0 0 {name=CW2p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l99 lab=q1p}
C {lab_pin.sym} 1320 1030 0 0 {name=l100 lab=vss}
T {wire, 30 um est.} 1360 990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1540 1000 0 0 {name=CW2n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1540 970 0 0 {name=l101 lab=q1n}
C {lab_pin.sym} 1540 1030 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MC30s l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l103 lab=s30}
C {lab_pin.sym} 20 1230 0 0 {name=l104 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l105 lab=ckn}
C {lab_pin.sym} 20 1200 0 0 {name=l106 lab=vss}
T {same threshold gate, wired as an and} 40 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1200 0 0 {name=MC30h l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1170 0 0 {name=l107 lab=h3}
C {lab_pin.sym} 240 1230 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 200 1200 0 0 {name=l109 lab=ckp}
C {lab_pin.sym} 240 1200 0 0 {name=l110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1200 0 0 {name=MD300 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1170 0 0 {name=l111 lab=d2p}
C {lab_pin.sym} 460 1230 0 0 {name=l112 lab=s30}
C {lab_pin.sym} 420 1200 0 0 {name=l113 lab=q1n}
C {lab_pin.sym} 460 1200 0 0 {name=l114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1200 0 0 {name=MD301 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1170 0 0 {name=l115 lab=d2n}
C {lab_pin.sym} 680 1230 0 0 {name=l116 lab=s30}
C {lab_pin.sym} 640 1200 0 0 {name=l117 lab=q1p}
C {lab_pin.sym} 680 1200 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1200 0 0 {name=MC31s l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l119 lab=s31}
C {lab_pin.sym} 900 1230 0 0 {name=l120 lab=vss}
C {lab_pin.sym} 860 1200 0 0 {name=l121 lab=ckn}
C {lab_pin.sym} 900 1200 0 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=MC31h l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 0 {name=l123 lab=h3}
C {lab_pin.sym} 1120 1230 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 1080 1200 0 0 {name=l125 lab=ckp}
C {lab_pin.sym} 1120 1200 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1200 0 0 {name=MD310 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1170 0 0 {name=l127 lab=d2p}
C {lab_pin.sym} 1340 1230 0 0 {name=l128 lab=s31}
C {lab_pin.sym} 1300 1200 0 0 {name=l129 lab=mrn}
C {lab_pin.sym} 1340 1200 0 0 {name=l130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1200 0 0 {name=MD311 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 0 {name=l131 lab=d2n}
C {lab_pin.sym} 1560 1230 0 0 {name=l132 lab=s31}
C {lab_pin.sym} 1520 1200 0 0 {name=l133 lab=mrp}
C {lab_pin.sym} 1560 1200 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MC3o l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l135 lab=d2p}
C {lab_pin.sym} 20 1430 0 0 {name=l136 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l137 lab=ckn}
C {lab_pin.sym} 20 1400 0 0 {name=l138 lab=vss}
T {threshold offset, off while holding} 40 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1400 0 0 {name=MC3d l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1370 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 240 1430 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 200 1400 0 0 {name=l141 lab=ckp}
C {lab_pin.sym} 240 1400 0 0 {name=l142 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1400 0 0 {name=MH3p l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1370 0 0 {name=l143 lab=d2p}
C {lab_pin.sym} 460 1430 0 0 {name=l144 lab=h3}
C {lab_pin.sym} 420 1400 0 0 {name=l145 lab=d2n}
C {lab_pin.sym} 460 1400 0 0 {name=l146 lab=vss}
T {regeneration} 480 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1400 0 0 {name=MH3n l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1370 0 0 {name=l147 lab=d2n}
C {lab_pin.sym} 680 1430 0 0 {name=l148 lab=h3}
C {lab_pin.sym} 640 1400 0 0 {name=l149 lab=d2p}
C {lab_pin.sym} 680 1400 0 0 {name=l150 lab=vss}
C {sg13g2_pr/rppd.sym} 880 1400 0 0 {name=RL3p w=1u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 880 1370 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 880 1430 0 0 {name=l152 lab=d2p}
T {load for about 0.5 V swing} 920 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 1400 0 0 {name=RL3n w=1u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1370 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1100 1430 0 0 {name=l154 lab=d2n}
C {sg13g2_pr/cap_cpara.sym} 1320 1400 0 0 {name=CW3p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 0 {name=l155 lab=d2p}
C {lab_pin.sym} 1320 1430 0 0 {name=l156 lab=vss}
T {wire, 30 um est.} 1360 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1540 1400 0 0 {name=CW3n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1540 1370 0 0 {name=l157 lab=d2n}
C {lab_pin.sym} 1540 1430 0 0 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MC40s l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l159 lab=s40}
C {lab_pin.sym} 20 1630 0 0 {name=l160 lab=vss}
C {lab_pin.sym} -20 1600 0 0 {name=l161 lab=ckp}
C {lab_pin.sym} 20 1600 0 0 {name=l162 lab=vss}
T {slave} 40 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1600 0 0 {name=MC40h l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1570 0 0 {name=l163 lab=h4}
C {lab_pin.sym} 240 1630 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 200 1600 0 0 {name=l165 lab=ckn}
C {lab_pin.sym} 240 1600 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1600 0 0 {name=MD400 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1570 0 0 {name=l167 lab=q2n}
C {lab_pin.sym} 460 1630 0 0 {name=l168 lab=s40}
C {lab_pin.sym} 420 1600 0 0 {name=l169 lab=d2p}
C {lab_pin.sym} 460 1600 0 0 {name=l170 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1600 0 0 {name=MD401 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1570 0 0 {name=l171 lab=q2p}
C {lab_pin.sym} 680 1630 0 0 {name=l172 lab=s40}
C {lab_pin.sym} 640 1600 0 0 {name=l173 lab=d2n}
C {lab_pin.sym} 680 1600 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1600 0 0 {name=MH4p l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1570 0 0 {name=l175 lab=q2p}
C {lab_pin.sym} 900 1630 0 0 {name=l176 lab=h4}
C {lab_pin.sym} 860 1600 0 0 {name=l177 lab=q2n}
C {lab_pin.sym} 900 1600 0 0 {name=l178 lab=vss}
T {regeneration} 920 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1600 0 0 {name=MH4n l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1570 0 0 {name=l179 lab=q2n}
C {lab_pin.sym} 1120 1630 0 0 {name=l180 lab=h4}
C {lab_pin.sym} 1080 1600 0 0 {name=l181 lab=q2p}
C {lab_pin.sym} 1120 1600 0 0 {name=l182 lab=vss}
C {sg13g2_pr/rppd.sym} 1320 1600 0 0 {name=RL4p w=1u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1570 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 1320 1630 0 0 {name=l184 lab=q2p}
T {load for about 0.5 V swing} 1360 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1540 1600 0 0 {name=RL4n w=1u l=2.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1540 1570 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1540 1630 0 0 {name=l186 lab=q2n}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=CW4p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 0 {name=l187 lab=q2p}
C {lab_pin.sym} 0 1830 0 0 {name=l188 lab=vss}
T {wire, 30 um est.} 40 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 220 1800 0 0 {name=CW4n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l189 lab=q2n}
C {lab_pin.sym} 220 1830 0 0 {name=l190 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1800 0 0 {name=MPM1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1770 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 460 1830 0 0 {name=l192 lab=mcb}
C {lab_pin.sym} 420 1800 0 0 {name=l193 lab=mc}
C {lab_pin.sym} 460 1800 0 0 {name=l194 lab=vdd}
T {complement of mc, the pin itself drives the other side} 480 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1800 0 0 {name=MNM1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1770 0 0 {name=l195 lab=mcb}
C {lab_pin.sym} 680 1830 0 0 {name=l196 lab=vss}
C {lab_pin.sym} 640 1800 0 0 {name=l197 lab=mc}
C {lab_pin.sym} 680 1800 0 0 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1800 0 0 {name=MCR0s l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1770 0 0 {name=l199 lab=sR0}
C {lab_pin.sym} 900 1830 0 0 {name=l200 lab=vss}
C {lab_pin.sym} 860 1800 0 0 {name=l201 lab=ckn}
C {lab_pin.sym} 900 1800 0 0 {name=l202 lab=vss}
T {retiming latch, open with the second master so that mc may arrive until its closing edge} 920 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1800 0 0 {name=MCR0h l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1770 0 0 {name=l203 lab=hR}
C {lab_pin.sym} 1120 1830 0 0 {name=l204 lab=vss}
C {lab_pin.sym} 1080 1800 0 0 {name=l205 lab=ckp}
C {lab_pin.sym} 1120 1800 0 0 {name=l206 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1800 0 0 {name=MDR00 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1770 0 0 {name=l207 lab=mrn}
C {lab_pin.sym} 1340 1830 0 0 {name=l208 lab=sR0}
C {lab_pin.sym} 1300 1800 0 0 {name=l209 lab=mc}
C {lab_pin.sym} 1340 1800 0 0 {name=l210 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1800 0 0 {name=MDR01 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1770 0 0 {name=l211 lab=mrp}
C {lab_pin.sym} 1560 1830 0 0 {name=l212 lab=sR0}
C {lab_pin.sym} 1520 1800 0 0 {name=l213 lab=mcb}
C {lab_pin.sym} 1560 1800 0 0 {name=l214 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MHRp l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l215 lab=mrp}
C {lab_pin.sym} 20 2030 0 0 {name=l216 lab=hR}
C {lab_pin.sym} -20 2000 0 0 {name=l217 lab=mrn}
C {lab_pin.sym} 20 2000 0 0 {name=l218 lab=vss}
T {regeneration} 40 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2000 0 0 {name=MHRn l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1970 0 0 {name=l219 lab=mrn}
C {lab_pin.sym} 240 2030 0 0 {name=l220 lab=hR}
C {lab_pin.sym} 200 2000 0 0 {name=l221 lab=mrp}
C {lab_pin.sym} 240 2000 0 0 {name=l222 lab=vss}
C {sg13g2_pr/rppd.sym} 440 2000 0 0 {name=RLRp w=1u l=6.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 1970 0 0 {name=l223 lab=vdd}
C {lab_pin.sym} 440 2030 0 0 {name=l224 lab=mrp}
T {load for about 0.5 V swing} 480 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 2000 0 0 {name=RLRn w=1u l=6.46u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 1970 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 660 2030 0 0 {name=l226 lab=mrn}
C {sg13g2_pr/cap_cpara.sym} 880 2000 0 0 {name=CWRp model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 880 1970 0 0 {name=l227 lab=mrp}
C {lab_pin.sym} 880 2030 0 0 {name=l228 lab=vss}
T {wire, 30 um est.} 920 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 2000 0 0 {name=CWRn model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1100 1970 0 0 {name=l229 lab=mrn}
C {lab_pin.sym} 1100 2030 0 0 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2000 0 0 {name=MTZ l=0.26u w=2u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1970 0 0 {name=l231 lab=zt}
C {lab_pin.sym} 1340 2030 0 0 {name=l232 lab=vss}
C {lab_pin.sym} 1300 2000 0 0 {name=l233 lab=ibias}
C {lab_pin.sym} 1340 2000 0 0 {name=l234 lab=vss}
T {large-swing stage, equal load on both sides of q1} 1360 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2000 0 0 {name=MNZ1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1970 0 0 {name=l235 lab=za}
C {lab_pin.sym} 1560 2030 0 0 {name=l236 lab=zt}
C {lab_pin.sym} 1520 2000 0 0 {name=l237 lab=q1n}
C {lab_pin.sym} 1560 2000 0 0 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MNZ2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l239 lab=zb}
C {lab_pin.sym} 20 2230 0 0 {name=l240 lab=zt}
C {lab_pin.sym} -20 2200 0 0 {name=l241 lab=q1p}
C {lab_pin.sym} 20 2200 0 0 {name=l242 lab=vss}
C {sg13g2_pr/rppd.sym} 220 2200 0 0 {name=RZA w=1u l=5.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 2170 0 0 {name=l243 lab=vdd}
C {lab_pin.sym} 220 2230 0 0 {name=l244 lab=za}
C {sg13g2_pr/rppd.sym} 440 2200 0 0 {name=RZB w=1u l=5.1u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 2170 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 440 2230 0 0 {name=l246 lab=zb}
C {sg13g2_pr/cap_cmim.sym} 660 2200 0 0 {name=CZ model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 660 2170 0 0 {name=l247 lab=zb}
C {lab_pin.sym} 660 2230 0 0 {name=l248 lab=xc}
T {ac coupling onto the inverter threshold} 700 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2200 0 0 {name=MPT l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2170 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 900 2230 0 0 {name=l250 lab=vtrip}
C {lab_pin.sym} 860 2200 0 0 {name=l251 lab=vtrip}
C {lab_pin.sym} 900 2200 0 0 {name=l252 lab=vdd}
T {replica of the first inverter at its threshold} 920 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2200 0 0 {name=MNT l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2170 0 0 {name=l253 lab=vtrip}
C {lab_pin.sym} 1120 2230 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 1080 2200 0 0 {name=l255 lab=vtrip}
C {lab_pin.sym} 1120 2200 0 0 {name=l256 lab=vss}
C {sg13g2_pr/rhigh.sym} 1320 2200 0 0 {name=RFC w=0.5u l=36u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 2170 0 0 {name=l257 lab=xc}
C {lab_pin.sym} 1320 2230 0 0 {name=l258 lab=vtrip}
T {100 k from the replica, a feedback resistor here would wander with the duty cycle} 1360 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 2200 0 0 {name=MPC l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 2170 0 0 {name=l259 lab=vdd}
C {lab_pin.sym} 1560 2230 0 0 {name=l260 lab=yc}
C {lab_pin.sym} 1520 2200 0 0 {name=l261 lab=xc}
C {lab_pin.sym} 1560 2200 0 0 {name=l262 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MNC l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l263 lab=yc}
C {lab_pin.sym} 20 2430 0 0 {name=l264 lab=vss}
C {lab_pin.sym} -20 2400 0 0 {name=l265 lab=xc}
C {lab_pin.sym} 20 2400 0 0 {name=l266 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2400 0 0 {name=MPD l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2370 0 0 {name=l267 lab=vdd}
C {lab_pin.sym} 240 2430 0 0 {name=l268 lab=yd}
C {lab_pin.sym} 200 2400 0 0 {name=l269 lab=yc}
C {lab_pin.sym} 240 2400 0 0 {name=l270 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2400 0 0 {name=MND l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2370 0 0 {name=l271 lab=yd}
C {lab_pin.sym} 460 2430 0 0 {name=l272 lab=vss}
C {lab_pin.sym} 420 2400 0 0 {name=l273 lab=yc}
C {lab_pin.sym} 460 2400 0 0 {name=l274 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2400 0 0 {name=MPO l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 2370 0 0 {name=l275 lab=vdd}
C {lab_pin.sym} 680 2430 0 0 {name=l276 lab=out}
C {lab_pin.sym} 640 2400 0 0 {name=l277 lab=yd}
C {lab_pin.sym} 680 2400 0 0 {name=l278 lab=vdd}
T {drives the counter clock, about 60 fF} 700 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2400 0 0 {name=MNO l=0.13u w=12.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2370 0 0 {name=l279 lab=out}
C {lab_pin.sym} 900 2430 0 0 {name=l280 lab=vss}
C {lab_pin.sym} 860 2400 0 0 {name=l281 lab=yd}
C {lab_pin.sym} 900 2400 0 0 {name=l282 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 2400 0 0 {name=CWO model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 2370 0 0 {name=l283 lab=out}
C {lab_pin.sym} 1100 2430 0 0 {name=l284 lab=vss}
T {wire to the counters, 50 um est.} 1140 2390 0 0 0.2 0.2 {}
