v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=fb}
C {opin.sym} -400 -360 0 0 {name=p2 lab=fbq}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1a l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=ap1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=qa}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {tspc core: twice minimum length, 200 MHz allows it} 40 -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2a l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=ap1}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=an1}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=fb}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN1a l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=an1}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=qa}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP3a l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=an2}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=fb}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN2a l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=an2}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=am2}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=an1}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN3a l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=am2}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=fb}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP4a l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1820 30 0 0 {name=l26 lab=qa}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=an2}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MN4a l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=qa}
C {lab_pin.sym} 2120 30 0 0 {name=l30 lab=am3}
C {lab_pin.sym} 2080 0 0 0 {name=l31 lab=fb}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MN5a l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l33 lab=am3}
C {lab_pin.sym} 2420 30 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l35 lab=an2}
C {lab_pin.sym} 2420 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPb1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l38 lab=clkb}
C {lab_pin.sym} -20 220 0 0 {name=l39 lab=qa}
C {lab_pin.sym} 20 220 0 0 {name=l40 lab=vdd}
T {buffer: clock of second stage} 40 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=MNb1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 0 {name=l41 lab=clkb}
C {lab_pin.sym} 320 250 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 280 220 0 0 {name=l43 lab=qa}
C {lab_pin.sym} 320 220 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=MP1b l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 620 250 0 0 {name=l46 lab=bp1}
C {lab_pin.sym} 580 220 0 0 {name=l47 lab=qb}
C {lab_pin.sym} 620 220 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 220 0 0 {name=MP2b l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 0 {name=l49 lab=bp1}
C {lab_pin.sym} 920 250 0 0 {name=l50 lab=bn1}
C {lab_pin.sym} 880 220 0 0 {name=l51 lab=clkb}
C {lab_pin.sym} 920 220 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 220 0 0 {name=MN1b l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 190 0 0 {name=l53 lab=bn1}
C {lab_pin.sym} 1220 250 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1180 220 0 0 {name=l55 lab=qb}
C {lab_pin.sym} 1220 220 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 220 0 0 {name=MP3b l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 190 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1520 250 0 0 {name=l58 lab=bn2}
C {lab_pin.sym} 1480 220 0 0 {name=l59 lab=clkb}
C {lab_pin.sym} 1520 220 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 220 0 0 {name=MN2b l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 190 0 0 {name=l61 lab=bn2}
C {lab_pin.sym} 1820 250 0 0 {name=l62 lab=bm2}
C {lab_pin.sym} 1780 220 0 0 {name=l63 lab=bn1}
C {lab_pin.sym} 1820 220 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 220 0 0 {name=MN3b l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 190 0 0 {name=l65 lab=bm2}
C {lab_pin.sym} 2120 250 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 2080 220 0 0 {name=l67 lab=clkb}
C {lab_pin.sym} 2120 220 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 220 0 0 {name=MP4b l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 190 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 2420 250 0 0 {name=l70 lab=qb}
C {lab_pin.sym} 2380 220 0 0 {name=l71 lab=bn2}
C {lab_pin.sym} 2420 220 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=MN4b l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l73 lab=qb}
C {lab_pin.sym} 20 470 0 0 {name=l74 lab=bm3}
C {lab_pin.sym} -20 440 0 0 {name=l75 lab=clkb}
C {lab_pin.sym} 20 440 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 440 0 0 {name=MN5b l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 410 0 0 {name=l77 lab=bm3}
C {lab_pin.sym} 320 470 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 280 440 0 0 {name=l79 lab=bn2}
C {lab_pin.sym} 320 440 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 440 0 0 {name=MPb2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 410 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 620 470 0 0 {name=l82 lab=qbb}
C {lab_pin.sym} 580 440 0 0 {name=l83 lab=qb}
C {lab_pin.sym} 620 440 0 0 {name=l84 lab=vdd}
T {buffer: small load on dynamic qb} 640 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 440 0 0 {name=MNb2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 410 0 0 {name=l85 lab=qbb}
C {lab_pin.sym} 920 470 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 880 440 0 0 {name=l87 lab=qb}
C {lab_pin.sym} 920 440 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 440 0 0 {name=MPb3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 410 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1220 470 0 0 {name=l90 lab=fbq}
C {lab_pin.sym} 1180 440 0 0 {name=l91 lab=qbb}
C {lab_pin.sym} 1220 440 0 0 {name=l92 lab=vdd}
T {driver: 10 fF logic load} 1240 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 440 0 0 {name=MNb3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 410 0 0 {name=l93 lab=fbq}
C {lab_pin.sym} 1520 470 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 1480 440 0 0 {name=l95 lab=qbb}
C {lab_pin.sym} 1520 440 0 0 {name=l96 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 440 0 0 {name=Cw1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1800 410 0 0 {name=l97 lab=fbq}
C {lab_pin.sym} 1800 470 0 0 {name=l98 lab=vss}
T {wire, 30 um est.} 1840 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 440 0 0 {name=Cw2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2100 410 0 0 {name=l99 lab=qa}
C {lab_pin.sym} 2100 470 0 0 {name=l100 lab=vss}
T {wire, 5 um est.} 2140 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 440 0 0 {name=Cw3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 410 0 0 {name=l101 lab=clkb}
C {lab_pin.sym} 2400 470 0 0 {name=l102 lab=vss}
T {wire, 10 um est.} 2440 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 660 0 0 {name=Cw4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 0 630 0 0 {name=l103 lab=qb}
C {lab_pin.sym} 0 690 0 0 {name=l104 lab=vss}
T {wire, 5 um est.} 40 600 0 0 0 0.2 0.2 {}
