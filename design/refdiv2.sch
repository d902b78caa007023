v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ref}
C {opin.sym} -400 -360 0 0 {name=p2 lab=clk100}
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
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=ref}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN1a l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=an1}
C {lab_pin.sym} 620 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=qa}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP3a l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 920 30 0 0 {name=l14 lab=an2}
C {lab_pin.sym} 880 0 0 0 {name=l15 lab=ref}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN2a l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=an2}
C {lab_pin.sym} 1220 30 0 0 {name=l18 lab=am2}
C {lab_pin.sym} 1180 0 0 0 {name=l19 lab=an1}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MN3a l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=am2}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=ref}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MP4a l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1820 30 0 0 {name=l26 lab=qa}
C {lab_pin.sym} 1780 0 0 0 {name=l27 lab=an2}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MN4a l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=qa}
C {lab_pin.sym} 2120 30 0 0 {name=l30 lab=am3}
C {lab_pin.sym} 2080 0 0 0 {name=l31 lab=ref}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MN5a l=0.26u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l33 lab=am3}
C {lab_pin.sym} 2420 30 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l35 lab=an2}
C {lab_pin.sym} 2420 0 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 220 0 0 {name=MPb1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 190 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l38 lab=qab}
C {lab_pin.sym} -20 220 0 0 {name=l39 lab=qa}
C {lab_pin.sym} 20 220 0 0 {name=l40 lab=vdd}
T {buffer: small load on dynamic qa} 40 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 220 0 0 {name=MNb1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 190 0 0 {name=l41 lab=qab}
C {lab_pin.sym} 320 250 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 280 220 0 0 {name=l43 lab=qa}
C {lab_pin.sym} 320 220 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 220 0 0 {name=MPb2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 190 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 620 250 0 0 {name=l46 lab=clk100}
C {lab_pin.sym} 580 220 0 0 {name=l47 lab=qab}
C {lab_pin.sym} 620 220 0 0 {name=l48 lab=vdd}
T {driver: 10 fF logic load} 640 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 220 0 0 {name=MNb2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 190 0 0 {name=l49 lab=clk100}
C {lab_pin.sym} 920 250 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 880 220 0 0 {name=l51 lab=qab}
C {lab_pin.sym} 920 220 0 0 {name=l52 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 220 0 0 {name=Cw1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 190 0 0 {name=l53 lab=clk100}
C {lab_pin.sym} 1200 250 0 0 {name=l54 lab=vss}
T {wire, 30 um est.} 1240 160 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 220 0 0 {name=Cw2 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 1500 190 0 0 {name=l55 lab=qa}
C {lab_pin.sym} 1500 250 0 0 {name=l56 lab=vss}
T {wire, 5 um est.} 1540 160 0 0 0 0.2 0.2 {}
