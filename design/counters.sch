v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -800 -360 0 0 {name=p2 lab=nsel}
C {opin.sym} -800 -320 0 0 {name=p3 lab=mc}
C {opin.sym} -800 -280 0 0 {name=p4 lab=fb}
C {ipin.sym} -800 -240 0 0 {name=p5 lab=rstb}
C {iopin.sym} -800 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -800 -160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP1i0 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l2 lab=u10}
C {lab_pin.sym} -20 400 0 0 {name=l3 lab=q7}
C {lab_pin.sym} 20 400 0 0 {name=l4 lab=vdd}
T {the nor closes the ring at fifteen states} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 400 0 0 {name=MP1i1 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 370 0 0 {name=l5 lab=u10}
C {lab_pin.sym} 240 430 0 0 {name=l6 lab=u11}
C {lab_pin.sym} 200 400 0 0 {name=l7 lab=q8b}
C {lab_pin.sym} 240 400 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 400 0 0 {name=MP1c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l9 lab=u11}
C {lab_pin.sym} 460 430 0 0 {name=l10 lab=x1}
C {lab_pin.sym} 420 400 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 460 400 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 400 0 0 {name=MN1i0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 370 0 0 {name=l13 lab=x1}
C {lab_pin.sym} 680 430 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 640 400 0 0 {name=l15 lab=q7}
C {lab_pin.sym} 680 400 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 400 0 0 {name=MN1i1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l17 lab=x1}
C {lab_pin.sym} 900 430 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 860 400 0 0 {name=l19 lab=q8b}
C {lab_pin.sym} 900 400 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=MP1y l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1120 430 0 0 {name=l22 lab=y1}
C {lab_pin.sym} 1080 400 0 0 {name=l23 lab=clk}
C {lab_pin.sym} 1120 400 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 400 0 0 {name=MN1x l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 370 0 0 {name=l25 lab=y1}
C {lab_pin.sym} 1340 430 0 0 {name=l26 lab=m1}
C {lab_pin.sym} 1300 400 0 0 {name=l27 lab=x1}
C {lab_pin.sym} 1340 400 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 400 0 0 {name=MN1c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 370 0 0 {name=l29 lab=m1}
C {lab_pin.sym} 1560 430 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 1560 400 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MP1q l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 630 0 0 {name=l34 lab=q1}
C {lab_pin.sym} -20 600 0 0 {name=l35 lab=y1}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 600 0 0 {name=MN1q l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 570 0 0 {name=l37 lab=q1}
C {lab_pin.sym} 240 630 0 0 {name=l38 lab=k1}
C {lab_pin.sym} 200 600 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 240 600 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 600 0 0 {name=MN1k l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 570 0 0 {name=l41 lab=k1}
C {lab_pin.sym} 460 630 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l43 lab=y1}
C {lab_pin.sym} 460 600 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 600 0 0 {name=MP2i0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 570 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 680 630 0 0 {name=l46 lab=u20}
C {lab_pin.sym} 640 600 0 0 {name=l47 lab=q1}
C {lab_pin.sym} 680 600 0 0 {name=l48 lab=vdd}
T {tspc stage at minimum length for speed} 700 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 600 0 0 {name=MP2c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l49 lab=u20}
C {lab_pin.sym} 900 630 0 0 {name=l50 lab=x2}
C {lab_pin.sym} 860 600 0 0 {name=l51 lab=clk}
C {lab_pin.sym} 900 600 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MN2i0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l53 lab=x2}
C {lab_pin.sym} 1120 630 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1080 600 0 0 {name=l55 lab=q1}
C {lab_pin.sym} 1120 600 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 600 0 0 {name=MP2y l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 570 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1340 630 0 0 {name=l58 lab=y2}
C {lab_pin.sym} 1300 600 0 0 {name=l59 lab=clk}
C {lab_pin.sym} 1340 600 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 600 0 0 {name=MN2x l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 570 0 0 {name=l61 lab=y2}
C {lab_pin.sym} 1560 630 0 0 {name=l62 lab=m2}
C {lab_pin.sym} 1520 600 0 0 {name=l63 lab=x2}
C {lab_pin.sym} 1560 600 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN2c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=m2}
C {lab_pin.sym} 20 830 0 0 {name=l66 lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l67 lab=clk}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 800 0 0 {name=MP2q l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 770 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 240 830 0 0 {name=l70 lab=q2}
C {lab_pin.sym} 200 800 0 0 {name=l71 lab=y2}
C {lab_pin.sym} 240 800 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 800 0 0 {name=MN2q l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 770 0 0 {name=l73 lab=q2}
C {lab_pin.sym} 460 830 0 0 {name=l74 lab=k2}
C {lab_pin.sym} 420 800 0 0 {name=l75 lab=clk}
C {lab_pin.sym} 460 800 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 800 0 0 {name=MN2k l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 770 0 0 {name=l77 lab=k2}
C {lab_pin.sym} 680 830 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 640 800 0 0 {name=l79 lab=y2}
C {lab_pin.sym} 680 800 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 800 0 0 {name=MP3i0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 900 830 0 0 {name=l82 lab=u30}
C {lab_pin.sym} 860 800 0 0 {name=l83 lab=q2}
C {lab_pin.sym} 900 800 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 800 0 0 {name=MP3c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l85 lab=u30}
C {lab_pin.sym} 1120 830 0 0 {name=l86 lab=x3}
C {lab_pin.sym} 1080 800 0 0 {name=l87 lab=clk}
C {lab_pin.sym} 1120 800 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 800 0 0 {name=MN3i0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 770 0 0 {name=l89 lab=x3}
C {lab_pin.sym} 1340 830 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1300 800 0 0 {name=l91 lab=q2}
C {lab_pin.sym} 1340 800 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 800 0 0 {name=MP3y l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 770 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1560 830 0 0 {name=l94 lab=y3}
C {lab_pin.sym} 1520 800 0 0 {name=l95 lab=clk}
C {lab_pin.sym} 1560 800 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN3x l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l97 lab=y3}
C {lab_pin.sym} 20 1030 0 0 {name=l98 lab=m3}
C {lab_pin.sym} -20 1000 0 0 {name=l99 lab=x3}
C {lab_pin.sym} 20 1000 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1000 0 0 {name=MN3c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 970 0 0 {name=l101 lab=m3}
C {lab_pin.sym} 240 1030 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 200 1000 0 0 {name=l103 lab=clk}
C {lab_pin.sym} 240 1000 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1000 0 0 {name=MP3q l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 970 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 460 1030 0 0 {name=l106 lab=q3}
C {lab_pin.sym} 420 1000 0 0 {name=l107 lab=y3}
C {lab_pin.sym} 460 1000 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1000 0 0 {name=MN3q l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 970 0 0 {name=l109 lab=q3}
C {lab_pin.sym} 680 1030 0 0 {name=l110 lab=k3}
C {lab_pin.sym} 640 1000 0 0 {name=l111 lab=clk}
C {lab_pin.sym} 680 1000 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1000 0 0 {name=MN3k l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l113 lab=k3}
C {lab_pin.sym} 900 1030 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 860 1000 0 0 {name=l115 lab=y3}
C {lab_pin.sym} 900 1000 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1000 0 0 {name=MP4i0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 970 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1120 1030 0 0 {name=l118 lab=u40}
C {lab_pin.sym} 1080 1000 0 0 {name=l119 lab=q3}
C {lab_pin.sym} 1120 1000 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1000 0 0 {name=MP4c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 970 0 0 {name=l121 lab=u40}
C {lab_pin.sym} 1340 1030 0 0 {name=l122 lab=x4}
C {lab_pin.sym} 1300 1000 0 0 {name=l123 lab=clk}
C {lab_pin.sym} 1340 1000 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1000 0 0 {name=MN4i0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 970 0 0 {name=l125 lab=x4}
C {lab_pin.sym} 1560 1030 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 1520 1000 0 0 {name=l127 lab=q3}
C {lab_pin.sym} 1560 1000 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MP4y l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 20 1230 0 0 {name=l130 lab=y4}
C {lab_pin.sym} -20 1200 0 0 {name=l131 lab=clk}
C {lab_pin.sym} 20 1200 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1200 0 0 {name=MN4x l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1170 0 0 {name=l133 lab=y4}
C {lab_pin.sym} 240 1230 0 0 {name=l134 lab=m4}
C {lab_pin.sym} 200 1200 0 0 {name=l135 lab=x4}
C {lab_pin.sym} 240 1200 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1200 0 0 {name=MN4c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1170 0 0 {name=l137 lab=m4}
C {lab_pin.sym} 460 1230 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 420 1200 0 0 {name=l139 lab=clk}
C {lab_pin.sym} 460 1200 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1200 0 0 {name=MP4q l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1170 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 680 1230 0 0 {name=l142 lab=q4}
C {lab_pin.sym} 640 1200 0 0 {name=l143 lab=y4}
C {lab_pin.sym} 680 1200 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1200 0 0 {name=MN4q l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l145 lab=q4}
C {lab_pin.sym} 900 1230 0 0 {name=l146 lab=k4}
C {lab_pin.sym} 860 1200 0 0 {name=l147 lab=clk}
C {lab_pin.sym} 900 1200 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=MN4k l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 0 {name=l149 lab=k4}
C {lab_pin.sym} 1120 1230 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 1080 1200 0 0 {name=l151 lab=y4}
C {lab_pin.sym} 1120 1200 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1200 0 0 {name=MP5i0 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1170 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1340 1230 0 0 {name=l154 lab=u50}
C {lab_pin.sym} 1300 1200 0 0 {name=l155 lab=q4}
C {lab_pin.sym} 1340 1200 0 0 {name=l156 lab=vdd}
T {2.25 um like stage 1, top of a three-high stack with the q2 q6 pair and the clock} 1360 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1200 0 0 {name=MP5c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 0 {name=l157 lab=u51}
C {lab_pin.sym} 1560 1230 0 0 {name=l158 lab=x5}
C {lab_pin.sym} 1520 1200 0 0 {name=l159 lab=clk}
C {lab_pin.sym} 1560 1200 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MN5i0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l161 lab=x5}
C {lab_pin.sym} 20 1430 0 0 {name=l162 lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l163 lab=q4}
C {lab_pin.sym} 20 1400 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1400 0 0 {name=MP5y l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1370 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 240 1430 0 0 {name=l166 lab=y5}
C {lab_pin.sym} 200 1400 0 0 {name=l167 lab=clk}
C {lab_pin.sym} 240 1400 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1400 0 0 {name=MN5x l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1370 0 0 {name=l169 lab=y5}
C {lab_pin.sym} 460 1430 0 0 {name=l170 lab=m5}
C {lab_pin.sym} 420 1400 0 0 {name=l171 lab=x5}
C {lab_pin.sym} 460 1400 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1400 0 0 {name=MN5c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1370 0 0 {name=l173 lab=m5}
C {lab_pin.sym} 680 1430 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 640 1400 0 0 {name=l175 lab=clk}
C {lab_pin.sym} 680 1400 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1400 0 0 {name=MP5q l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 900 1430 0 0 {name=l178 lab=q5}
C {lab_pin.sym} 860 1400 0 0 {name=l179 lab=y5}
C {lab_pin.sym} 900 1400 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1400 0 0 {name=MN5q l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1370 0 0 {name=l181 lab=q5}
C {lab_pin.sym} 1120 1430 0 0 {name=l182 lab=k5}
C {lab_pin.sym} 1080 1400 0 0 {name=l183 lab=clk}
C {lab_pin.sym} 1120 1400 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1400 0 0 {name=MN5k l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1370 0 0 {name=l185 lab=k5}
C {lab_pin.sym} 1340 1430 0 0 {name=l186 lab=vss}
C {lab_pin.sym} 1300 1400 0 0 {name=l187 lab=y5}
C {lab_pin.sym} 1340 1400 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1400 0 0 {name=MP6i0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 1370 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 1560 1430 0 0 {name=l190 lab=u60}
C {lab_pin.sym} 1520 1400 0 0 {name=l191 lab=q5}
C {lab_pin.sym} 1560 1400 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MP6c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l193 lab=u60}
C {lab_pin.sym} 20 1630 0 0 {name=l194 lab=x6}
C {lab_pin.sym} -20 1600 0 0 {name=l195 lab=clk}
C {lab_pin.sym} 20 1600 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1600 0 0 {name=MN6i0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1570 0 0 {name=l197 lab=x6}
C {lab_pin.sym} 240 1630 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 200 1600 0 0 {name=l199 lab=q5}
C {lab_pin.sym} 240 1600 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1600 0 0 {name=MP6y l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1570 0 0 {name=l201 lab=vdd}
C {lab_pin.sym} 460 1630 0 0 {name=l202 lab=y6}
C {lab_pin.sym} 420 1600 0 0 {name=l203 lab=clk}
C {lab_pin.sym} 460 1600 0 0 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1600 0 0 {name=MN6x l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1570 0 0 {name=l205 lab=y6}
C {lab_pin.sym} 680 1630 0 0 {name=l206 lab=m6}
C {lab_pin.sym} 640 1600 0 0 {name=l207 lab=x6}
C {lab_pin.sym} 680 1600 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1600 0 0 {name=MN6c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1570 0 0 {name=l209 lab=m6}
C {lab_pin.sym} 900 1630 0 0 {name=l210 lab=vss}
C {lab_pin.sym} 860 1600 0 0 {name=l211 lab=clk}
C {lab_pin.sym} 900 1600 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1600 0 0 {name=MP6q l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1570 0 0 {name=l213 lab=vdd}
C {lab_pin.sym} 1120 1630 0 0 {name=l214 lab=q6}
C {lab_pin.sym} 1080 1600 0 0 {name=l215 lab=y6}
C {lab_pin.sym} 1120 1600 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1600 0 0 {name=MN6q l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1570 0 0 {name=l217 lab=q6}
C {lab_pin.sym} 1340 1630 0 0 {name=l218 lab=k6}
C {lab_pin.sym} 1300 1600 0 0 {name=l219 lab=clk}
C {lab_pin.sym} 1340 1600 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1600 0 0 {name=MN6k l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1570 0 0 {name=l221 lab=k6}
C {lab_pin.sym} 1560 1630 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 1520 1600 0 0 {name=l223 lab=y6}
C {lab_pin.sym} 1560 1600 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MP7i0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 20 1830 0 0 {name=l226 lab=u70}
C {lab_pin.sym} -20 1800 0 0 {name=l227 lab=q6}
C {lab_pin.sym} 20 1800 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1800 0 0 {name=MP7c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1770 0 0 {name=l229 lab=u70}
C {lab_pin.sym} 240 1830 0 0 {name=l230 lab=x7}
C {lab_pin.sym} 200 1800 0 0 {name=l231 lab=clk}
C {lab_pin.sym} 240 1800 0 0 {name=l232 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1800 0 0 {name=MN7i0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1770 0 0 {name=l233 lab=x7}
C {lab_pin.sym} 460 1830 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 420 1800 0 0 {name=l235 lab=q6}
C {lab_pin.sym} 460 1800 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1800 0 0 {name=MP7y l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1770 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 680 1830 0 0 {name=l238 lab=y7}
C {lab_pin.sym} 640 1800 0 0 {name=l239 lab=clk}
C {lab_pin.sym} 680 1800 0 0 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1800 0 0 {name=MN7x l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1770 0 0 {name=l241 lab=y7}
C {lab_pin.sym} 900 1830 0 0 {name=l242 lab=m7}
C {lab_pin.sym} 860 1800 0 0 {name=l243 lab=x7}
C {lab_pin.sym} 900 1800 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1800 0 0 {name=MN7c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1770 0 0 {name=l245 lab=m7}
C {lab_pin.sym} 1120 1830 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 1080 1800 0 0 {name=l247 lab=clk}
C {lab_pin.sym} 1120 1800 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1800 0 0 {name=MP7q l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1770 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1340 1830 0 0 {name=l250 lab=q7}
C {lab_pin.sym} 1300 1800 0 0 {name=l251 lab=y7}
C {lab_pin.sym} 1340 1800 0 0 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1800 0 0 {name=MN7q l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1770 0 0 {name=l253 lab=q7}
C {lab_pin.sym} 1560 1830 0 0 {name=l254 lab=k7}
C {lab_pin.sym} 1520 1800 0 0 {name=l255 lab=clk}
C {lab_pin.sym} 1560 1800 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MN7k l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l257 lab=k7}
C {lab_pin.sym} 20 2030 0 0 {name=l258 lab=vss}
C {lab_pin.sym} -20 2000 0 0 {name=l259 lab=y7}
C {lab_pin.sym} 20 2000 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2000 0 0 {name=MP8i0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1970 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 240 2030 0 0 {name=l262 lab=u80}
C {lab_pin.sym} 200 2000 0 0 {name=l263 lab=q7}
C {lab_pin.sym} 240 2000 0 0 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2000 0 0 {name=MP8c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1970 0 0 {name=l265 lab=u80}
C {lab_pin.sym} 460 2030 0 0 {name=l266 lab=x8}
C {lab_pin.sym} 420 2000 0 0 {name=l267 lab=clk}
C {lab_pin.sym} 460 2000 0 0 {name=l268 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2000 0 0 {name=MN8i0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1970 0 0 {name=l269 lab=x8}
C {lab_pin.sym} 680 2030 0 0 {name=l270 lab=vss}
C {lab_pin.sym} 640 2000 0 0 {name=l271 lab=q7}
C {lab_pin.sym} 680 2000 0 0 {name=l272 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2000 0 0 {name=MP8y l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1970 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 900 2030 0 0 {name=l274 lab=y8}
C {lab_pin.sym} 860 2000 0 0 {name=l275 lab=clk}
C {lab_pin.sym} 900 2000 0 0 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2000 0 0 {name=MN8x l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1970 0 0 {name=l277 lab=y8}
C {lab_pin.sym} 1120 2030 0 0 {name=l278 lab=m8}
C {lab_pin.sym} 1080 2000 0 0 {name=l279 lab=x8}
C {lab_pin.sym} 1120 2000 0 0 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 2000 0 0 {name=MN8c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1970 0 0 {name=l281 lab=m8}
C {lab_pin.sym} 1340 2030 0 0 {name=l282 lab=vss}
C {lab_pin.sym} 1300 2000 0 0 {name=l283 lab=clk}
C {lab_pin.sym} 1340 2000 0 0 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 2000 0 0 {name=MP8q l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 1970 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} 1560 2030 0 0 {name=l286 lab=q8}
C {lab_pin.sym} 1520 2000 0 0 {name=l287 lab=y8}
C {lab_pin.sym} 1560 2000 0 0 {name=l288 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MN8q l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2170 0 0 {name=l289 lab=q8}
C {lab_pin.sym} 20 2230 0 0 {name=l290 lab=k8}
C {lab_pin.sym} -20 2200 0 0 {name=l291 lab=clk}
C {lab_pin.sym} 20 2200 0 0 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2200 0 0 {name=MN8k l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2170 0 0 {name=l293 lab=k8}
C {lab_pin.sym} 240 2230 0 0 {name=l294 lab=vss}
C {lab_pin.sym} 200 2200 0 0 {name=l295 lab=y8}
C {lab_pin.sym} 240 2200 0 0 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 2200 0 0 {name=MPR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 2170 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} 460 2230 0 0 {name=l298 lab=q8b}
C {lab_pin.sym} 420 2200 0 0 {name=l299 lab=q8}
C {lab_pin.sym} 460 2200 0 0 {name=l300 lab=vdd}
T {rstb low forces q1 low, the ring flushes to 01010101 in eight clocks} 480 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2200 0 0 {name=MPR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 2170 0 0 {name=l301 lab=vdd}
C {lab_pin.sym} 680 2230 0 0 {name=l302 lab=q8b}
C {lab_pin.sym} 640 2200 0 0 {name=l303 lab=rstb}
C {lab_pin.sym} 680 2200 0 0 {name=l304 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2200 0 0 {name=MNR1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2170 0 0 {name=l305 lab=q8b}
C {lab_pin.sym} 900 2230 0 0 {name=l306 lab=r1}
C {lab_pin.sym} 860 2200 0 0 {name=l307 lab=q8}
C {lab_pin.sym} 900 2200 0 0 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2200 0 0 {name=MNR2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2170 0 0 {name=l309 lab=r1}
C {lab_pin.sym} 1120 2230 0 0 {name=l310 lab=vss}
C {lab_pin.sym} 1080 2200 0 0 {name=l311 lab=rstb}
C {lab_pin.sym} 1120 2200 0 0 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2200 0 0 {name=MPF l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 2170 0 0 {name=l313 lab=vdd}
C {lab_pin.sym} 1340 2230 0 0 {name=l314 lab=fb}
C {lab_pin.sym} 1300 2200 0 0 {name=l315 lab=q8b}
C {lab_pin.sym} 1340 2200 0 0 {name=l316 lab=vdd}
T {drives the pfd and the divide-by-four} 1360 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2200 0 0 {name=MNF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 2170 0 0 {name=l317 lab=fb}
C {lab_pin.sym} 1560 2230 0 0 {name=l318 lab=vss}
C {lab_pin.sym} 1520 2200 0 0 {name=l319 lab=q8b}
C {lab_pin.sym} 1560 2200 0 0 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l321 lab=vdd}
C {lab_pin.sym} 20 2430 0 0 {name=l322 lab=ws}
C {lab_pin.sym} -20 2400 0 0 {name=l323 lab=q8}
C {lab_pin.sym} 20 2400 0 0 {name=l324 lab=vdd}
T {mc follows q2 q8 (q1 + nsel) of the next state, which is nor(q1, q7, nor(q8, nsel))} 40 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 2400 0 0 {name=MPW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 2370 0 0 {name=l325 lab=ws}
C {lab_pin.sym} 240 2430 0 0 {name=l326 lab=w}
C {lab_pin.sym} 200 2400 0 0 {name=l327 lab=nsel}
C {lab_pin.sym} 240 2400 0 0 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2400 0 0 {name=MNW1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2370 0 0 {name=l329 lab=w}
C {lab_pin.sym} 460 2430 0 0 {name=l330 lab=vss}
C {lab_pin.sym} 420 2400 0 0 {name=l331 lab=q8}
C {lab_pin.sym} 460 2400 0 0 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2400 0 0 {name=MNW2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2370 0 0 {name=l333 lab=w}
C {lab_pin.sym} 680 2430 0 0 {name=l334 lab=vss}
C {lab_pin.sym} 640 2400 0 0 {name=l335 lab=nsel}
C {lab_pin.sym} 680 2400 0 0 {name=l336 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 2400 0 0 {name=MP9i0 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 2370 0 0 {name=l337 lab=vdd}
C {lab_pin.sym} 900 2430 0 0 {name=l338 lab=u90}
C {lab_pin.sym} 860 2400 0 0 {name=l339 lab=q1}
C {lab_pin.sym} 900 2400 0 0 {name=l340 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2400 0 0 {name=MP9i1 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 2370 0 0 {name=l341 lab=u90}
C {lab_pin.sym} 1120 2430 0 0 {name=l342 lab=u91}
C {lab_pin.sym} 1080 2400 0 0 {name=l343 lab=q7}
C {lab_pin.sym} 1120 2400 0 0 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2400 0 0 {name=MP9i2 l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 2370 0 0 {name=l345 lab=u91}
C {lab_pin.sym} 1340 2430 0 0 {name=l346 lab=u92}
C {lab_pin.sym} 1300 2400 0 0 {name=l347 lab=w}
C {lab_pin.sym} 1340 2400 0 0 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 2400 0 0 {name=MP9c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 2370 0 0 {name=l349 lab=u92}
C {lab_pin.sym} 1560 2430 0 0 {name=l350 lab=x9}
C {lab_pin.sym} 1520 2400 0 0 {name=l351 lab=clk}
C {lab_pin.sym} 1560 2400 0 0 {name=l352 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MN9i0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 0 {name=l353 lab=x9}
C {lab_pin.sym} 20 2630 0 0 {name=l354 lab=vss}
C {lab_pin.sym} -20 2600 0 0 {name=l355 lab=q1}
C {lab_pin.sym} 20 2600 0 0 {name=l356 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2600 0 0 {name=MN9i1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 2570 0 0 {name=l357 lab=x9}
C {lab_pin.sym} 240 2630 0 0 {name=l358 lab=vss}
C {lab_pin.sym} 200 2600 0 0 {name=l359 lab=q7}
C {lab_pin.sym} 240 2600 0 0 {name=l360 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 2600 0 0 {name=MN9i2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 2570 0 0 {name=l361 lab=x9}
C {lab_pin.sym} 460 2630 0 0 {name=l362 lab=vss}
C {lab_pin.sym} 420 2600 0 0 {name=l363 lab=w}
C {lab_pin.sym} 460 2600 0 0 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 2600 0 0 {name=MP9y l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 2570 0 0 {name=l365 lab=vdd}
C {lab_pin.sym} 680 2630 0 0 {name=l366 lab=y9}
C {lab_pin.sym} 640 2600 0 0 {name=l367 lab=clk}
C {lab_pin.sym} 680 2600 0 0 {name=l368 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 2600 0 0 {name=MN9x l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 2570 0 0 {name=l369 lab=y9}
C {lab_pin.sym} 900 2630 0 0 {name=l370 lab=m9}
C {lab_pin.sym} 860 2600 0 0 {name=l371 lab=x9}
C {lab_pin.sym} 900 2600 0 0 {name=l372 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2600 0 0 {name=MN9c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 2570 0 0 {name=l373 lab=m9}
C {lab_pin.sym} 1120 2630 0 0 {name=l374 lab=vss}
C {lab_pin.sym} 1080 2600 0 0 {name=l375 lab=clk}
C {lab_pin.sym} 1120 2600 0 0 {name=l376 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 2600 0 0 {name=MP9q l=0.13u w=3.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 2570 0 0 {name=l377 lab=vdd}
C {lab_pin.sym} 1340 2630 0 0 {name=l378 lab=mc}
C {lab_pin.sym} 1300 2600 0 0 {name=l379 lab=y9}
C {lab_pin.sym} 1340 2600 0 0 {name=l380 lab=vdd}
T {output stage drives the wire to the prescaler} 1360 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 2600 0 0 {name=MN9q l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 2570 0 0 {name=l381 lab=mc}
C {lab_pin.sym} 1560 2630 0 0 {name=l382 lab=k9}
C {lab_pin.sym} 1520 2600 0 0 {name=l383 lab=clk}
C {lab_pin.sym} 1560 2600 0 0 {name=l384 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MN9k l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l385 lab=k9}
C {lab_pin.sym} 20 2830 0 0 {name=l386 lab=vss}
C {lab_pin.sym} -20 2800 0 0 {name=l387 lab=y9}
C {lab_pin.sym} 20 2800 0 0 {name=l388 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 220 2800 0 0 {name=CWK model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 220 2770 0 0 {name=l389 lab=clk}
C {lab_pin.sym} 220 2830 0 0 {name=l390 lab=vss}
T {clock wire, 80 um est.} 260 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 440 2800 0 0 {name=CWM model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 440 2770 0 0 {name=l391 lab=mc}
C {lab_pin.sym} 440 2830 0 0 {name=l392 lab=vss}
T {wire to the prescaler, 40 um est.} 480 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 2800 0 0 {name=CWF model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 660 2770 0 0 {name=l393 lab=fb}
C {lab_pin.sym} 660 2830 0 0 {name=l394 lab=vss}
T {stage 5 also takes q2 and q6 so that the ring corrects itself: x5 = nor(q4, q2 q6) agrees with the ring on its fifteen states and sends every other state back to them within eleven clocks} 40 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MP5i1 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l395 lab=u51}
C {lab_pin.sym} 20 3230 0 0 {name=l396 lab=u50}
C {lab_pin.sym} -20 3200 0 0 {name=l397 lab=q2}
C {lab_pin.sym} 20 3200 0 0 {name=l398 lab=vdd}
T {parallel pair under q4, same width as the series nor stack of stage 1} 40 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 3200 0 0 {name=MP5i2 l=0.13u w=2.25u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 3170 0 0 {name=l399 lab=u51}
C {lab_pin.sym} 240 3230 0 0 {name=l400 lab=u50}
C {lab_pin.sym} 200 3200 0 0 {name=l401 lab=q6}
C {lab_pin.sym} 240 3200 0 0 {name=l402 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 3200 0 0 {name=MN5i1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 3170 0 0 {name=l403 lab=x5}
C {lab_pin.sym} 460 3230 0 0 {name=l404 lab=n5}
C {lab_pin.sym} 420 3200 0 0 {name=l405 lab=q2}
C {lab_pin.sym} 460 3200 0 0 {name=l406 lab=vss}
T {series pair, twice the single pull-down width} 480 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 3200 0 0 {name=MN5i2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 3170 0 0 {name=l407 lab=n5}
C {lab_pin.sym} 680 3230 0 0 {name=l408 lab=vss}
C {lab_pin.sym} 640 3200 0 0 {name=l409 lab=q6}
C {lab_pin.sym} 680 3200 0 0 {name=l410 lab=vss}
