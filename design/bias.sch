v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vbcode[5:0]}
C {opin.sym} -400 80 0 0 {name=p3 lab=vb}
C {opin.sym} -400 120 0 0 {name=p4 lab=vref}
C {opin.sym} -400 160 0 0 {name=p5 lab=ibias[4:0]}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {enable inverter, minimum size} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=vn}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=vp}
C {lab_pin.sym} 620 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vdd}
T {long pmos mirror, 5 uA a leg} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l13 lab=vp}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=vp}
C {lab_pin.sym} 920 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M5 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=vn}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=vn}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {weak inversion, so the drop on R1 is PTAT} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M6 l=1u w=40u ng=4 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vp}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=vn}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=rs}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {K = 8} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R1 w=0.5e-6 l=27.00e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 0 {name=l25 lab=rs}
C {lab_pin.sym} 1800 30 0 0 {name=l26 lab=vss}
T {sets 5 uA} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M7 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l27 lab=start}
C {lab_pin.sym} 2080 0 0 0 {name=l28 lab=enb}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l30 lab=vdd}
T {weak pull-up, below 1 uA} 2140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M8 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l31 lab=start}
C {lab_pin.sym} -20 250 0 0 {name=l32 lab=vn}
C {lab_pin.sym} 20 280 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 250 0 0 {name=l34 lab=vss}
T {copy of M5 overrides M7 once running} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l35 lab=vp}
C {lab_pin.sym} 280 250 0 0 {name=l36 lab=start}
C {lab_pin.sym} 320 280 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 320 250 0 0 {name=l38 lab=vss}
T {start-up kick on the pmos gates} 340 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l39 lab=start}
C {lab_pin.sym} 580 250 0 0 {name=l40 lab=enb}
C {lab_pin.sym} 620 280 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 620 250 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 280 0 0 {name=l43 lab=vp}
C {lab_pin.sym} 880 250 0 0 {name=l44 lab=en}
C {lab_pin.sym} 920 220 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 920 250 0 0 {name=l46 lab=vdd}
T {disable clamps} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 250 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 220 0 0 {name=l47 lab=vn}
C {lab_pin.sym} 1180 250 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 1220 280 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 1220 250 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 280 0 0 {name=l51 lab=vi}
C {lab_pin.sym} 1480 250 0 0 {name=l52 lab=en}
C {lab_pin.sym} 1520 220 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1520 250 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=M14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 0 {name=l55 lab=vg}
C {lab_pin.sym} 1780 250 0 0 {name=l56 lab=enb}
C {lab_pin.sym} 1820 280 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1820 250 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 250 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 220 0 0 {name=l59 lab=vb}
C {lab_pin.sym} 2080 250 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 2120 280 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2120 250 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l63 lab=vref}
C {lab_pin.sym} -20 500 0 0 {name=l64 lab=enb}
C {lab_pin.sym} 20 530 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 20 500 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=M17 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 530 0 0 {name=l67 lab=vref}
C {lab_pin.sym} 280 500 0 0 {name=l68 lab=vp}
C {lab_pin.sym} 320 470 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 320 500 0 0 {name=l70 lab=vdd}
T {reference leg, copy of M3} 340 540 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=R2 w=0.5e-6 l=12.80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 470 0 0 {name=l71 lab=vref}
C {lab_pin.sym} 600 530 0 0 {name=l72 lab=vx}
T {PTAT part of vref} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=M18 l=1.00u w=80.00u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 530 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 880 500 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 920 470 0 0 {name=l75 lab=vx}
C {lab_pin.sym} 920 500 0 0 {name=l76 lab=vx}
T {one wide finger, VSG sets most of vref with a small negative TC that centers slow and fast} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=M19 l=1u w=40u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l77 lab=tail}
C {lab_pin.sym} 1180 500 0 0 {name=l78 lab=vn}
C {lab_pin.sym} 1220 530 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1220 500 0 0 {name=l80 lab=vss}
T {amplifier tail, 5 uA} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=M20 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l81 lab=va}
C {lab_pin.sym} 1480 500 0 0 {name=l82 lab=vref}
C {lab_pin.sym} 1520 530 0 0 {name=l83 lab=tail}
C {lab_pin.sym} 1520 500 0 0 {name=l84 lab=vss}
T {input pair} 1540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=M21 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l85 lab=vg}
C {lab_pin.sym} 1780 500 0 0 {name=l86 lab=vr}
C {lab_pin.sym} 1820 530 0 0 {name=l87 lab=tail}
C {lab_pin.sym} 1820 500 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 500 0 0 {name=M22 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 530 0 0 {name=l89 lab=va}
C {lab_pin.sym} 2080 500 0 0 {name=l90 lab=va}
C {lab_pin.sym} 2120 470 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 2120 500 0 0 {name=l92 lab=vdd}
T {load mirror} 2140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 750 0 0 {name=M23 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 780 0 0 {name=l93 lab=vg}
C {lab_pin.sym} -20 750 0 0 {name=l94 lab=va}
C {lab_pin.sym} 20 720 0 0 {name=l95 lab=vdd}
C {lab_pin.sym} 20 750 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 300 750 0 0 {name=C1 w=20e-6 l=20e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 300 720 0 0 {name=l97 lab=vg}
C {lab_pin.sym} 300 780 0 0 {name=l98 lab=vss}
T {dominant pole of the V-to-I loop} 340 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=M24 l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l99 lab=vi}
C {lab_pin.sym} 580 750 0 0 {name=l100 lab=vg}
C {lab_pin.sym} 620 780 0 0 {name=l101 lab=vr}
C {lab_pin.sym} 620 750 0 0 {name=l102 lab=vss}
T {follower, 10 uA} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 750 0 0 {name=R3 w=0.5e-6 l=116.50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 720 0 0 {name=l103 lab=vr}
C {lab_pin.sym} 900 780 0 0 {name=l104 lab=vss}
T {vref over 60 k, 10 uA} 940 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 750 0 0 {name=M25 l=1u w=4u ng=1 m=5 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 780 0 0 {name=l105 lab=vi}
C {lab_pin.sym} 1180 750 0 0 {name=l106 lab=vi}
C {lab_pin.sym} 1220 720 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1220 750 0 0 {name=l108 lab=vdd}
T {mirror unit 4u/1u, 2 uA} 1240 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 750 0 0 {name=M26 l=1u w=4u ng=1 m=25 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 780 0 0 {name=l109 lab=ibias[0]}
C {lab_pin.sym} 1480 750 0 0 {name=l110 lab=vi}
C {lab_pin.sym} 1520 720 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 1520 750 0 0 {name=l112 lab=vdd}
T {50 uA outputs} 1540 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 750 0 0 {name=C2 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 1800 720 0 0 {name=l113 lab=ibias[0]}
C {lab_pin.sym} 1800 780 0 0 {name=l114 lab=vss}
T {wire, 300 um est.} 1840 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 750 0 0 {name=M27 l=1u w=4u ng=1 m=25 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 780 0 0 {name=l115 lab=ibias[1]}
C {lab_pin.sym} 2080 750 0 0 {name=l116 lab=vi}
C {lab_pin.sym} 2120 720 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2120 750 0 0 {name=l118 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=C3 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 0 970 0 0 {name=l119 lab=ibias[1]}
C {lab_pin.sym} 0 1030 0 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1000 0 0 {name=M28 l=1u w=4u ng=1 m=25 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1030 0 0 {name=l121 lab=ibias[2]}
C {lab_pin.sym} 280 1000 0 0 {name=l122 lab=vi}
C {lab_pin.sym} 320 970 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 320 1000 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=C4 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l125 lab=ibias[2]}
C {lab_pin.sym} 600 1030 0 0 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=M29 l=1u w=4u ng=1 m=25 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1030 0 0 {name=l127 lab=ibias[3]}
C {lab_pin.sym} 880 1000 0 0 {name=l128 lab=vi}
C {lab_pin.sym} 920 970 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 920 1000 0 0 {name=l130 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1200 1000 0 0 {name=C5 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l131 lab=ibias[3]}
C {lab_pin.sym} 1200 1030 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1000 0 0 {name=M30 l=1u w=4u ng=1 m=25 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 0 {name=l133 lab=ibias[4]}
C {lab_pin.sym} 1480 1000 0 0 {name=l134 lab=vi}
C {lab_pin.sym} 1520 970 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 1520 1000 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1800 1000 0 0 {name=C6 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 1800 970 0 0 {name=l137 lab=ibias[4]}
C {lab_pin.sym} 1800 1030 0 0 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1000 0 0 {name=M31 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 0 {name=l139 lab=vb}
C {lab_pin.sym} 2080 1000 0 0 {name=l140 lab=vi}
C {lab_pin.sym} 2120 970 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 2120 1000 0 0 {name=l142 lab=vdd}
T {DAC current, 2 uA} 2140 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1250 0 0 {name=R4 w=0.5e-6 l=178.05e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1220 0 0 {name=l143 lab=vb}
C {lab_pin.sym} 0 1280 0 0 {name=l144 lab=s5}
T {binary segments, 2.8 k per LSB} 40 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1250 0 0 {name=M32 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 0 {name=l145 lab=vb}
C {lab_pin.sym} 280 1250 0 0 {name=l146 lab=bitb5}
C {lab_pin.sym} 320 1280 0 0 {name=l147 lab=s5}
C {lab_pin.sym} 320 1250 0 0 {name=l148 lab=vss}
T {bypass gates, wide so DNL stays near 0.1 LSB} 340 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1250 0 0 {name=M33 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1280 0 0 {name=l149 lab=s5}
C {lab_pin.sym} 580 1250 0 0 {name=l150 lab=vbcode[5]}
C {lab_pin.sym} 620 1220 0 0 {name=l151 lab=vb}
C {lab_pin.sym} 620 1250 0 0 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1250 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1280 0 0 {name=l153 lab=bitb5}
C {lab_pin.sym} 880 1250 0 0 {name=l154 lab=vbcode[5]}
C {lab_pin.sym} 920 1220 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 920 1250 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1250 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1220 0 0 {name=l157 lab=bitb5}
C {lab_pin.sym} 1180 1250 0 0 {name=l158 lab=vbcode[5]}
C {lab_pin.sym} 1220 1280 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 1220 1250 0 0 {name=l160 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 1250 0 0 {name=R5 w=0.5e-6 l=88.89e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1220 0 0 {name=l161 lab=s5}
C {lab_pin.sym} 1500 1280 0 0 {name=l162 lab=s4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1250 0 0 {name=M34 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1220 0 0 {name=l163 lab=s5}
C {lab_pin.sym} 1780 1250 0 0 {name=l164 lab=bitb4}
C {lab_pin.sym} 1820 1280 0 0 {name=l165 lab=s4}
C {lab_pin.sym} 1820 1250 0 0 {name=l166 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1250 0 0 {name=M35 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1280 0 0 {name=l167 lab=s4}
C {lab_pin.sym} 2080 1250 0 0 {name=l168 lab=vbcode[4]}
C {lab_pin.sym} 2120 1220 0 0 {name=l169 lab=s5}
C {lab_pin.sym} 2120 1250 0 0 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l171 lab=bitb4}
C {lab_pin.sym} -20 1500 0 0 {name=l172 lab=vbcode[4]}
C {lab_pin.sym} 20 1470 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 20 1500 0 0 {name=l174 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=M47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1470 0 0 {name=l175 lab=bitb4}
C {lab_pin.sym} 280 1500 0 0 {name=l176 lab=vbcode[4]}
C {lab_pin.sym} 320 1530 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 320 1500 0 0 {name=l178 lab=vss}
C {sg13g2_pr/rppd.sym} 600 1500 0 0 {name=R6 w=0.5e-6 l=44.31e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1470 0 0 {name=l179 lab=s4}
C {lab_pin.sym} 600 1530 0 0 {name=l180 lab=s3}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=M36 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 0 {name=l181 lab=s4}
C {lab_pin.sym} 880 1500 0 0 {name=l182 lab=bitb3}
C {lab_pin.sym} 920 1530 0 0 {name=l183 lab=s3}
C {lab_pin.sym} 920 1500 0 0 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=M37 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 0 {name=l185 lab=s3}
C {lab_pin.sym} 1180 1500 0 0 {name=l186 lab=vbcode[3]}
C {lab_pin.sym} 1220 1470 0 0 {name=l187 lab=s4}
C {lab_pin.sym} 1220 1500 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 0 {name=l189 lab=bitb3}
C {lab_pin.sym} 1480 1500 0 0 {name=l190 lab=vbcode[3]}
C {lab_pin.sym} 1520 1470 0 0 {name=l191 lab=vdd}
C {lab_pin.sym} 1520 1500 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=M49 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 0 {name=l193 lab=bitb3}
C {lab_pin.sym} 1780 1500 0 0 {name=l194 lab=vbcode[3]}
C {lab_pin.sym} 1820 1530 0 0 {name=l195 lab=vss}
C {lab_pin.sym} 1820 1500 0 0 {name=l196 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 1500 0 0 {name=R7 w=0.5e-6 l=22.02e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1470 0 0 {name=l197 lab=s3}
C {lab_pin.sym} 2100 1530 0 0 {name=l198 lab=s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1750 0 0 {name=M38 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1720 0 0 {name=l199 lab=s3}
C {lab_pin.sym} -20 1750 0 0 {name=l200 lab=bitb2}
C {lab_pin.sym} 20 1780 0 0 {name=l201 lab=s2}
C {lab_pin.sym} 20 1750 0 0 {name=l202 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1750 0 0 {name=M39 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1780 0 0 {name=l203 lab=s2}
C {lab_pin.sym} 280 1750 0 0 {name=l204 lab=vbcode[2]}
C {lab_pin.sym} 320 1720 0 0 {name=l205 lab=s3}
C {lab_pin.sym} 320 1750 0 0 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1750 0 0 {name=M50 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1780 0 0 {name=l207 lab=bitb2}
C {lab_pin.sym} 580 1750 0 0 {name=l208 lab=vbcode[2]}
C {lab_pin.sym} 620 1720 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 620 1750 0 0 {name=l210 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1750 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1720 0 0 {name=l211 lab=bitb2}
C {lab_pin.sym} 880 1750 0 0 {name=l212 lab=vbcode[2]}
C {lab_pin.sym} 920 1780 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 920 1750 0 0 {name=l214 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 1750 0 0 {name=R8 w=0.5e-6 l=10.87e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1720 0 0 {name=l215 lab=s2}
C {lab_pin.sym} 1200 1780 0 0 {name=l216 lab=s1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1750 0 0 {name=M40 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1720 0 0 {name=l217 lab=s2}
C {lab_pin.sym} 1480 1750 0 0 {name=l218 lab=bitb1}
C {lab_pin.sym} 1520 1780 0 0 {name=l219 lab=s1}
C {lab_pin.sym} 1520 1750 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1750 0 0 {name=M41 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1780 0 0 {name=l221 lab=s1}
C {lab_pin.sym} 1780 1750 0 0 {name=l222 lab=vbcode[1]}
C {lab_pin.sym} 1820 1720 0 0 {name=l223 lab=s2}
C {lab_pin.sym} 1820 1750 0 0 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1750 0 0 {name=M52 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1780 0 0 {name=l225 lab=bitb1}
C {lab_pin.sym} 2080 1750 0 0 {name=l226 lab=vbcode[1]}
C {lab_pin.sym} 2120 1720 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 2120 1750 0 0 {name=l228 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=M53 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l229 lab=bitb1}
C {lab_pin.sym} -20 2000 0 0 {name=l230 lab=vbcode[1]}
C {lab_pin.sym} 20 2030 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 20 2000 0 0 {name=l232 lab=vss}
C {sg13g2_pr/rppd.sym} 300 2000 0 0 {name=R9 w=0.5e-6 l=5.30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1970 0 0 {name=l233 lab=s1}
C {lab_pin.sym} 300 2030 0 0 {name=l234 lab=s0}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2000 0 0 {name=M42 l=0.13u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1970 0 0 {name=l235 lab=s1}
C {lab_pin.sym} 580 2000 0 0 {name=l236 lab=bitb0}
C {lab_pin.sym} 620 2030 0 0 {name=l237 lab=s0}
C {lab_pin.sym} 620 2000 0 0 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2000 0 0 {name=M43 l=0.13u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2030 0 0 {name=l239 lab=s0}
C {lab_pin.sym} 880 2000 0 0 {name=l240 lab=vbcode[0]}
C {lab_pin.sym} 920 1970 0 0 {name=l241 lab=s1}
C {lab_pin.sym} 920 2000 0 0 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=M54 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2030 0 0 {name=l243 lab=bitb0}
C {lab_pin.sym} 1180 2000 0 0 {name=l244 lab=vbcode[0]}
C {lab_pin.sym} 1220 1970 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 1220 2000 0 0 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2000 0 0 {name=M55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1970 0 0 {name=l247 lab=bitb0}
C {lab_pin.sym} 1480 2000 0 0 {name=l248 lab=vbcode[0]}
C {lab_pin.sym} 1520 2030 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 1520 2000 0 0 {name=l250 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 2000 0 0 {name=R10 w=0.5e-6 l=95.00e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1970 0 0 {name=l251 lab=s0}
C {lab_pin.sym} 1800 2030 0 0 {name=l252 lab=vt}
T {offset, code 0 at 0.10 V} 1840 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2000 0 0 {name=M56 l=2u w=0.15u ng=1 m=120 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1970 0 0 {name=l253 lab=vt}
C {lab_pin.sym} 2080 2000 0 0 {name=l254 lab=vt}
C {lab_pin.sym} 2120 2030 0 0 {name=l255 lab=vss}
C {lab_pin.sym} 2120 2000 0 0 {name=l256 lab=vss}
T {V_T replica of the 0.15u/2u filter unit, 120 units at 2 uA sit at VGS = vth} 2140 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 2250 0 0 {name=C7 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 0 2220 0 0 {name=l257 lab=vb}
C {lab_pin.sym} 0 2280 0 0 {name=l258 lab=vss}
T {wire, 200 um est.} 40 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 2250 0 0 {name=C8 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 300 2220 0 0 {name=l259 lab=vref}
C {lab_pin.sym} 300 2280 0 0 {name=l260 lab=vss}
T {wire, 200 um est.} 340 2290 0 0 0.2 0.2 {}
