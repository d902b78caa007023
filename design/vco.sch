v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -800 -400 0 0 {name=p1 lab=en}
C {ipin.sym} -800 -360 0 0 {name=p2 lab=vtune}
C {ipin.sym} -800 -320 0 0 {name=p3 lab=band[5:0]}
C {iopin.sym} -800 -280 0 0 {name=p4 lab=tankp}
C {iopin.sym} -800 -240 0 0 {name=p5 lab=tankn}
C {iopin.sym} -800 -200 0 0 {name=p6 lab=ibias}
C {iopin.sym} -800 -160 0 0 {name=p7 lab=vdda}
C {iopin.sym} -800 -120 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=180u ng=90 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 -270 0 0 {name=l2 sig_type=std_logic lab=tankp}
C {lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=gp1}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {pmos pair, 180 um: about half the start gm; its gates sit at vbp from the common-mode loop} 60 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M2 l=0.13u w=180u ng=90 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 -270 0 0 {name=l6 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 280 -300 0 0 {name=l7 sig_type=std_logic lab=gp2}
C {lab_pin.sym} 320 -300 0 0 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M3 l=0.13u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l9 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 20 -70 0 0 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -100 0 0 {name=l11 sig_type=std_logic lab=gn1}
C {lab_pin.sym} 20 -100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {nmos pair, 80 um: gates at vbn, so the stack needs a VGS and the tail's drop, not both thresholds} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M4 l=0.13u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l13 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 320 -70 0 0 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 -100 0 0 {name=l15 sig_type=std_logic lab=gn2}
C {lab_pin.sym} 320 -100 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M5 l=0.5u w=240u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 130 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l19 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {tail: 60 x the diode, 2.2 mA at slow and 2.9 mA at fast} 60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 70 0 0 {name=l21 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -280 130 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 100 0 0 {name=l23 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -280 100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {ibias diode, 50 uA} -240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 270 0 0 {name=l25 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -280 330 0 0 {name=l26 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -320 300 0 0 {name=l27 sig_type=std_logic lab=en}
C {lab_pin.sym} -280 300 0 0 {name=l28 sig_type=std_logic lab=vss}
T {enable pass, also the gate filter resistor} -240 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l29 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 330 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l31 sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {off clamp for the tail} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=C1 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l33 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 300 330 0 0 {name=l34 sig_type=std_logic lab=vss}
T {tail gate filter, 0.5 pF} 320 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 100 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 70 0 0 {name=l35 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -580 130 0 0 {name=l36 sig_type=std_logic lab=enb}
C {lab_pin.sym} -620 100 0 0 {name=l37 sig_type=std_logic lab=en}
C {lab_pin.sym} -580 100 0 0 {name=l38 sig_type=std_logic lab=vdda}
T {enable inverter} -540 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 300 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 270 0 0 {name=l39 sig_type=std_logic lab=enb}
C {lab_pin.sym} -580 330 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 300 0 0 {name=l41 sig_type=std_logic lab=en}
C {lab_pin.sym} -580 300 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 -100 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 -130 0 0 {name=l51 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 900 -70 0 0 {name=l52 sig_type=std_logic lab=vss}
T {wire, 100 um est.} 920 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 -100 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1000 -130 0 0 {name=l53 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 1000 -70 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -600 600 0 0 {name=C10 model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
C {lab_pin.sym} -600 570 0 0 {name=l55 sig_type=std_logic lab=tankp}
C {lab_pin.sym} -600 630 0 0 {name=l56 sig_type=std_logic lab=bank_a0}
T {bank unit 9 fF (about 16 MHz a step), binary by m} -580 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 750 0 0 {name=M20 l=0.13u w=3.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 720 0 0 {name=l57 sig_type=std_logic lab=bank_a0}
C {lab_pin.sym} -580 780 0 0 {name=l58 sig_type=std_logic lab=bank_b0}
C {lab_pin.sym} -620 750 0 0 {name=l59 sig_type=std_logic lab=band[0]}
C {lab_pin.sym} -580 750 0 0 {name=l60 sig_type=std_logic lab=vss}
T {switch unit: 3.2 um for a bank Q near 25, binary by m} -540 710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 900 0 0 {name=C11 model=cap_cmim w=2.4u l=2.4u m=1 spiceprefix=X}
C {lab_pin.sym} -600 870 0 0 {name=l61 sig_type=std_logic lab=bank_b0}
C {lab_pin.sym} -600 930 0 0 {name=l62 sig_type=std_logic lab=tankn}
C {sg13g2_pr/rhigh.sym} -700 750 0 0 {name=R1 w=0.5u l=5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 720 0 0 {name=l63 sig_type=std_logic lab=bank_a0}
C {lab_pin.sym} -700 780 0 0 {name=l64 sig_type=std_logic lab=bandb0}
T {bias resistors: 15 kohm per unit, binary in length so that their own capacitance scales with the bit} -680 740 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -700 900 0 0 {name=R2 w=0.5u l=5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -700 870 0 0 {name=l65 sig_type=std_logic lab=bank_b0}
C {lab_pin.sym} -700 930 0 0 {name=l66 sig_type=std_logic lab=bandb0}
T {an off switch sits at vdda through these, so its junctions stay reverse biased under the swing} -680 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 1100 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 1070 0 0 {name=l67 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -580 1130 0 0 {name=l68 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} -620 1100 0 0 {name=l69 sig_type=std_logic lab=band[0]}
C {lab_pin.sym} -580 1100 0 0 {name=l70 sig_type=std_logic lab=vdda}
T {switch bias inverters} -540 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1250 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 1220 0 0 {name=l71 sig_type=std_logic lab=bandb0}
C {lab_pin.sym} -580 1280 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 1250 0 0 {name=l73 sig_type=std_logic lab=band[0]}
C {lab_pin.sym} -580 1250 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 600 0 0 {name=C12 model=cap_cmim w=2.4u l=2.4u m=2 spiceprefix=X}
C {lab_pin.sym} -300 570 0 0 {name=l75 sig_type=std_logic lab=tankp}
C {lab_pin.sym} -300 630 0 0 {name=l76 sig_type=std_logic lab=bank_a1}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 750 0 0 {name=M23 l=0.13u w=3.2u ng=2 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 720 0 0 {name=l77 sig_type=std_logic lab=bank_a1}
C {lab_pin.sym} -280 780 0 0 {name=l78 sig_type=std_logic lab=bank_b1}
C {lab_pin.sym} -320 750 0 0 {name=l79 sig_type=std_logic lab=band[1]}
C {lab_pin.sym} -280 750 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -300 900 0 0 {name=C13 model=cap_cmim w=2.4u l=2.4u m=2 spiceprefix=X}
C {lab_pin.sym} -300 870 0 0 {name=l81 sig_type=std_logic lab=bank_b1}
C {lab_pin.sym} -300 930 0 0 {name=l82 sig_type=std_logic lab=tankn}
C {sg13g2_pr/rhigh.sym} -400 750 0 0 {name=R3 w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 720 0 0 {name=l83 sig_type=std_logic lab=bank_a1}
C {lab_pin.sym} -400 780 0 0 {name=l84 sig_type=std_logic lab=bandb1}
C {sg13g2_pr/rhigh.sym} -400 900 0 0 {name=R4 w=0.5u l=10u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 870 0 0 {name=l85 sig_type=std_logic lab=bank_b1}
C {lab_pin.sym} -400 930 0 0 {name=l86 sig_type=std_logic lab=bandb1}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 1100 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 1070 0 0 {name=l87 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -280 1130 0 0 {name=l88 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} -320 1100 0 0 {name=l89 sig_type=std_logic lab=band[1]}
C {lab_pin.sym} -280 1100 0 0 {name=l90 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 1250 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1220 0 0 {name=l91 sig_type=std_logic lab=bandb1}
C {lab_pin.sym} -280 1280 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} -320 1250 0 0 {name=l93 sig_type=std_logic lab=band[1]}
C {lab_pin.sym} -280 1250 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C14 model=cap_cmim w=2.4u l=2.4u m=4 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l95 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 0 630 0 0 {name=l96 sig_type=std_logic lab=bank_a2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M26 l=0.13u w=3.2u ng=2 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 720 0 0 {name=l97 sig_type=std_logic lab=bank_a2}
C {lab_pin.sym} 20 780 0 0 {name=l98 sig_type=std_logic lab=bank_b2}
C {lab_pin.sym} -20 750 0 0 {name=l99 sig_type=std_logic lab=band[2]}
C {lab_pin.sym} 20 750 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C15 model=cap_cmim w=2.4u l=2.4u m=4 spiceprefix=X}
C {lab_pin.sym} 0 870 0 0 {name=l101 sig_type=std_logic lab=bank_b2}
C {lab_pin.sym} 0 930 0 0 {name=l102 sig_type=std_logic lab=tankn}
C {sg13g2_pr/rhigh.sym} -100 750 0 0 {name=R5 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 720 0 0 {name=l103 sig_type=std_logic lab=bank_a2}
C {lab_pin.sym} -100 780 0 0 {name=l104 sig_type=std_logic lab=bandb2}
C {sg13g2_pr/rhigh.sym} -100 900 0 0 {name=R6 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 870 0 0 {name=l105 sig_type=std_logic lab=bank_b2}
C {lab_pin.sym} -100 930 0 0 {name=l106 sig_type=std_logic lab=bandb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l107 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 20 1130 0 0 {name=l108 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} -20 1100 0 0 {name=l109 sig_type=std_logic lab=band[2]}
C {lab_pin.sym} 20 1100 0 0 {name=l110 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1250 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1220 0 0 {name=l111 sig_type=std_logic lab=bandb2}
C {lab_pin.sym} 20 1280 0 0 {name=l112 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1250 0 0 {name=l113 sig_type=std_logic lab=band[2]}
C {lab_pin.sym} 20 1250 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C16 model=cap_cmim w=2.4u l=2.4u m=8 spiceprefix=X}
C {lab_pin.sym} 300 570 0 0 {name=l115 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 300 630 0 0 {name=l116 sig_type=std_logic lab=bank_a3}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=M29 l=0.13u w=3.2u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 720 0 0 {name=l117 sig_type=std_logic lab=bank_a3}
C {lab_pin.sym} 320 780 0 0 {name=l118 sig_type=std_logic lab=bank_b3}
C {lab_pin.sym} 280 750 0 0 {name=l119 sig_type=std_logic lab=band[3]}
C {lab_pin.sym} 320 750 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 900 0 0 {name=C17 model=cap_cmim w=2.4u l=2.4u m=8 spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l121 sig_type=std_logic lab=bank_b3}
C {lab_pin.sym} 300 930 0 0 {name=l122 sig_type=std_logic lab=tankn}
C {sg13g2_pr/rhigh.sym} 200 750 0 0 {name=R7 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 720 0 0 {name=l123 sig_type=std_logic lab=bank_a3}
C {lab_pin.sym} 200 780 0 0 {name=l124 sig_type=std_logic lab=bandb3}
C {sg13g2_pr/rhigh.sym} 200 900 0 0 {name=R8 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 870 0 0 {name=l125 sig_type=std_logic lab=bank_b3}
C {lab_pin.sym} 200 930 0 0 {name=l126 sig_type=std_logic lab=bandb3}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l127 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 1130 0 0 {name=l128 sig_type=std_logic lab=bandb3}
C {lab_pin.sym} 280 1100 0 0 {name=l129 sig_type=std_logic lab=band[3]}
C {lab_pin.sym} 320 1100 0 0 {name=l130 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1250 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1220 0 0 {name=l131 sig_type=std_logic lab=bandb3}
C {lab_pin.sym} 320 1280 0 0 {name=l132 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 1250 0 0 {name=l133 sig_type=std_logic lab=band[3]}
C {lab_pin.sym} 320 1250 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 600 0 0 {name=C18 model=cap_cmim w=2.4u l=2.4u m=16 spiceprefix=X}
C {lab_pin.sym} 600 570 0 0 {name=l135 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 600 630 0 0 {name=l136 sig_type=std_logic lab=bank_a4}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=M32 l=0.13u w=3.2u ng=2 m=16 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 720 0 0 {name=l137 sig_type=std_logic lab=bank_a4}
C {lab_pin.sym} 620 780 0 0 {name=l138 sig_type=std_logic lab=bank_b4}
C {lab_pin.sym} 580 750 0 0 {name=l139 sig_type=std_logic lab=band[4]}
C {lab_pin.sym} 620 750 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=C19 model=cap_cmim w=2.4u l=2.4u m=16 spiceprefix=X}
C {lab_pin.sym} 600 870 0 0 {name=l141 sig_type=std_logic lab=bank_b4}
C {lab_pin.sym} 600 930 0 0 {name=l142 sig_type=std_logic lab=tankn}
C {sg13g2_pr/rhigh.sym} 500 750 0 0 {name=R9 w=0.5u l=80u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 720 0 0 {name=l143 sig_type=std_logic lab=bank_a4}
C {lab_pin.sym} 500 780 0 0 {name=l144 sig_type=std_logic lab=bandb4}
C {sg13g2_pr/rhigh.sym} 500 900 0 0 {name=R10 w=0.5u l=80u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 870 0 0 {name=l145 sig_type=std_logic lab=bank_b4}
C {lab_pin.sym} 500 930 0 0 {name=l146 sig_type=std_logic lab=bandb4}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l147 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 620 1130 0 0 {name=l148 sig_type=std_logic lab=bandb4}
C {lab_pin.sym} 580 1100 0 0 {name=l149 sig_type=std_logic lab=band[4]}
C {lab_pin.sym} 620 1100 0 0 {name=l150 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1250 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1220 0 0 {name=l151 sig_type=std_logic lab=bandb4}
C {lab_pin.sym} 620 1280 0 0 {name=l152 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 1250 0 0 {name=l153 sig_type=std_logic lab=band[4]}
C {lab_pin.sym} 620 1250 0 0 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=C20 model=cap_cmim w=2.4u l=2.4u m=32 spiceprefix=X}
C {lab_pin.sym} 900 570 0 0 {name=l155 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 900 630 0 0 {name=l156 sig_type=std_logic lab=bank_a5}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=M35 l=0.13u w=3.2u ng=2 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 0 {name=l157 sig_type=std_logic lab=bank_a5}
C {lab_pin.sym} 920 780 0 0 {name=l158 sig_type=std_logic lab=bank_b5}
C {lab_pin.sym} 880 750 0 0 {name=l159 sig_type=std_logic lab=band[5]}
C {lab_pin.sym} 920 750 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 900 0 0 {name=C21 model=cap_cmim w=2.4u l=2.4u m=32 spiceprefix=X}
C {lab_pin.sym} 900 870 0 0 {name=l161 sig_type=std_logic lab=bank_b5}
C {lab_pin.sym} 900 930 0 0 {name=l162 sig_type=std_logic lab=tankn}
C {sg13g2_pr/rhigh.sym} 800 750 0 0 {name=R11 w=0.5u l=160u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 720 0 0 {name=l163 sig_type=std_logic lab=bank_a5}
C {lab_pin.sym} 800 780 0 0 {name=l164 sig_type=std_logic lab=bandb5}
C {sg13g2_pr/rhigh.sym} 800 900 0 0 {name=R12 w=0.5u l=160u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 0 {name=l165 sig_type=std_logic lab=bank_b5}
C {lab_pin.sym} 800 930 0 0 {name=l166 sig_type=std_logic lab=bandb5}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1100 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l167 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 920 1130 0 0 {name=l168 sig_type=std_logic lab=bandb5}
C {lab_pin.sym} 880 1100 0 0 {name=l169 sig_type=std_logic lab=band[5]}
C {lab_pin.sym} 920 1100 0 0 {name=l170 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1250 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1220 0 0 {name=l171 sig_type=std_logic lab=bandb5}
C {lab_pin.sym} 920 1280 0 0 {name=l172 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 1250 0 0 {name=l173 sig_type=std_logic lab=band[5]}
C {lab_pin.sym} 920 1250 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1300 -500 0 0 {name=C22 model=cap_cmim w=6.7u l=6.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -530 0 0 {name=l176 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 1300 -470 0 0 {name=l177 sig_type=std_logic lab=varp0}
T {coupling mim, 6.7 um square (about 70 fF), near the varactor's largest capacitance, so the coupling node swings less than the tank} 1320 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1300 -300 0 0 {name=M38 l=0.5u w=10u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=l178 sig_type=std_logic lab=varp0}
C {lab_pin.sym} 1320 -270 0 0 {name=l179 sig_type=std_logic lab=varp0}
C {lab_pin.sym} 1280 -300 0 0 {name=l180 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1320 -300 0 0 {name=l181 sig_type=std_logic lab=vss}
T {varactor 10 um: section with the highest tap, sets the gain near the top of the window} 1340 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 -100 0 0 {name=R13 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -130 0 0 {name=l182 sig_type=std_logic lab=varp0}
C {lab_pin.sym} 1300 -70 0 0 {name=l183 sig_type=std_logic lab=tap0}
T {tap feed, about 55 kohm, far above the 0.2 kohm of the coupling node at 6.3 GHz} 1320 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -500 0 0 {name=C23 model=cap_cmim w=6.7u l=6.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -530 0 0 {name=l184 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 1600 -470 0 0 {name=l185 sig_type=std_logic lab=varn0}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1600 -300 0 0 {name=M39 l=0.5u w=10u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l186 sig_type=std_logic lab=varn0}
C {lab_pin.sym} 1620 -270 0 0 {name=l187 sig_type=std_logic lab=varn0}
C {lab_pin.sym} 1580 -300 0 0 {name=l188 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1620 -300 0 0 {name=l189 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1600 -100 0 0 {name=R14 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -130 0 0 {name=l190 sig_type=std_logic lab=varn0}
C {lab_pin.sym} 1600 -70 0 0 {name=l191 sig_type=std_logic lab=tap0}
C {sg13g2_pr/cap_cmim.sym} 1900 -500 0 0 {name=C24 model=cap_cmim w=6.7u l=6.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -530 0 0 {name=l192 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 1900 -470 0 0 {name=l193 sig_type=std_logic lab=varp1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1900 -300 0 0 {name=M40 l=0.5u w=4.8u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 0 {name=l194 sig_type=std_logic lab=varp1}
C {lab_pin.sym} 1920 -270 0 0 {name=l195 sig_type=std_logic lab=varp1}
C {lab_pin.sym} 1880 -300 0 0 {name=l196 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1920 -300 0 0 {name=l197 sig_type=std_logic lab=vss}
T {varactor 4.8 um: middle section, fills the dip between the outer two when cold} 1940 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1900 -100 0 0 {name=R15 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -130 0 0 {name=l198 sig_type=std_logic lab=varp1}
C {lab_pin.sym} 1900 -70 0 0 {name=l199 sig_type=std_logic lab=tap1}
C {sg13g2_pr/cap_cmim.sym} 2200 -500 0 0 {name=C25 model=cap_cmim w=6.7u l=6.7u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -530 0 0 {name=l200 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 2200 -470 0 0 {name=l201 sig_type=std_logic lab=varn1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2200 -300 0 0 {name=M41 l=0.5u w=4.8u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 0 {name=l202 sig_type=std_logic lab=varn1}
C {lab_pin.sym} 2220 -270 0 0 {name=l203 sig_type=std_logic lab=varn1}
C {lab_pin.sym} 2180 -300 0 0 {name=l204 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2220 -300 0 0 {name=l205 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 2200 -100 0 0 {name=R16 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -130 0 0 {name=l206 sig_type=std_logic lab=varn1}
C {lab_pin.sym} 2200 -70 0 0 {name=l207 sig_type=std_logic lab=tap1}
C {sg13g2_pr/cap_cmim.sym} 2500 -500 0 0 {name=C26 model=cap_cmim w=6.7u l=6.7u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -530 0 0 {name=l208 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 2500 -470 0 0 {name=l209 sig_type=std_logic lab=varp2}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2500 -300 0 0 {name=M42 l=0.5u w=9.6u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 2520 -330 0 0 {name=l210 sig_type=std_logic lab=varp2}
C {lab_pin.sym} 2520 -270 0 0 {name=l211 sig_type=std_logic lab=varp2}
C {lab_pin.sym} 2480 -300 0 0 {name=l212 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2520 -300 0 0 {name=l213 sig_type=std_logic lab=vss}
T {varactor 9.6 um: section with the lowest tap, sets the gain near the bottom of the window} 2540 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2500 -100 0 0 {name=R17 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -130 0 0 {name=l214 sig_type=std_logic lab=varp2}
C {lab_pin.sym} 2500 -70 0 0 {name=l215 sig_type=std_logic lab=tap2}
C {sg13g2_pr/cap_cmim.sym} 2800 -500 0 0 {name=C27 model=cap_cmim w=6.7u l=6.7u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -530 0 0 {name=l216 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 2800 -470 0 0 {name=l217 sig_type=std_logic lab=varn2}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2800 -300 0 0 {name=M43 l=0.5u w=9.6u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 0 {name=l218 sig_type=std_logic lab=varn2}
C {lab_pin.sym} 2820 -270 0 0 {name=l219 sig_type=std_logic lab=varn2}
C {lab_pin.sym} 2780 -300 0 0 {name=l220 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2820 -300 0 0 {name=l221 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 2800 -100 0 0 {name=R18 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -130 0 0 {name=l222 sig_type=std_logic lab=varn2}
C {lab_pin.sym} 2800 -70 0 0 {name=l223 sig_type=std_logic lab=tap2}
C {sg13g2_pr/cap_cmim.sym} 1300 -1100 0 0 {name=C28 model=cap_cmim w=2.1u l=2.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -1130 0 0 {name=l224 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 1300 -1070 0 0 {name=l225 sig_type=std_logic lab=trimp0}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1300 -900 0 0 {name=M44 l=0.5u w=0.8u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 1320 -930 0 0 {name=l226 sig_type=std_logic lab=trimp0}
C {lab_pin.sym} 1320 -870 0 0 {name=l227 sig_type=std_logic lab=trimp0}
C {lab_pin.sym} 1280 -900 0 0 {name=l228 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1320 -900 0 0 {name=l229 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1300 -700 0 0 {name=R19 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -730 0 0 {name=l230 sig_type=std_logic lab=trimp0}
C {lab_pin.sym} 1300 -670 0 0 {name=l231 sig_type=std_logic lab=trimtap0}
C {sg13g2_pr/cap_cmim.sym} 1600 -1100 0 0 {name=C29 model=cap_cmim w=2.1u l=2.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -1130 0 0 {name=l232 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 1600 -1070 0 0 {name=l233 sig_type=std_logic lab=trimn0}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1600 -900 0 0 {name=M45 l=0.5u w=0.8u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 1620 -930 0 0 {name=l234 sig_type=std_logic lab=trimn0}
C {lab_pin.sym} 1620 -870 0 0 {name=l235 sig_type=std_logic lab=trimn0}
C {lab_pin.sym} 1580 -900 0 0 {name=l236 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1620 -900 0 0 {name=l237 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1600 -700 0 0 {name=R20 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -730 0 0 {name=l238 sig_type=std_logic lab=trimn0}
C {lab_pin.sym} 1600 -670 0 0 {name=l239 sig_type=std_logic lab=trimtap0}
T {gain trim: 8 % of each section, added from band 16 up, where the larger bank capacitance lowers the gain} 1320 -1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -1500 0 0 {name=M46 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -1530 0 0 {name=l240 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1320 -1470 0 0 {name=l241 sig_type=std_logic lab=trimtap0}
C {lab_pin.sym} 1280 -1500 0 0 {name=l242 sig_type=std_logic lab=band[4]}
C {lab_pin.sym} 1320 -1500 0 0 {name=l243 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -1500 0 0 {name=M47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -1530 0 0 {name=l244 sig_type=std_logic lab=trimtap0}
C {lab_pin.sym} 1620 -1470 0 0 {name=l245 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 1580 -1500 0 0 {name=l246 sig_type=std_logic lab=band[4]}
C {lab_pin.sym} 1620 -1500 0 0 {name=l247 sig_type=std_logic lab=vss}
T {trim tap select: parked at vdda the section stays depleted over the window} 1320 -1540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -1100 0 0 {name=C30 model=cap_cmim w=2.1u l=2.1u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -1130 0 0 {name=l248 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 1900 -1070 0 0 {name=l249 sig_type=std_logic lab=trimp1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 1900 -900 0 0 {name=M48 l=0.5u w=0.4u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 1920 -930 0 0 {name=l250 sig_type=std_logic lab=trimp1}
C {lab_pin.sym} 1920 -870 0 0 {name=l251 sig_type=std_logic lab=trimp1}
C {lab_pin.sym} 1880 -900 0 0 {name=l252 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1920 -900 0 0 {name=l253 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1900 -700 0 0 {name=R21 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -730 0 0 {name=l254 sig_type=std_logic lab=trimp1}
C {lab_pin.sym} 1900 -670 0 0 {name=l255 sig_type=std_logic lab=trimtap1}
C {sg13g2_pr/cap_cmim.sym} 2200 -1100 0 0 {name=C31 model=cap_cmim w=2.1u l=2.1u m=1 spiceprefix=X}
C {lab_pin.sym} 2200 -1130 0 0 {name=l256 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 2200 -1070 0 0 {name=l257 sig_type=std_logic lab=trimn1}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2200 -900 0 0 {name=M49 l=0.5u w=0.4u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 2220 -930 0 0 {name=l258 sig_type=std_logic lab=trimn1}
C {lab_pin.sym} 2220 -870 0 0 {name=l259 sig_type=std_logic lab=trimn1}
C {lab_pin.sym} 2180 -900 0 0 {name=l260 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2220 -900 0 0 {name=l261 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 2200 -700 0 0 {name=R22 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2200 -730 0 0 {name=l262 sig_type=std_logic lab=trimn1}
C {lab_pin.sym} 2200 -670 0 0 {name=l263 sig_type=std_logic lab=trimtap1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -1500 0 0 {name=M50 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -1530 0 0 {name=l264 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1920 -1470 0 0 {name=l265 sig_type=std_logic lab=trimtap1}
C {lab_pin.sym} 1880 -1500 0 0 {name=l266 sig_type=std_logic lab=band[4]}
C {lab_pin.sym} 1920 -1500 0 0 {name=l267 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -1500 0 0 {name=M51 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -1530 0 0 {name=l268 sig_type=std_logic lab=trimtap1}
C {lab_pin.sym} 2220 -1470 0 0 {name=l269 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 2180 -1500 0 0 {name=l270 sig_type=std_logic lab=band[4]}
C {lab_pin.sym} 2220 -1500 0 0 {name=l271 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2500 -1100 0 0 {name=C32 model=cap_cmim w=2.1u l=2.1u m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -1130 0 0 {name=l272 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 2500 -1070 0 0 {name=l273 sig_type=std_logic lab=trimp2}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2500 -900 0 0 {name=M52 l=0.5u w=0.75u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 2520 -930 0 0 {name=l274 sig_type=std_logic lab=trimp2}
C {lab_pin.sym} 2520 -870 0 0 {name=l275 sig_type=std_logic lab=trimp2}
C {lab_pin.sym} 2480 -900 0 0 {name=l276 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2520 -900 0 0 {name=l277 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 2500 -700 0 0 {name=R23 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2500 -730 0 0 {name=l278 sig_type=std_logic lab=trimp2}
C {lab_pin.sym} 2500 -670 0 0 {name=l279 sig_type=std_logic lab=trimtap2}
C {sg13g2_pr/cap_cmim.sym} 2800 -1100 0 0 {name=C33 model=cap_cmim w=2.1u l=2.1u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 -1130 0 0 {name=l280 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 2800 -1070 0 0 {name=l281 sig_type=std_logic lab=trimn2}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2800 -900 0 0 {name=M53 l=0.5u w=0.75u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 2820 -930 0 0 {name=l282 sig_type=std_logic lab=trimn2}
C {lab_pin.sym} 2820 -870 0 0 {name=l283 sig_type=std_logic lab=trimn2}
C {lab_pin.sym} 2780 -900 0 0 {name=l284 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 2820 -900 0 0 {name=l285 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 2800 -700 0 0 {name=R24 w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -730 0 0 {name=l286 sig_type=std_logic lab=trimn2}
C {lab_pin.sym} 2800 -670 0 0 {name=l287 sig_type=std_logic lab=trimtap2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -1500 0 0 {name=M54 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -1530 0 0 {name=l288 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 2520 -1470 0 0 {name=l289 sig_type=std_logic lab=trimtap2}
C {lab_pin.sym} 2480 -1500 0 0 {name=l290 sig_type=std_logic lab=band[4]}
C {lab_pin.sym} 2520 -1500 0 0 {name=l291 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -1500 0 0 {name=M55 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -1530 0 0 {name=l292 sig_type=std_logic lab=trimtap2}
C {lab_pin.sym} 2820 -1470 0 0 {name=l293 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 2780 -1500 0 0 {name=l294 sig_type=std_logic lab=band[4]}
C {lab_pin.sym} 2820 -1500 0 0 {name=l295 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=M56 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 0 {name=l296 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 1320 330 0 0 {name=l297 sig_type=std_logic lab=tapsup}
C {lab_pin.sym} 1280 300 0 0 {name=l298 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1320 300 0 0 {name=l299 sig_type=std_logic lab=vdda}
T {tap enable, 2 um for under 10 mV at 11 uA} 1340 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1600 300 0 0 {name=R25 w=0.5u l=17u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l300 sig_type=std_logic lab=tapsup}
C {lab_pin.sym} 1600 330 0 0 {name=l301 sig_type=std_logic lab=vgref}
C {sg13g2_pr/rhigh.sym} 1600 500 0 0 {name=R26 w=0.5u l=73u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 470 0 0 {name=l302 sig_type=std_logic lab=vgref}
C {lab_pin.sym} 1600 530 0 0 {name=l303 sig_type=std_logic lab=vss}
T {replica gate at 0.81 of vdda, the window middle plus one stagger step} 1620 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 500 0 0 {name=C34 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=l304 sig_type=std_logic lab=vgref}
C {lab_pin.sym} 1800 530 0 0 {name=l305 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 2100 300 0 0 {name=M57 l=0.5u w=2u ng=1 m=1 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l306 sig_type=std_logic lab=tapsup}
C {lab_pin.sym} 2120 330 0 0 {name=l307 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 2080 300 0 0 {name=l308 sig_type=std_logic lab=vgref}
C {lab_pin.sym} 2120 300 0 0 {name=l309 sig_type=std_logic lab=vss}
T {threshold replica: same device and length as the varactors, near threshold at 5.5 uA} 2140 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 300 0 0 {name=R27 w=0.5u l=27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 270 0 0 {name=l310 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 2400 330 0 0 {name=l311 sig_type=std_logic lab=tap1}
T {stagger string: 0.14 V a step, set by ratio to the load resistor} 2420 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 500 0 0 {name=R28 w=0.5u l=27u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 470 0 0 {name=l312 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 2400 530 0 0 {name=l313 sig_type=std_logic lab=tap2}
C {sg13g2_pr/rppd.sym} 2400 700 0 0 {name=R29 w=0.5u l=16u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 670 0 0 {name=l314 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 2400 730 0 0 {name=l315 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2700 500 0 0 {name=C35 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2700 470 0 0 {name=l316 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 2700 530 0 0 {name=l317 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2900 500 0 0 {name=C36 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 2900 470 0 0 {name=l318 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 2900 530 0 0 {name=l319 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3100 500 0 0 {name=C37 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 3100 470 0 0 {name=l320 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 3100 530 0 0 {name=l321 sig_type=std_logic lab=vss}
T {tap filters, 0.15 pF each} 2720 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3500 300 0 0 {name=C38 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 3500 270 0 0 {name=l322 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 3500 330 0 0 {name=l323 sig_type=std_logic lab=vss}
T {fixed tank mim, 14 um square: brings the bank top to about 6.65 GHz} 3520 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3800 300 0 0 {name=C39 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 3800 270 0 0 {name=l324 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 3800 330 0 0 {name=l325 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4100 300 0 0 {name=C40 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 4100 270 0 0 {name=l326 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 4100 330 0 0 {name=l327 sig_type=std_logic lab=vss}
T {vtune wire to the twelve gates, 80 um est.} 4120 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4300 300 0 0 {name=C41 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4300 270 0 0 {name=l328 sig_type=std_logic lab=varp0}
C {lab_pin.sym} 4300 330 0 0 {name=l329 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4500 300 0 0 {name=C42 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4500 270 0 0 {name=l330 sig_type=std_logic lab=varn0}
C {lab_pin.sym} 4500 330 0 0 {name=l331 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4700 300 0 0 {name=C43 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4700 270 0 0 {name=l332 sig_type=std_logic lab=varp1}
C {lab_pin.sym} 4700 330 0 0 {name=l333 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 4900 300 0 0 {name=C44 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 4900 270 0 0 {name=l334 sig_type=std_logic lab=varn1}
C {lab_pin.sym} 4900 330 0 0 {name=l335 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5100 300 0 0 {name=C45 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5100 270 0 0 {name=l336 sig_type=std_logic lab=varp2}
C {lab_pin.sym} 5100 330 0 0 {name=l337 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 5300 300 0 0 {name=C46 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 5300 270 0 0 {name=l338 sig_type=std_logic lab=varn2}
C {lab_pin.sym} 5300 330 0 0 {name=l339 sig_type=std_logic lab=vss}
T {coupling node wires, 20 um est.} 4320 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1200 -300 0 0 {name=C60 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} -1200 -330 0 0 {name=l400 sig_type=std_logic lab=gp1}
C {lab_pin.sym} -1200 -270 0 0 {name=l401 sig_type=std_logic lab=tankn}
C {sg13g2_pr/cap_cmim.sym} -1000 -300 0 0 {name=C61 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} -1000 -330 0 0 {name=l402 sig_type=std_logic lab=gp2}
C {lab_pin.sym} -1000 -270 0 0 {name=l403 sig_type=std_logic lab=tankp}
T {pmos coupling, 1.0 pF against about 0.3 pF of gate: 0.77 of the swing reaches the gate} -1180 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1200 -100 0 0 {name=C62 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} -1200 -130 0 0 {name=l404 sig_type=std_logic lab=gn1}
C {lab_pin.sym} -1200 -70 0 0 {name=l405 sig_type=std_logic lab=tankn}
C {sg13g2_pr/cap_cmim.sym} -1000 -100 0 0 {name=C63 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} -1000 -130 0 0 {name=l406 sig_type=std_logic lab=gn2}
C {lab_pin.sym} -1000 -70 0 0 {name=l407 sig_type=std_logic lab=tankp}
T {nmos coupling, 0.6 pF against about 0.15 pF of gate; bottom plates on the tank} -1180 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -1600 -300 0 0 {name=R60 w=0.5u l=6.7u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} -1600 -330 0 0 {name=l408 sig_type=std_logic lab=gp1}
C {lab_pin.sym} -1600 -270 0 0 {name=l409 sig_type=std_logic lab=vbp}
C {sg13g2_pr/rhigh.sym} -1400 -300 0 0 {name=R61 w=0.5u l=6.7u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} -1400 -330 0 0 {name=l410 sig_type=std_logic lab=gp2}
C {lab_pin.sym} -1400 -270 0 0 {name=l411 sig_type=std_logic lab=vbp}
C {sg13g2_pr/rhigh.sym} -1600 -100 0 0 {name=R62 w=0.5u l=6.7u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} -1600 -130 0 0 {name=l412 sig_type=std_logic lab=gn1}
C {lab_pin.sym} -1600 -70 0 0 {name=l413 sig_type=std_logic lab=vbn}
C {sg13g2_pr/rhigh.sym} -1400 -100 0 0 {name=R63 w=0.5u l=6.7u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} -1400 -130 0 0 {name=l414 sig_type=std_logic lab=gn2}
C {lab_pin.sym} -1400 -70 0 0 {name=l415 sig_type=std_logic lab=vbn}
T {gate bias 22 kohm: coupling corner near 5.5 MHz (pmos) and 10 MHz (nmos); the four load the tank by 45 uS, 1.5 % of the coil} -1580 -380 0 0 0.2 0.2 {}
T {near the carrier their noise current is that of 45 uS against 3.4 mS of coil, so under 1 % of the 300 fs oscillator share; their low-frequency noise through pushing is not estimated} -1580 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -800 -300 0 0 {name=C64 model=cparasitic C=13f spiceprefix=X}
C {lab_pin.sym} -800 -330 0 0 {name=l416 sig_type=std_logic lab=tankp}
C {lab_pin.sym} -800 -270 0 0 {name=l417 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} -800 -100 0 0 {name=C65 model=cparasitic C=13f spiceprefix=X}
C {lab_pin.sym} -800 -130 0 0 {name=l418 sig_type=std_logic lab=tankn}
C {lab_pin.sym} -800 -70 0 0 {name=l419 sig_type=std_logic lab=vss}
T {coupling bottom plates and wires, 1100 um2 of plate a side est.} -780 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 300 0 0 {name=M60 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1580 270 0 0 {name=l420 sig_type=std_logic lab=pmir}
C {lab_pin.sym} -1580 330 0 0 {name=l421 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1620 300 0 0 {name=l422 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -1580 300 0 0 {name=l423 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1600 100 0 0 {name=M61 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1580 70 0 0 {name=l424 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1580 130 0 0 {name=l425 sig_type=std_logic lab=pmir}
C {lab_pin.sym} -1620 100 0 0 {name=l426 sig_type=std_logic lab=pmir}
C {lab_pin.sym} -1580 100 0 0 {name=l427 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 100 0 0 {name=M62 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 70 0 0 {name=l428 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1280 130 0 0 {name=l429 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -1320 100 0 0 {name=l430 sig_type=std_logic lab=pmir}
C {lab_pin.sym} -1280 100 0 0 {name=l431 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 300 0 0 {name=M63 l=0.13u w=3.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 270 0 0 {name=l432 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -1280 330 0 0 {name=l433 sig_type=std_logic lab=xrep}
C {lab_pin.sym} -1320 300 0 0 {name=l434 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -1280 300 0 0 {name=l435 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -1300 500 0 0 {name=R64 w=0.5u l=12u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} -1300 470 0 0 {name=l436 sig_type=std_logic lab=xrep}
C {lab_pin.sym} -1300 530 0 0 {name=l437 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -1100 500 0 0 {name=C66 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} -1100 470 0 0 {name=l438 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -1100 530 0 0 {name=l439 sig_type=std_logic lab=vss}
T {vbn replica: a pair device at the pair's current density on 6.2 kohm, whose drop stands for the tail's} -1580 40 0 0 0.2 0.2 {}
T {3.6 um is 80 um scaled by the 50 uA against 1.1 mA} -1280 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -1000 700 0 0 {name=R65 w=0.5u l=3.3u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} -1000 670 0 0 {name=l440 sig_type=std_logic lab=tankp}
C {lab_pin.sym} -1000 730 0 0 {name=l441 sig_type=std_logic lab=vcm}
C {sg13g2_pr/rhigh.sym} -800 700 0 0 {name=R66 w=0.5u l=3.3u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} -800 670 0 0 {name=l442 sig_type=std_logic lab=tankn}
C {lab_pin.sym} -800 730 0 0 {name=l443 sig_type=std_logic lab=vcm}
T {midpoint sense, 11 kohm a side} -980 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 700 0 0 {name=C67 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} -600 670 0 0 {name=l444 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -600 730 0 0 {name=l445 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -1000 900 0 0 {name=R67 w=0.5u l=40u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} -1000 870 0 0 {name=l446 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1000 930 0 0 {name=l447 sig_type=std_logic lab=vhalf}
C {sg13g2_pr/rppd.sym} -1000 1100 0 0 {name=R68 w=0.5u l=40u model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} -1000 1070 0 0 {name=l448 sig_type=std_logic lab=vhalf}
C {lab_pin.sym} -1000 1130 0 0 {name=l449 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} -800 1100 0 0 {name=C68 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} -800 1070 0 0 {name=l450 sig_type=std_logic lab=vhalf}
C {lab_pin.sym} -800 1130 0 0 {name=l451 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 900 0 0 {name=M64 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1580 870 0 0 {name=l452 sig_type=std_logic lab=cma}
C {lab_pin.sym} -1580 930 0 0 {name=l453 sig_type=std_logic lab=cmsa}
C {lab_pin.sym} -1620 900 0 0 {name=l454 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -1580 900 0 0 {name=l455 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 900 0 0 {name=M65 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 870 0 0 {name=l456 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1280 930 0 0 {name=l457 sig_type=std_logic lab=cmsb}
C {lab_pin.sym} -1320 900 0 0 {name=l458 sig_type=std_logic lab=vhalf}
C {lab_pin.sym} -1280 900 0 0 {name=l459 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} -1450 1050 0 0 {name=R69 w=0.5u l=40u model=rhigh body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} -1450 1020 0 0 {name=l460 sig_type=std_logic lab=cmsa}
C {lab_pin.sym} -1450 1080 0 0 {name=l461 sig_type=std_logic lab=cmsb}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 1200 0 0 {name=M66 l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1580 1170 0 0 {name=l462 sig_type=std_logic lab=cmsa}
C {lab_pin.sym} -1580 1230 0 0 {name=l463 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1620 1200 0 0 {name=l464 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -1580 1200 0 0 {name=l465 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 1200 0 0 {name=M67 l=0.5u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 1170 0 0 {name=l466 sig_type=std_logic lab=cmsb}
C {lab_pin.sym} -1280 1230 0 0 {name=l467 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1320 1200 0 0 {name=l468 sig_type=std_logic lab=ngate}
C {lab_pin.sym} -1280 1200 0 0 {name=l469 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1600 700 0 0 {name=M68 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1580 670 0 0 {name=l470 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1580 730 0 0 {name=l471 sig_type=std_logic lab=cma}
C {lab_pin.sym} -1620 700 0 0 {name=l472 sig_type=std_logic lab=cma}
C {lab_pin.sym} -1580 700 0 0 {name=l473 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 700 0 0 {name=M69 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 670 0 0 {name=l474 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1280 730 0 0 {name=l475 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -1320 700 0 0 {name=l476 sig_type=std_logic lab=cma}
C {lab_pin.sym} -1280 700 0 0 {name=l477 sig_type=std_logic lab=vdda}
C {sg13g2_pr/cap_cmim.sym} -1100 700 0 0 {name=C69 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} -1100 670 0 0 {name=l478 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -1100 730 0 0 {name=l479 sig_type=std_logic lab=vbp}
T {common-mode amplifier: a rise of the tank midpoint raises vbp; 5 uA a side, 130 kohm degeneration} -1580 640 0 0 0.2 0.2 {}
T {the coupling capacitors, Miller-multiplied through the pmos pair, make the dominant pole, so the loop crosses near 1 MHz} -1580 620 0 0 0.2 0.2 {}
