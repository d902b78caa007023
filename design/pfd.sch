v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=fb}
C {opin.sym} -400 -320 0 0 {name=p3 lab=up}
C {opin.sym} -400 -280 0 0 {name=p4 lab=upb}
C {opin.sym} -400 -240 0 0 {name=p5 lab=dn}
C {opin.sym} -400 -200 0 0 {name=p6 lab=dnb}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1u l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=pu}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ref}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {precharge: 2.5 ns window, small} 40 -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2u l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=pu}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=xu}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=rst}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN1u l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=xu}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=rst}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {clears x while reset is asserted} 640 -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MN2u l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=yu}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=su}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=ref}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {evaluate stack: edge to output delay} 940 -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN3u l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=su}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=xu}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP3u l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=yu}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=xu}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {restores y on reset} 1540 -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPau l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1820 30 0 0 {name=l26 lab=au}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=yu}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
T {inverting leg} 1840 -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MNau l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=au}
C {lab_pin.sym} 2120 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 2080 0 0 0 {name=l31 lab=yu}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPbu l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l34 lab=upb}
C {lab_pin.sym} -20 220 0 0 {name=l35 lab=au}
C {lab_pin.sym} 20 220 0 0 {name=l36 lab=vdd}
T {drivers: pump switch gates, about 25 fF} 40 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=MNbu l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 0 {name=l37 lab=upb}
C {lab_pin.sym} 320 250 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 280 220 0 0 {name=l39 lab=au}
C {lab_pin.sym} 320 220 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 220 0 0 {name=MNtu l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 0 {name=l41 lab=mu}
C {lab_pin.sym} 620 250 0 0 {name=l42 lab=yu}
C {lab_pin.sym} 580 220 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 220 0 0 {name=l44 lab=vss}
T {pass gate: matches the inverting leg} 640 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 220 0 0 {name=MPtu l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 0 {name=l45 lab=yu}
C {lab_pin.sym} 920 250 0 0 {name=l46 lab=mu}
C {lab_pin.sym} 880 220 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 220 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 220 0 0 {name=MPcu l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1220 250 0 0 {name=l50 lab=up}
C {lab_pin.sym} 1180 220 0 0 {name=l51 lab=mu}
C {lab_pin.sym} 1220 220 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 220 0 0 {name=MNcu l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 0 {name=l53 lab=up}
C {lab_pin.sym} 1520 250 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1480 220 0 0 {name=l55 lab=mu}
C {lab_pin.sym} 1520 220 0 0 {name=l56 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 220 0 0 {name=Cwup model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 190 0 0 {name=l57 lab=up}
C {lab_pin.sym} 1800 250 0 0 {name=l58 lab=vss}
T {wire, 30 um est.} 1840 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 220 0 0 {name=Cwupb model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 190 0 0 {name=l59 lab=upb}
C {lab_pin.sym} 2100 250 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MP1d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 20 470 0 0 {name=l62 lab=pd}
C {lab_pin.sym} -20 440 0 0 {name=l63 lab=fb}
C {lab_pin.sym} 20 440 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 440 0 0 {name=MP2d l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 410 0 0 {name=l65 lab=pd}
C {lab_pin.sym} 320 470 0 0 {name=l66 lab=xd}
C {lab_pin.sym} 280 440 0 0 {name=l67 lab=rst}
C {lab_pin.sym} 320 440 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=MN1d l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 0 {name=l69 lab=xd}
C {lab_pin.sym} 620 470 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 580 440 0 0 {name=l71 lab=rst}
C {lab_pin.sym} 620 440 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 440 0 0 {name=MN2d l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 410 0 0 {name=l73 lab=yd}
C {lab_pin.sym} 920 470 0 0 {name=l74 lab=sd}
C {lab_pin.sym} 880 440 0 0 {name=l75 lab=fb}
C {lab_pin.sym} 920 440 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 440 0 0 {name=MN3d l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 0 {name=l77 lab=sd}
C {lab_pin.sym} 1220 470 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 1180 440 0 0 {name=l79 lab=xd}
C {lab_pin.sym} 1220 440 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 440 0 0 {name=MP3d l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 410 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1520 470 0 0 {name=l82 lab=yd}
C {lab_pin.sym} 1480 440 0 0 {name=l83 lab=xd}
C {lab_pin.sym} 1520 440 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 440 0 0 {name=MPad l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 410 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1820 470 0 0 {name=l86 lab=ad}
C {lab_pin.sym} 1780 440 0 0 {name=l87 lab=yd}
C {lab_pin.sym} 1820 440 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 440 0 0 {name=MNad l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 410 0 0 {name=l89 lab=ad}
C {lab_pin.sym} 2120 470 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 2080 440 0 0 {name=l91 lab=yd}
C {lab_pin.sym} 2120 440 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 660 0 0 {name=MPbd l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 20 690 0 0 {name=l94 lab=dnb}
C {lab_pin.sym} -20 660 0 0 {name=l95 lab=ad}
C {lab_pin.sym} 20 660 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 660 0 0 {name=MNbd l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 0 {name=l97 lab=dnb}
C {lab_pin.sym} 320 690 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 280 660 0 0 {name=l99 lab=ad}
C {lab_pin.sym} 320 660 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 660 0 0 {name=MNtd l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 630 0 0 {name=l101 lab=md}
C {lab_pin.sym} 620 690 0 0 {name=l102 lab=yd}
C {lab_pin.sym} 580 660 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 620 660 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 660 0 0 {name=MPtd l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 630 0 0 {name=l105 lab=yd}
C {lab_pin.sym} 920 690 0 0 {name=l106 lab=md}
C {lab_pin.sym} 880 660 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 920 660 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 660 0 0 {name=MPcd l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 1220 690 0 0 {name=l110 lab=dn}
C {lab_pin.sym} 1180 660 0 0 {name=l111 lab=md}
C {lab_pin.sym} 1220 660 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 660 0 0 {name=MNcd l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 0 {name=l113 lab=dn}
C {lab_pin.sym} 1520 690 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 1480 660 0 0 {name=l115 lab=md}
C {lab_pin.sym} 1520 660 0 0 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 660 0 0 {name=Cwdn model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 630 0 0 {name=l117 lab=dn}
C {lab_pin.sym} 1800 690 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 660 0 0 {name=Cwdnb model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 630 0 0 {name=l119 lab=dnb}
C {lab_pin.sym} 2100 690 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MPr1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 20 910 0 0 {name=l122 lab=r1}
C {lab_pin.sym} -20 880 0 0 {name=l123 lab=yu}
C {lab_pin.sym} 20 880 0 0 {name=l124 lab=vdd}
T {reset nor: fed from the first stage, which cuts the overlap to three gate delays; the pump still reaches full current within it at the fast corner} 40 820 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 880 0 0 {name=MPr2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 850 0 0 {name=l125 lab=r1}
C {lab_pin.sym} 320 910 0 0 {name=l126 lab=rst}
C {lab_pin.sym} 280 880 0 0 {name=l127 lab=yd}
C {lab_pin.sym} 320 880 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 880 0 0 {name=MPr3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 620 910 0 0 {name=l130 lab=r2}
C {lab_pin.sym} 580 880 0 0 {name=l131 lab=yd}
C {lab_pin.sym} 620 880 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 880 0 0 {name=MPr4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 850 0 0 {name=l133 lab=r2}
C {lab_pin.sym} 920 910 0 0 {name=l134 lab=rst}
C {lab_pin.sym} 880 880 0 0 {name=l135 lab=yu}
C {lab_pin.sym} 920 880 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 880 0 0 {name=MNr1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 850 0 0 {name=l137 lab=rst}
C {lab_pin.sym} 1220 910 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 1180 880 0 0 {name=l139 lab=yu}
C {lab_pin.sym} 1220 880 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 880 0 0 {name=MNr2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 850 0 0 {name=l141 lab=rst}
C {lab_pin.sym} 1520 910 0 0 {name=l142 lab=vss}
C {lab_pin.sym} 1480 880 0 0 {name=l143 lab=yd}
C {lab_pin.sym} 1520 880 0 0 {name=l144 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 880 0 0 {name=Cwr model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 850 0 0 {name=l145 lab=rst}
C {lab_pin.sym} 1800 910 0 0 {name=l146 lab=vss}
T {wire, 20 um est.} 1840 820 0 0 0 0.2 0.2 {}
