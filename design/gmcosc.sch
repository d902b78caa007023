v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -600 0 0 {name=p1 lab=en}
C {ipin.sym} -1200 -560 0 0 {name=p2 lab=vb}
C {ipin.sym} -1200 -520 0 0 {name=p3 lab=wcode[2:0]}
C {opin.sym} -1200 -480 0 0 {name=p4 lab=zclk}
C {iopin.sym} -1200 -440 0 0 {name=p5 lab=vdda}
C {iopin.sym} -1200 -400 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=0.15u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=rd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {replica of the filter device, base of 3 units} 40 -50 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN10 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=rd}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=rg0}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN11 l=2u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=rd}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=rg1}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN12 l=2u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=rd}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=rg2}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=ib}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=rd}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=en}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {enable switch} 1640 -50 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=MP1 l=1u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=vdda}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=ib}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=ib}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdda}
T {same mirror unit as the filter bias} 2040 -50 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MP2 l=1u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=vdda}
C {lab_pin.sym} 2420 30 0 0 {name=l26 lab=ramp}
C {lab_pin.sym} 2380 0 0 0 {name=l27 lab=ib}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vdda}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=C1 w=23u l=23u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 370 0 0 {name=l29 lab=ramp}
C {lab_pin.sym} 0 430 0 0 {name=l30 lab=vss}
T {timing cap, (C1 + C2)/6 = 0.78 pF} 40 350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l31 lab=ramp}
C {lab_pin.sym} 420 430 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l33 lab=rst}
C {lab_pin.sym} 420 400 0 0 {name=l34 lab=vss}
T {reset, discharges 0.78 pF in 0.3 ns} 440 350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 400 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 800 370 0 0 {name=l35 lab=ramp}
C {lab_pin.sym} 800 430 0 0 {name=l36 lab=vss}
T {wire, 30 um est.} 840 350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPI1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l37 lab=vdda}
C {lab_pin.sym} 20 830 0 0 {name=l38 lab=n1}
C {lab_pin.sym} -20 800 0 0 {name=l39 lab=ramp}
C {lab_pin.sym} 20 800 0 0 {name=l40 lab=vdda}
T {threshold inverter, long L limits the crossing current} 40 750 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=MNI1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 0 {name=l41 lab=n1}
C {lab_pin.sym} 20 950 0 0 {name=l42 lab=vss}
C {lab_pin.sym} -20 920 0 0 {name=l43 lab=ramp}
C {lab_pin.sym} 20 920 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MPI2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l45 lab=vdda}
C {lab_pin.sym} 420 830 0 0 {name=l46 lab=n2}
C {lab_pin.sym} 380 800 0 0 {name=l47 lab=n1}
C {lab_pin.sym} 420 800 0 0 {name=l48 lab=vdda}
T {reset delay} 440 750 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 920 0 0 {name=MNI2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 890 0 0 {name=l49 lab=n2}
C {lab_pin.sym} 420 950 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 380 920 0 0 {name=l51 lab=n1}
C {lab_pin.sym} 420 920 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPI3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l53 lab=vdda}
C {lab_pin.sym} 820 830 0 0 {name=l54 lab=n3}
C {lab_pin.sym} 780 800 0 0 {name=l55 lab=n2}
C {lab_pin.sym} 820 800 0 0 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 920 0 0 {name=MNI3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 890 0 0 {name=l57 lab=n3}
C {lab_pin.sym} 820 950 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 780 920 0 0 {name=l59 lab=n2}
C {lab_pin.sym} 820 920 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPG1a l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l61 lab=vdda}
C {lab_pin.sym} 1220 830 0 0 {name=l62 lab=rst}
C {lab_pin.sym} 1180 800 0 0 {name=l63 lab=n3}
C {lab_pin.sym} 1220 800 0 0 {name=l64 lab=vdda}
T {reset driver, held on while en is low} 1240 750 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 800 0 0 {name=MPG1b l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 770 0 0 {name=l65 lab=vdda}
C {lab_pin.sym} 1370 830 0 0 {name=l66 lab=rst}
C {lab_pin.sym} 1330 800 0 0 {name=l67 lab=en}
C {lab_pin.sym} 1370 800 0 0 {name=l68 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 920 0 0 {name=MNG1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 890 0 0 {name=l69 lab=rst}
C {lab_pin.sym} 1220 950 0 0 {name=l70 lab=g1s}
C {lab_pin.sym} 1180 920 0 0 {name=l71 lab=n3}
C {lab_pin.sym} 1220 920 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 920 0 0 {name=MNG1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 890 0 0 {name=l73 lab=g1s}
C {lab_pin.sym} 1370 950 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 1330 920 0 0 {name=l75 lab=en}
C {lab_pin.sym} 1370 920 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MPI4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l77 lab=vdda}
C {lab_pin.sym} 1620 830 0 0 {name=l78 lab=zclk}
C {lab_pin.sym} 1580 800 0 0 {name=l79 lab=n3}
C {lab_pin.sym} 1620 800 0 0 {name=l80 lab=vdda}
T {output buffer} 1640 750 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 920 0 0 {name=MNI4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 890 0 0 {name=l81 lab=zclk}
C {lab_pin.sym} 1620 950 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1580 920 0 0 {name=l83 lab=n3}
C {lab_pin.sym} 1620 920 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPI50 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l85 lab=vdda}
C {lab_pin.sym} 20 1230 0 0 {name=l86 lab=wb0}
C {lab_pin.sym} -20 1200 0 0 {name=l87 lab=wcode[0]}
C {lab_pin.sym} 20 1200 0 0 {name=l88 lab=vdda}
T {width code buffers} 40 1150 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MNI50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l89 lab=wb0}
C {lab_pin.sym} 20 1350 0 0 {name=l90 lab=vss}
C {lab_pin.sym} -20 1320 0 0 {name=l91 lab=wcode[0]}
C {lab_pin.sym} 20 1320 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MPI60 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l93 lab=vdda}
C {lab_pin.sym} 420 1230 0 0 {name=l94 lab=w0}
C {lab_pin.sym} 380 1200 0 0 {name=l95 lab=wb0}
C {lab_pin.sym} 420 1200 0 0 {name=l96 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1320 0 0 {name=MNI60 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1290 0 0 {name=l97 lab=w0}
C {lab_pin.sym} 420 1350 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 380 1320 0 0 {name=l99 lab=wb0}
C {lab_pin.sym} 420 1320 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MNT0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l101 lab=vb}
C {lab_pin.sym} 820 1230 0 0 {name=l102 lab=rg0}
C {lab_pin.sym} 780 1200 0 0 {name=l103 lab=w0}
C {lab_pin.sym} 820 1200 0 0 {name=l104 lab=vss}
T {gate switches, off units grounded} 840 1150 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 1200 0 0 {name=MPT0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 1170 0 0 {name=l105 lab=rg0}
C {lab_pin.sym} 970 1230 0 0 {name=l106 lab=vb}
C {lab_pin.sym} 930 1200 0 0 {name=l107 lab=wb0}
C {lab_pin.sym} 970 1200 0 0 {name=l108 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MN40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l109 lab=rg0}
C {lab_pin.sym} 1220 1230 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1180 1200 0 0 {name=l111 lab=wb0}
C {lab_pin.sym} 1220 1200 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPI51 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l113 lab=vdda}
C {lab_pin.sym} 20 1630 0 0 {name=l114 lab=wb1}
C {lab_pin.sym} -20 1600 0 0 {name=l115 lab=wcode[1]}
C {lab_pin.sym} 20 1600 0 0 {name=l116 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1720 0 0 {name=MNI51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1690 0 0 {name=l117 lab=wb1}
C {lab_pin.sym} 20 1750 0 0 {name=l118 lab=vss}
C {lab_pin.sym} -20 1720 0 0 {name=l119 lab=wcode[1]}
C {lab_pin.sym} 20 1720 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MPI61 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l121 lab=vdda}
C {lab_pin.sym} 420 1630 0 0 {name=l122 lab=w1}
C {lab_pin.sym} 380 1600 0 0 {name=l123 lab=wb1}
C {lab_pin.sym} 420 1600 0 0 {name=l124 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1720 0 0 {name=MNI61 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1690 0 0 {name=l125 lab=w1}
C {lab_pin.sym} 420 1750 0 0 {name=l126 lab=vss}
C {lab_pin.sym} 380 1720 0 0 {name=l127 lab=wb1}
C {lab_pin.sym} 420 1720 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MNT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l129 lab=vb}
C {lab_pin.sym} 820 1630 0 0 {name=l130 lab=rg1}
C {lab_pin.sym} 780 1600 0 0 {name=l131 lab=w1}
C {lab_pin.sym} 820 1600 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 1600 0 0 {name=MPT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 1570 0 0 {name=l133 lab=rg1}
C {lab_pin.sym} 970 1630 0 0 {name=l134 lab=vb}
C {lab_pin.sym} 930 1600 0 0 {name=l135 lab=wb1}
C {lab_pin.sym} 970 1600 0 0 {name=l136 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MN41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l137 lab=rg1}
C {lab_pin.sym} 1220 1630 0 0 {name=l138 lab=vss}
C {lab_pin.sym} 1180 1600 0 0 {name=l139 lab=wb1}
C {lab_pin.sym} 1220 1600 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MPI52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l141 lab=vdda}
C {lab_pin.sym} 20 2030 0 0 {name=l142 lab=wb2}
C {lab_pin.sym} -20 2000 0 0 {name=l143 lab=wcode[2]}
C {lab_pin.sym} 20 2000 0 0 {name=l144 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2120 0 0 {name=MNI52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2090 0 0 {name=l145 lab=wb2}
C {lab_pin.sym} 20 2150 0 0 {name=l146 lab=vss}
C {lab_pin.sym} -20 2120 0 0 {name=l147 lab=wcode[2]}
C {lab_pin.sym} 20 2120 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=MPI62 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l149 lab=vdda}
C {lab_pin.sym} 420 2030 0 0 {name=l150 lab=w2}
C {lab_pin.sym} 380 2000 0 0 {name=l151 lab=wb2}
C {lab_pin.sym} 420 2000 0 0 {name=l152 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2120 0 0 {name=MNI62 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2090 0 0 {name=l153 lab=w2}
C {lab_pin.sym} 420 2150 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 380 2120 0 0 {name=l155 lab=wb2}
C {lab_pin.sym} 420 2120 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2000 0 0 {name=MNT2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l157 lab=vb}
C {lab_pin.sym} 820 2030 0 0 {name=l158 lab=rg2}
C {lab_pin.sym} 780 2000 0 0 {name=l159 lab=w2}
C {lab_pin.sym} 820 2000 0 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 2000 0 0 {name=MPT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 1970 0 0 {name=l161 lab=rg2}
C {lab_pin.sym} 970 2030 0 0 {name=l162 lab=vb}
C {lab_pin.sym} 930 2000 0 0 {name=l163 lab=wb2}
C {lab_pin.sym} 970 2000 0 0 {name=l164 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2000 0 0 {name=MN42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l165 lab=rg2}
C {lab_pin.sym} 1220 2030 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 1180 2000 0 0 {name=l167 lab=wb2}
C {lab_pin.sym} 1220 2000 0 0 {name=l168 lab=vss}
