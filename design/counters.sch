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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MP1i0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 430 0 0 {name=l2 lab=u1a}
C {lab_pin.sym} -20 400 0 0 {name=l3 lab=q4b}
C {lab_pin.sym} 20 400 0 0 {name=l4 lab=vdd}
T {q1 = nor(q4b, q3 (nselb + q2)) closes the ring at 7 (nsel low) or 8 states, and the q2 term returns every other state within five clocks} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 400 0 0 {name=MP1i1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 370 0 0 {name=l5 lab=u1a}
C {lab_pin.sym} 240 430 0 0 {name=l6 lab=u1}
C {lab_pin.sym} 200 400 0 0 {name=l7 lab=q3}
C {lab_pin.sym} 240 400 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 400 0 0 {name=MP1i2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 370 0 0 {name=l9 lab=u1a}
C {lab_pin.sym} 460 430 0 0 {name=l10 lab=u1b}
C {lab_pin.sym} 420 400 0 0 {name=l11 lab=nselb}
C {lab_pin.sym} 460 400 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 400 0 0 {name=MP1i3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 370 0 0 {name=l13 lab=u1b}
C {lab_pin.sym} 680 430 0 0 {name=l14 lab=u1}
C {lab_pin.sym} 640 400 0 0 {name=l15 lab=q2}
C {lab_pin.sym} 680 400 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 400 0 0 {name=MP1c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l17 lab=u1}
C {lab_pin.sym} 900 430 0 0 {name=l18 lab=x1}
C {lab_pin.sym} 860 400 0 0 {name=l19 lab=clk}
C {lab_pin.sym} 900 400 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 400 0 0 {name=MN1i0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l21 lab=x1}
C {lab_pin.sym} 1120 430 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1080 400 0 0 {name=l23 lab=q4b}
C {lab_pin.sym} 1120 400 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 400 0 0 {name=MN1i1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 370 0 0 {name=l25 lab=x1}
C {lab_pin.sym} 1340 430 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 1300 400 0 0 {name=l27 lab=q3}
C {lab_pin.sym} 1340 400 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 400 0 0 {name=MN1i2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 370 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 1560 430 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1520 400 0 0 {name=l31 lab=nselb}
C {lab_pin.sym} 1560 400 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN1i3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=n1}
C {lab_pin.sym} 20 630 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l35 lab=q2}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 600 0 0 {name=MP1y l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 570 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 240 630 0 0 {name=l38 lab=y1}
C {lab_pin.sym} 200 600 0 0 {name=l39 lab=clk}
C {lab_pin.sym} 240 600 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 600 0 0 {name=MN1x l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 570 0 0 {name=l41 lab=y1}
C {lab_pin.sym} 460 630 0 0 {name=l42 lab=m1}
C {lab_pin.sym} 420 600 0 0 {name=l43 lab=x1}
C {lab_pin.sym} 460 600 0 0 {name=l44 lab=vss}
T {evaluate devices wide and output pull-down narrow, so q does not dip while it stays high} 480 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 600 0 0 {name=MN1c l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 570 0 0 {name=l45 lab=m1}
C {lab_pin.sym} 680 630 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 640 600 0 0 {name=l47 lab=clk}
C {lab_pin.sym} 680 600 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 600 0 0 {name=MP1q l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 900 630 0 0 {name=l50 lab=q1}
C {lab_pin.sym} 860 600 0 0 {name=l51 lab=y1}
C {lab_pin.sym} 900 600 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MN1q l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l53 lab=q1}
C {lab_pin.sym} 1120 630 0 0 {name=l54 lab=k1}
C {lab_pin.sym} 1080 600 0 0 {name=l55 lab=clk}
C {lab_pin.sym} 1120 600 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 600 0 0 {name=MN1k l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 570 0 0 {name=l57 lab=k1}
C {lab_pin.sym} 1340 630 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 1300 600 0 0 {name=l59 lab=y1}
C {lab_pin.sym} 1340 600 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 600 0 0 {name=MP2i0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 570 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1560 630 0 0 {name=l62 lab=u2}
C {lab_pin.sym} 1520 600 0 0 {name=l63 lab=q1}
C {lab_pin.sym} 1560 600 0 0 {name=l64 lab=vdd}
T {tspc stage at minimum length for speed} 1580 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP2c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l65 lab=u2}
C {lab_pin.sym} 20 830 0 0 {name=l66 lab=x2}
C {lab_pin.sym} -20 800 0 0 {name=l67 lab=clk}
C {lab_pin.sym} 20 800 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 800 0 0 {name=MN2i0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 770 0 0 {name=l69 lab=x2}
C {lab_pin.sym} 240 830 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 200 800 0 0 {name=l71 lab=q1}
C {lab_pin.sym} 240 800 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 800 0 0 {name=MP2y l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 770 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 460 830 0 0 {name=l74 lab=y2}
C {lab_pin.sym} 420 800 0 0 {name=l75 lab=clk}
C {lab_pin.sym} 460 800 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 800 0 0 {name=MN2x l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 770 0 0 {name=l77 lab=y2}
C {lab_pin.sym} 680 830 0 0 {name=l78 lab=m2}
C {lab_pin.sym} 640 800 0 0 {name=l79 lab=x2}
C {lab_pin.sym} 680 800 0 0 {name=l80 lab=vss}
T {evaluate devices wide and output pull-down narrow, so q does not dip while it stays high} 700 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 800 0 0 {name=MN2c l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 770 0 0 {name=l81 lab=m2}
C {lab_pin.sym} 900 830 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 860 800 0 0 {name=l83 lab=clk}
C {lab_pin.sym} 900 800 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 800 0 0 {name=MP2q l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1120 830 0 0 {name=l86 lab=q2}
C {lab_pin.sym} 1080 800 0 0 {name=l87 lab=y2}
C {lab_pin.sym} 1120 800 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 800 0 0 {name=MN2q l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 770 0 0 {name=l89 lab=q2}
C {lab_pin.sym} 1340 830 0 0 {name=l90 lab=k2}
C {lab_pin.sym} 1300 800 0 0 {name=l91 lab=clk}
C {lab_pin.sym} 1340 800 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 800 0 0 {name=MN2k l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 770 0 0 {name=l93 lab=k2}
C {lab_pin.sym} 1560 830 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l95 lab=y2}
C {lab_pin.sym} 1560 800 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MP3i0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 20 1030 0 0 {name=l98 lab=u3}
C {lab_pin.sym} -20 1000 0 0 {name=l99 lab=q2}
C {lab_pin.sym} 20 1000 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1000 0 0 {name=MP3c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 970 0 0 {name=l101 lab=u3}
C {lab_pin.sym} 240 1030 0 0 {name=l102 lab=x3}
C {lab_pin.sym} 200 1000 0 0 {name=l103 lab=clk}
C {lab_pin.sym} 240 1000 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1000 0 0 {name=MN3i0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 970 0 0 {name=l105 lab=x3}
C {lab_pin.sym} 460 1030 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 420 1000 0 0 {name=l107 lab=q2}
C {lab_pin.sym} 460 1000 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1000 0 0 {name=MP3y l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 970 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 680 1030 0 0 {name=l110 lab=y3}
C {lab_pin.sym} 640 1000 0 0 {name=l111 lab=clk}
C {lab_pin.sym} 680 1000 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1000 0 0 {name=MN3x l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l113 lab=y3}
C {lab_pin.sym} 900 1030 0 0 {name=l114 lab=m3}
C {lab_pin.sym} 860 1000 0 0 {name=l115 lab=x3}
C {lab_pin.sym} 900 1000 0 0 {name=l116 lab=vss}
T {evaluate devices wide and output pull-down narrow, so q does not dip while it stays high} 920 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1000 0 0 {name=MN3c l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 970 0 0 {name=l117 lab=m3}
C {lab_pin.sym} 1120 1030 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 1080 1000 0 0 {name=l119 lab=clk}
C {lab_pin.sym} 1120 1000 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1000 0 0 {name=MP3q l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 970 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1340 1030 0 0 {name=l122 lab=q3}
C {lab_pin.sym} 1300 1000 0 0 {name=l123 lab=y3}
C {lab_pin.sym} 1340 1000 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1000 0 0 {name=MN3q l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 970 0 0 {name=l125 lab=q3}
C {lab_pin.sym} 1560 1030 0 0 {name=l126 lab=k3}
C {lab_pin.sym} 1520 1000 0 0 {name=l127 lab=clk}
C {lab_pin.sym} 1560 1000 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN3k l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l129 lab=k3}
C {lab_pin.sym} 20 1230 0 0 {name=l130 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l131 lab=y3}
C {lab_pin.sym} 20 1200 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1200 0 0 {name=MP4i0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1170 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 240 1230 0 0 {name=l134 lab=u4}
C {lab_pin.sym} 200 1200 0 0 {name=l135 lab=q3}
C {lab_pin.sym} 240 1200 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1200 0 0 {name=MP4c l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1170 0 0 {name=l137 lab=u4}
C {lab_pin.sym} 460 1230 0 0 {name=l138 lab=x4}
C {lab_pin.sym} 420 1200 0 0 {name=l139 lab=clk}
C {lab_pin.sym} 460 1200 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1200 0 0 {name=MN4i0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1170 0 0 {name=l141 lab=x4}
C {lab_pin.sym} 680 1230 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 640 1200 0 0 {name=l143 lab=q3}
C {lab_pin.sym} 680 1200 0 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1200 0 0 {name=MP4y l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 900 1230 0 0 {name=l146 lab=y4}
C {lab_pin.sym} 860 1200 0 0 {name=l147 lab=clk}
C {lab_pin.sym} 900 1200 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=MN4x l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 0 {name=l149 lab=y4}
C {lab_pin.sym} 1120 1230 0 0 {name=l150 lab=m4}
C {lab_pin.sym} 1080 1200 0 0 {name=l151 lab=x4}
C {lab_pin.sym} 1120 1200 0 0 {name=l152 lab=vss}
T {evaluate devices wide and output pull-down narrow, so q does not dip while it stays high} 1140 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1200 0 0 {name=MN4c l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1170 0 0 {name=l153 lab=m4}
C {lab_pin.sym} 1340 1230 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 1300 1200 0 0 {name=l155 lab=clk}
C {lab_pin.sym} 1340 1200 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 1200 0 0 {name=MP4q l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 1170 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 1560 1230 0 0 {name=l158 lab=q4}
C {lab_pin.sym} 1520 1200 0 0 {name=l159 lab=y4}
C {lab_pin.sym} 1560 1200 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MN4q l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l161 lab=q4}
C {lab_pin.sym} 20 1430 0 0 {name=l162 lab=k4}
C {lab_pin.sym} -20 1400 0 0 {name=l163 lab=clk}
C {lab_pin.sym} 20 1400 0 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1400 0 0 {name=MN4k l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1370 0 0 {name=l165 lab=k4}
C {lab_pin.sym} 240 1430 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 200 1400 0 0 {name=l167 lab=y4}
C {lab_pin.sym} 240 1400 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1400 0 0 {name=MPR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1370 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 460 1430 0 0 {name=l170 lab=q4b}
C {lab_pin.sym} 420 1400 0 0 {name=l171 lab=q4}
C {lab_pin.sym} 460 1400 0 0 {name=l172 lab=vdd}
T {rstb low holds q4b high, so the ring fills with q1 low} 480 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1400 0 0 {name=MPR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1370 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 680 1430 0 0 {name=l174 lab=q4b}
C {lab_pin.sym} 640 1400 0 0 {name=l175 lab=rstb}
C {lab_pin.sym} 680 1400 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1400 0 0 {name=MNR1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1370 0 0 {name=l177 lab=q4b}
C {lab_pin.sym} 900 1430 0 0 {name=l178 lab=r1}
C {lab_pin.sym} 860 1400 0 0 {name=l179 lab=q4}
C {lab_pin.sym} 900 1400 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1400 0 0 {name=MNR2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1370 0 0 {name=l181 lab=r1}
C {lab_pin.sym} 1120 1430 0 0 {name=l182 lab=vss}
C {lab_pin.sym} 1080 1400 0 0 {name=l183 lab=rstb}
C {lab_pin.sym} 1120 1400 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1400 0 0 {name=MPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1370 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 1340 1430 0 0 {name=l186 lab=nselb}
C {lab_pin.sym} 1300 1400 0 0 {name=l187 lab=nsel}
C {lab_pin.sym} 1340 1400 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1400 0 0 {name=MNS l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1370 0 0 {name=l189 lab=nselb}
C {lab_pin.sym} 1560 1430 0 0 {name=l190 lab=vss}
C {lab_pin.sym} 1520 1400 0 0 {name=l191 lab=nsel}
C {lab_pin.sym} 1560 1400 0 0 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 20 1630 0 0 {name=l194 lab=enb}
C {lab_pin.sym} -20 1600 0 0 {name=l195 lab=nselb}
C {lab_pin.sym} 20 1600 0 0 {name=l196 lab=vdd}
T {swallows enabled at N = 31 out of reset} 40 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 1600 0 0 {name=MPE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 1570 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 240 1630 0 0 {name=l198 lab=enb}
C {lab_pin.sym} 200 1600 0 0 {name=l199 lab=rstb}
C {lab_pin.sym} 240 1600 0 0 {name=l200 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 1600 0 0 {name=MNE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 1570 0 0 {name=l201 lab=enb}
C {lab_pin.sym} 460 1630 0 0 {name=l202 lab=e1}
C {lab_pin.sym} 420 1600 0 0 {name=l203 lab=nselb}
C {lab_pin.sym} 460 1600 0 0 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1600 0 0 {name=MNE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1570 0 0 {name=l205 lab=e1}
C {lab_pin.sym} 680 1630 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 640 1600 0 0 {name=l207 lab=rstb}
C {lab_pin.sym} 680 1600 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 1600 0 0 {name=MPM1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 1570 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 900 1630 0 0 {name=l210 lab=w1}
C {lab_pin.sym} 860 1600 0 0 {name=l211 lab=q2}
C {lab_pin.sym} 900 1600 0 0 {name=l212 lab=vdd}
T {mc = nor(q2, enb): three swallows in seven counts at N = 31, one gate after the ring to keep the mc loop short} 920 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1600 0 0 {name=MPM2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 1570 0 0 {name=l213 lab=w1}
C {lab_pin.sym} 1120 1630 0 0 {name=l214 lab=mc}
C {lab_pin.sym} 1080 1600 0 0 {name=l215 lab=enb}
C {lab_pin.sym} 1120 1600 0 0 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1600 0 0 {name=MNM1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1570 0 0 {name=l217 lab=mc}
C {lab_pin.sym} 1340 1630 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 1300 1600 0 0 {name=l219 lab=q2}
C {lab_pin.sym} 1340 1600 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1600 0 0 {name=MNM2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1570 0 0 {name=l221 lab=mc}
C {lab_pin.sym} 1560 1630 0 0 {name=l222 lab=vss}
C {lab_pin.sym} 1520 1600 0 0 {name=l223 lab=enb}
C {lab_pin.sym} 1560 1600 0 0 {name=l224 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l225 lab=vdd}
C {lab_pin.sym} 20 1830 0 0 {name=l226 lab=rst}
C {lab_pin.sym} -20 1800 0 0 {name=l227 lab=rstb}
C {lab_pin.sym} 20 1800 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1800 0 0 {name=MNR l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1770 0 0 {name=l229 lab=rst}
C {lab_pin.sym} 240 1830 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 200 1800 0 0 {name=l231 lab=rstb}
C {lab_pin.sym} 240 1800 0 0 {name=l232 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 1800 0 0 {name=MPO1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 1770 0 0 {name=l233 lab=vdd}
C {lab_pin.sym} 460 1830 0 0 {name=l234 lab=f1}
C {lab_pin.sym} 420 1800 0 0 {name=l235 lab=q4}
C {lab_pin.sym} 460 1800 0 0 {name=l236 lab=vdd}
T {fb = nor(q4, rst): q4 is high in the flushed ring, so fb stays low through the release of rstb} 480 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1800 0 0 {name=MPO2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1770 0 0 {name=l237 lab=f1}
C {lab_pin.sym} 680 1830 0 0 {name=l238 lab=fbn}
C {lab_pin.sym} 640 1800 0 0 {name=l239 lab=rst}
C {lab_pin.sym} 680 1800 0 0 {name=l240 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 1800 0 0 {name=MNO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 1770 0 0 {name=l241 lab=fbn}
C {lab_pin.sym} 900 1830 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 860 1800 0 0 {name=l243 lab=q4}
C {lab_pin.sym} 900 1800 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1800 0 0 {name=MNO2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1770 0 0 {name=l245 lab=fbn}
C {lab_pin.sym} 1120 1830 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 1080 1800 0 0 {name=l247 lab=rst}
C {lab_pin.sym} 1120 1800 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 1800 0 0 {name=MPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1770 0 0 {name=l249 lab=vdd}
C {lab_pin.sym} 1340 1830 0 0 {name=l250 lab=fbb}
C {lab_pin.sym} 1300 1800 0 0 {name=l251 lab=fbn}
C {lab_pin.sym} 1340 1800 0 0 {name=l252 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 1800 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 1770 0 0 {name=l253 lab=fbb}
C {lab_pin.sym} 1560 1830 0 0 {name=l254 lab=vss}
C {lab_pin.sym} 1520 1800 0 0 {name=l255 lab=fbn}
C {lab_pin.sym} 1560 1800 0 0 {name=l256 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPF l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l257 lab=vdd}
C {lab_pin.sym} 20 2030 0 0 {name=l258 lab=fb}
C {lab_pin.sym} -20 2000 0 0 {name=l259 lab=fbb}
C {lab_pin.sym} 20 2000 0 0 {name=l260 lab=vdd}
T {drives the pfd and the divide-by-four} 40 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 2000 0 0 {name=MNF l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1970 0 0 {name=l261 lab=fb}
C {lab_pin.sym} 240 2030 0 0 {name=l262 lab=vss}
C {lab_pin.sym} 200 2000 0 0 {name=l263 lab=fbb}
C {lab_pin.sym} 240 2000 0 0 {name=l264 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 440 2000 0 0 {name=CWK model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 440 1970 0 0 {name=l265 lab=clk}
C {lab_pin.sym} 440 2030 0 0 {name=l266 lab=vss}
T {clock wire, 80 um est.} 480 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 2000 0 0 {name=CWM model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 660 1970 0 0 {name=l267 lab=mc}
C {lab_pin.sym} 660 2030 0 0 {name=l268 lab=vss}
T {wire to the prescaler, 40 um est.} 700 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 2000 0 0 {name=CWF model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 880 1970 0 0 {name=l269 lab=fb}
C {lab_pin.sym} 880 2030 0 0 {name=l270 lab=vss}
T {wire to the pfd, 40 um est.} 920 1990 0 0 0.2 0.2 {}
