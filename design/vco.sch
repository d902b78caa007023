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
C {lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=vdda}
T {pmos pair: sets the tank common mode near 0.6 V} 60 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M2 l=0.13u w=180u ng=90 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -330 0 0 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 320 -270 0 0 {name=l6 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 280 -300 0 0 {name=l7 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 320 -300 0 0 {name=l8 sig_type=std_logic lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M3 l=0.13u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l9 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 20 -70 0 0 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -100 0 0 {name=l11 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 20 -100 0 0 {name=l12 sig_type=std_logic lab=vss}
T {nmos pair: wide, so the 1.0 V stack still carries about 1.9 mA} 60 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=M4 l=0.13u w=80u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l13 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 320 -70 0 0 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 -100 0 0 {name=l15 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 320 -100 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M5 l=0.5u w=176u ng=44 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l17 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 130 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l19 sig_type=std_logic lab=ngate}
C {lab_pin.sym} 20 100 0 0 {name=l20 sig_type=std_logic lab=vss}
T {tail: 44 x the diode, 2.2 mA ceiling} 60 60 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 600 -300 0 0 {name=M11 l=0.5u w=10u ng=1 m=20 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 0 {name=l43 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 620 -270 0 0 {name=l44 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 580 -300 0 0 {name=l45 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 620 -300 0 0 {name=l46 sig_type=std_logic lab=vss}
T {varactors: single wide fingers for the lowest threshold, about 190 MHz/V at 6.3 GHz} 660 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 900 -300 0 0 {name=M12 l=0.5u w=10u ng=1 m=20 rfmode=1 model=sg13_lv_nmos lvs_model=rfnmos spiceprefix=X}
C {lab_pin.sym} 920 -330 0 0 {name=l47 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 920 -270 0 0 {name=l48 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 880 -300 0 0 {name=l49 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 920 -300 0 0 {name=l50 sig_type=std_logic lab=vss}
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
