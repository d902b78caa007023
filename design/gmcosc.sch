v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -600 0 0 {name=p1 lab=en}
C {ipin.sym} -1200 -560 0 0 {name=p2 lab=vb}
C {ipin.sym} -1200 -520 0 0 {name=p3 lab=wcode[2:0]}
C {ipin.sym} -1000 -520 0 0 {name=p7 lab=range}
C {opin.sym} -1200 -480 0 0 {name=p4 lab=zclk}
C {iopin.sym} -1200 -440 0 0 {name=p5 lab=vdda}
C {iopin.sym} -1200 -400 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=rd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {replica of the filter device, base of 3 units: 1 here, 2 in MN1r} 40 -50 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN10 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=rd}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=rg0r}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN11 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=rd}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=rg1}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN12 l=2u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MNT0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l101 lab=vb}
C {lab_pin.sym} 820 1230 0 0 {name=l102 lab=rg0r}
C {lab_pin.sym} 780 1200 0 0 {name=l103 lab=wr0}
C {lab_pin.sym} 820 1200 0 0 {name=l104 lab=vss}
T {gate switches, off units grounded} 840 1150 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 1200 0 0 {name=MPT0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 1170 0 0 {name=l105 lab=rg0r}
C {lab_pin.sym} 970 1230 0 0 {name=l106 lab=vb}
C {lab_pin.sym} 930 1200 0 0 {name=l107 lab=wr0b}
C {lab_pin.sym} 970 1200 0 0 {name=l108 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MN40 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l109 lab=rg0r}
C {lab_pin.sym} 1220 1230 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 1180 1200 0 0 {name=l111 lab=wr0b}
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
T {replica units off at range high, split as the filter device} 40 2750 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MN1r l=2u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l1001 lab=rd}
C {lab_pin.sym} 20 2830 0 0 {name=l1002 lab=vss}
C {lab_pin.sym} -20 2800 0 0 {name=l1003 lab=rgr}
C {lab_pin.sym} 20 2800 0 0 {name=l1004 lab=vss}
T {half unit at range high: two units in series, as in the filter} 440 2750 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2800 0 0 {name=MN1h l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2770 0 0 {name=l1005 lab=rd}
C {lab_pin.sym} 420 2830 0 0 {name=l1006 lab=rdh}
C {lab_pin.sym} 380 2800 0 0 {name=l1007 lab=rgh}
C {lab_pin.sym} 420 2800 0 0 {name=l1008 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2920 0 0 {name=MN1hs l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2890 0 0 {name=l1009 lab=rdh}
C {lab_pin.sym} 420 2950 0 0 {name=l1010 lab=vss}
C {lab_pin.sym} 380 2920 0 0 {name=l1011 lab=rgh}
C {lab_pin.sym} 420 2920 0 0 {name=l1012 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2800 0 0 {name=MN10h l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2770 0 0 {name=l1013 lab=rd}
C {lab_pin.sym} 820 2830 0 0 {name=l1014 lab=rd0h}
C {lab_pin.sym} 780 2800 0 0 {name=l1015 lab=rg0h}
C {lab_pin.sym} 820 2800 0 0 {name=l1016 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2920 0 0 {name=MN10hs l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2890 0 0 {name=l1017 lab=rd0h}
C {lab_pin.sym} 820 2950 0 0 {name=l1018 lab=vss}
C {lab_pin.sym} 780 2920 0 0 {name=l1019 lab=rg0h}
C {lab_pin.sym} 820 2920 0 0 {name=l1020 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2800 0 0 {name=MN11r l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 0 {name=l1021 lab=rd}
C {lab_pin.sym} 1220 2830 0 0 {name=l1022 lab=vss}
C {lab_pin.sym} 1180 2800 0 0 {name=l1023 lab=rg1r}
C {lab_pin.sym} 1220 2800 0 0 {name=l1024 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2800 0 0 {name=MN12r l=2u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2770 0 0 {name=l1025 lab=rd}
C {lab_pin.sym} 1620 2830 0 0 {name=l1026 lab=vss}
C {lab_pin.sym} 1580 2800 0 0 {name=l1027 lab=rg2r}
C {lab_pin.sym} 1620 2800 0 0 {name=l1028 lab=vss}
T {range buffers, sized as the width code buffers} 40 3150 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MPIRa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l1029 lab=vdda}
C {lab_pin.sym} 20 3230 0 0 {name=l1030 lab=rngb}
C {lab_pin.sym} -20 3200 0 0 {name=l1031 lab=range}
C {lab_pin.sym} 20 3200 0 0 {name=l1032 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3320 0 0 {name=MNIRa l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3290 0 0 {name=l1033 lab=rngb}
C {lab_pin.sym} 20 3350 0 0 {name=l1034 lab=vss}
C {lab_pin.sym} -20 3320 0 0 {name=l1035 lab=range}
C {lab_pin.sym} 20 3320 0 0 {name=l1036 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3200 0 0 {name=MPIRb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3170 0 0 {name=l1037 lab=vdda}
C {lab_pin.sym} 420 3230 0 0 {name=l1038 lab=rng}
C {lab_pin.sym} 380 3200 0 0 {name=l1039 lab=rngb}
C {lab_pin.sym} 420 3200 0 0 {name=l1040 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3320 0 0 {name=MNIRb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3290 0 0 {name=l1041 lab=rng}
C {lab_pin.sym} 420 3350 0 0 {name=l1042 lab=vss}
C {lab_pin.sym} 380 3320 0 0 {name=l1043 lab=rngb}
C {lab_pin.sym} 420 3320 0 0 {name=l1044 lab=vss}
T {width bit and range, series pmos twice the buffer width} 840 3150 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3200 0 0 {name=MPNwr0a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3170 0 0 {name=l1045 lab=vdda}
C {lab_pin.sym} 820 3230 0 0 {name=l1046 lab=nwr0}
C {lab_pin.sym} 780 3200 0 0 {name=l1047 lab=wb0}
C {lab_pin.sym} 820 3200 0 0 {name=l1048 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 3200 0 0 {name=MPNwr0b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 3170 0 0 {name=l1049 lab=nwr0}
C {lab_pin.sym} 970 3230 0 0 {name=l1050 lab=wr0}
C {lab_pin.sym} 930 3200 0 0 {name=l1051 lab=rng}
C {lab_pin.sym} 970 3200 0 0 {name=l1052 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3320 0 0 {name=MNNwr0a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3290 0 0 {name=l1053 lab=wr0}
C {lab_pin.sym} 820 3350 0 0 {name=l1054 lab=vss}
C {lab_pin.sym} 780 3320 0 0 {name=l1055 lab=wb0}
C {lab_pin.sym} 820 3320 0 0 {name=l1056 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 3320 0 0 {name=MNNwr0b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 3290 0 0 {name=l1057 lab=wr0}
C {lab_pin.sym} 970 3350 0 0 {name=l1058 lab=vss}
C {lab_pin.sym} 930 3320 0 0 {name=l1059 lab=rng}
C {lab_pin.sym} 970 3320 0 0 {name=l1060 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 3200 0 0 {name=MPNwr0c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 0 {name=l1061 lab=vdda}
C {lab_pin.sym} 1220 3230 0 0 {name=l1062 lab=wr0b}
C {lab_pin.sym} 1180 3200 0 0 {name=l1063 lab=wr0}
C {lab_pin.sym} 1220 3200 0 0 {name=l1064 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3320 0 0 {name=MNNwr0c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3290 0 0 {name=l1065 lab=wr0b}
C {lab_pin.sym} 1220 3350 0 0 {name=l1066 lab=vss}
C {lab_pin.sym} 1180 3320 0 0 {name=l1067 lab=wr0}
C {lab_pin.sym} 1220 3320 0 0 {name=l1068 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 3200 0 0 {name=MPNwr1a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 3170 0 0 {name=l1069 lab=vdda}
C {lab_pin.sym} 1620 3230 0 0 {name=l1070 lab=nwr1}
C {lab_pin.sym} 1580 3200 0 0 {name=l1071 lab=wb1}
C {lab_pin.sym} 1620 3200 0 0 {name=l1072 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 3200 0 0 {name=MPNwr1b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 3170 0 0 {name=l1073 lab=nwr1}
C {lab_pin.sym} 1770 3230 0 0 {name=l1074 lab=wr1}
C {lab_pin.sym} 1730 3200 0 0 {name=l1075 lab=rng}
C {lab_pin.sym} 1770 3200 0 0 {name=l1076 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3320 0 0 {name=MNNwr1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3290 0 0 {name=l1077 lab=wr1}
C {lab_pin.sym} 1620 3350 0 0 {name=l1078 lab=vss}
C {lab_pin.sym} 1580 3320 0 0 {name=l1079 lab=wb1}
C {lab_pin.sym} 1620 3320 0 0 {name=l1080 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 3320 0 0 {name=MNNwr1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1770 3290 0 0 {name=l1081 lab=wr1}
C {lab_pin.sym} 1770 3350 0 0 {name=l1082 lab=vss}
C {lab_pin.sym} 1730 3320 0 0 {name=l1083 lab=rng}
C {lab_pin.sym} 1770 3320 0 0 {name=l1084 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 3200 0 0 {name=MPNwr1c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 3170 0 0 {name=l1085 lab=vdda}
C {lab_pin.sym} 2020 3230 0 0 {name=l1086 lab=wr1b}
C {lab_pin.sym} 1980 3200 0 0 {name=l1087 lab=wr1}
C {lab_pin.sym} 2020 3200 0 0 {name=l1088 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3320 0 0 {name=MNNwr1c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3290 0 0 {name=l1089 lab=wr1b}
C {lab_pin.sym} 2020 3350 0 0 {name=l1090 lab=vss}
C {lab_pin.sym} 1980 3320 0 0 {name=l1091 lab=wr1}
C {lab_pin.sym} 2020 3320 0 0 {name=l1092 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 3200 0 0 {name=MPNwr2a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 3170 0 0 {name=l1093 lab=vdda}
C {lab_pin.sym} 2420 3230 0 0 {name=l1094 lab=nwr2}
C {lab_pin.sym} 2380 3200 0 0 {name=l1095 lab=wb2}
C {lab_pin.sym} 2420 3200 0 0 {name=l1096 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 3200 0 0 {name=MPNwr2b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 3170 0 0 {name=l1097 lab=nwr2}
C {lab_pin.sym} 2570 3230 0 0 {name=l1098 lab=wr2}
C {lab_pin.sym} 2530 3200 0 0 {name=l1099 lab=rng}
C {lab_pin.sym} 2570 3200 0 0 {name=l1100 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3320 0 0 {name=MNNwr2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 3290 0 0 {name=l1101 lab=wr2}
C {lab_pin.sym} 2420 3350 0 0 {name=l1102 lab=vss}
C {lab_pin.sym} 2380 3320 0 0 {name=l1103 lab=wb2}
C {lab_pin.sym} 2420 3320 0 0 {name=l1104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 3320 0 0 {name=MNNwr2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2570 3290 0 0 {name=l1105 lab=wr2}
C {lab_pin.sym} 2570 3350 0 0 {name=l1106 lab=vss}
C {lab_pin.sym} 2530 3320 0 0 {name=l1107 lab=rng}
C {lab_pin.sym} 2570 3320 0 0 {name=l1108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3200 0 0 {name=MPNwr2c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 3170 0 0 {name=l1109 lab=vdda}
C {lab_pin.sym} 2820 3230 0 0 {name=l1110 lab=wr2b}
C {lab_pin.sym} 2780 3200 0 0 {name=l1111 lab=wr2}
C {lab_pin.sym} 2820 3200 0 0 {name=l1112 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 3320 0 0 {name=MNNwr2c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 3290 0 0 {name=l1113 lab=wr2b}
C {lab_pin.sym} 2820 3350 0 0 {name=l1114 lab=vss}
C {lab_pin.sym} 2780 3320 0 0 {name=l1115 lab=wr2}
C {lab_pin.sym} 2820 3320 0 0 {name=l1116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 3200 0 0 {name=MPNwh0a l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 3170 0 0 {name=l1117 lab=vdda}
C {lab_pin.sym} 3220 3230 0 0 {name=l1118 lab=nwh0}
C {lab_pin.sym} 3180 3200 0 0 {name=l1119 lab=wb0}
C {lab_pin.sym} 3220 3200 0 0 {name=l1120 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 3350 3200 0 0 {name=MPNwh0b l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3370 3170 0 0 {name=l1121 lab=nwh0}
C {lab_pin.sym} 3370 3230 0 0 {name=l1122 lab=wh0}
C {lab_pin.sym} 3330 3200 0 0 {name=l1123 lab=rngb}
C {lab_pin.sym} 3370 3200 0 0 {name=l1124 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 3320 0 0 {name=MNNwh0a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 3290 0 0 {name=l1125 lab=wh0}
C {lab_pin.sym} 3220 3350 0 0 {name=l1126 lab=vss}
C {lab_pin.sym} 3180 3320 0 0 {name=l1127 lab=wb0}
C {lab_pin.sym} 3220 3320 0 0 {name=l1128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3350 3320 0 0 {name=MNNwh0b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3370 3290 0 0 {name=l1129 lab=wh0}
C {lab_pin.sym} 3370 3350 0 0 {name=l1130 lab=vss}
C {lab_pin.sym} 3330 3320 0 0 {name=l1131 lab=rngb}
C {lab_pin.sym} 3370 3320 0 0 {name=l1132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 3200 0 0 {name=MPNwh0c l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 3170 0 0 {name=l1133 lab=vdda}
C {lab_pin.sym} 3620 3230 0 0 {name=l1134 lab=wh0b}
C {lab_pin.sym} 3580 3200 0 0 {name=l1135 lab=wh0}
C {lab_pin.sym} 3620 3200 0 0 {name=l1136 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 3320 0 0 {name=MNNwh0c l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 3290 0 0 {name=l1137 lab=wh0b}
C {lab_pin.sym} 3620 3350 0 0 {name=l1138 lab=vss}
C {lab_pin.sym} 3580 3320 0 0 {name=l1139 lab=wh0}
C {lab_pin.sym} 3620 3320 0 0 {name=l1140 lab=vss}
T {gate switches, off units grounded} 40 3550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3600 0 0 {name=MNTrgr l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l1141 lab=vb}
C {lab_pin.sym} 20 3630 0 0 {name=l1142 lab=rgr}
C {lab_pin.sym} -20 3600 0 0 {name=l1143 lab=rngb}
C {lab_pin.sym} 20 3600 0 0 {name=l1144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 3600 0 0 {name=MPTrgr l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 3570 0 0 {name=l1145 lab=vb}
C {lab_pin.sym} 170 3630 0 0 {name=l1146 lab=rgr}
C {lab_pin.sym} 130 3600 0 0 {name=l1147 lab=rng}
C {lab_pin.sym} 170 3600 0 0 {name=l1148 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3600 0 0 {name=MNGrgr l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3570 0 0 {name=l1149 lab=rgr}
C {lab_pin.sym} 320 3630 0 0 {name=l1150 lab=vss}
C {lab_pin.sym} 280 3600 0 0 {name=l1151 lab=rng}
C {lab_pin.sym} 320 3600 0 0 {name=l1152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3600 0 0 {name=MNTrgh l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3570 0 0 {name=l1153 lab=vb}
C {lab_pin.sym} 620 3630 0 0 {name=l1154 lab=rgh}
C {lab_pin.sym} 580 3600 0 0 {name=l1155 lab=rng}
C {lab_pin.sym} 620 3600 0 0 {name=l1156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 3600 0 0 {name=MPTrgh l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 770 3570 0 0 {name=l1157 lab=vb}
C {lab_pin.sym} 770 3630 0 0 {name=l1158 lab=rgh}
C {lab_pin.sym} 730 3600 0 0 {name=l1159 lab=rngb}
C {lab_pin.sym} 770 3600 0 0 {name=l1160 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3600 0 0 {name=MNGrgh l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3570 0 0 {name=l1161 lab=rgh}
C {lab_pin.sym} 920 3630 0 0 {name=l1162 lab=vss}
C {lab_pin.sym} 880 3600 0 0 {name=l1163 lab=rngb}
C {lab_pin.sym} 920 3600 0 0 {name=l1164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3600 0 0 {name=MNTrg0h l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3570 0 0 {name=l1165 lab=vb}
C {lab_pin.sym} 1220 3630 0 0 {name=l1166 lab=rg0h}
C {lab_pin.sym} 1180 3600 0 0 {name=l1167 lab=wh0}
C {lab_pin.sym} 1220 3600 0 0 {name=l1168 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 3600 0 0 {name=MPTrg0h l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 3570 0 0 {name=l1169 lab=vb}
C {lab_pin.sym} 1370 3630 0 0 {name=l1170 lab=rg0h}
C {lab_pin.sym} 1330 3600 0 0 {name=l1171 lab=wh0b}
C {lab_pin.sym} 1370 3600 0 0 {name=l1172 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 3600 0 0 {name=MNGrg0h l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 3570 0 0 {name=l1173 lab=rg0h}
C {lab_pin.sym} 1520 3630 0 0 {name=l1174 lab=vss}
C {lab_pin.sym} 1480 3600 0 0 {name=l1175 lab=wh0b}
C {lab_pin.sym} 1520 3600 0 0 {name=l1176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 3600 0 0 {name=MNTrg1r l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3570 0 0 {name=l1177 lab=vb}
C {lab_pin.sym} 1820 3630 0 0 {name=l1178 lab=rg1r}
C {lab_pin.sym} 1780 3600 0 0 {name=l1179 lab=wr1}
C {lab_pin.sym} 1820 3600 0 0 {name=l1180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 3600 0 0 {name=MPTrg1r l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1970 3570 0 0 {name=l1181 lab=vb}
C {lab_pin.sym} 1970 3630 0 0 {name=l1182 lab=rg1r}
C {lab_pin.sym} 1930 3600 0 0 {name=l1183 lab=wr1b}
C {lab_pin.sym} 1970 3600 0 0 {name=l1184 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 3600 0 0 {name=MNGrg1r l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3570 0 0 {name=l1185 lab=rg1r}
C {lab_pin.sym} 2120 3630 0 0 {name=l1186 lab=vss}
C {lab_pin.sym} 2080 3600 0 0 {name=l1187 lab=wr1b}
C {lab_pin.sym} 2120 3600 0 0 {name=l1188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 3600 0 0 {name=MNTrg2r l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 3570 0 0 {name=l1189 lab=vb}
C {lab_pin.sym} 2420 3630 0 0 {name=l1190 lab=rg2r}
C {lab_pin.sym} 2380 3600 0 0 {name=l1191 lab=wr2}
C {lab_pin.sym} 2420 3600 0 0 {name=l1192 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 3600 0 0 {name=MPTrg2r l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2570 3570 0 0 {name=l1193 lab=vb}
C {lab_pin.sym} 2570 3630 0 0 {name=l1194 lab=rg2r}
C {lab_pin.sym} 2530 3600 0 0 {name=l1195 lab=wr2b}
C {lab_pin.sym} 2570 3600 0 0 {name=l1196 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 3600 0 0 {name=MNGrg2r l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 3570 0 0 {name=l1197 lab=rg2r}
C {lab_pin.sym} 2720 3630 0 0 {name=l1198 lab=vss}
C {lab_pin.sym} 2680 3600 0 0 {name=l1199 lab=wr2b}
C {lab_pin.sym} 2720 3600 0 0 {name=l1200 lab=vss}
