v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -600 0 0 {name=p1 lab=en}
C {ipin.sym} -1200 -560 0 0 {name=p2 lab=vtune}
C {opin.sym} -1200 -520 0 0 {name=p3 lab=win_lo}
C {opin.sym} -1200 -480 0 0 {name=p4 lab=win_hi}
C {iopin.sym} -1200 -440 0 0 {name=p5 lab=vdda}
C {iopin.sym} -1200 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -1200 -360 0 0 {name=p7 lab=vss}
T {enable is pump_en: the logic reads the window only in closed loop, so the cell is off through calibration} -1200 -800 0 0 0.2 0.2 {}
T {junction areas are the kit's pre-layout estimate from w and ng} -1200 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=en}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {enable inverter, minimum length} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MNE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=en}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {enable inverter, pulls enb low} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MPL l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=vdda}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=top}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=enb}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vdda}
T {ladder switch, about 600 ohm, 0.3 % of the ladder and taken off R1} 840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=0.5u l=84.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=top}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=t4}
T {top segment, 0.22 of vdda, 44 kohm less the switch} 1240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R2 w=0.5u l=7.51u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l15 lab=t4}
C {lab_pin.sym} 1600 30 0 0 {name=l16 lab=t3}
T {hysteresis step, 20 mV at 5 uA} 1640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R3 w=0.5u l=85.36u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l17 lab=t3}
C {lab_pin.sym} 2000 30 0 0 {name=l18 lab=t2}
T {0.22 of vdda between the two comparators} 2040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R4 w=0.5u l=7.51u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l19 lab=t2}
C {lab_pin.sym} 0 430 0 0 {name=l20 lab=t1}
T {hysteresis step, 20 mV at 5 uA} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 400 0 0 {name=R5 w=0.5u l=202.13u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 370 0 0 {name=l21 lab=t1}
C {lab_pin.sym} 400 430 0 0 {name=l22 lab=vss}
T {bottom segment, 0.52 of vdda; 200 kohm in all keeps the ladder at 5 uA} 440 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPB l=6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 820 430 0 0 {name=l24 lab=nb}
C {lab_pin.sym} 780 400 0 0 {name=l25 lab=enb}
C {lab_pin.sym} 820 400 0 0 {name=l26 lab=vdd}
T {bias source, long and narrow for about 0.9 uA from vdd; each tail takes the same and each second stage half} 840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l27 lab=nb}
C {lab_pin.sym} 1220 430 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 1220 400 0 0 {name=l30 lab=vss}
T {bias diode, same unit as the tails} 1240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNBO l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l31 lab=nb}
C {lab_pin.sym} 1620 430 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1580 400 0 0 {name=l33 lab=enb}
C {lab_pin.sym} 1620 400 0 0 {name=l34 lab=vss}
T {holds the tails off while disabled} 1640 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 400 0 0 {name=MNHO l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 370 0 0 {name=l35 lab=oh}
C {lab_pin.sym} 2020 430 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1980 400 0 0 {name=l37 lab=enb}
C {lab_pin.sym} 2020 400 0 0 {name=l38 lab=vss}
T {starts the upper comparator from vtune below its tap, so win_hi does not pulse at enable} 2040 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNH1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l39 lab=dh}
C {lab_pin.sym} 20 830 0 0 {name=l40 lab=th}
C {lab_pin.sym} -20 800 0 0 {name=l41 lab=vtune}
C {lab_pin.sym} 20 800 0 0 {name=l42 lab=vss}
T {vtune input, diode side so the output swing stays off vtune; 1 um square keeps each input near 3 fF on vtune} 40 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 800 0 0 {name=MNH2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l43 lab=oh}
C {lab_pin.sym} 420 830 0 0 {name=l44 lab=th}
C {lab_pin.sym} 380 800 0 0 {name=l45 lab=refh}
C {lab_pin.sym} 420 800 0 0 {name=l46 lab=vss}
T {reference input, matched to the vtune input} 440 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPH1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 820 830 0 0 {name=l48 lab=dh}
C {lab_pin.sym} 780 800 0 0 {name=l49 lab=dh}
C {lab_pin.sym} 820 800 0 0 {name=l50 lab=vdd}
T {mirror load, long for gain} 840 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPH2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1220 830 0 0 {name=l52 lab=oh}
C {lab_pin.sym} 1180 800 0 0 {name=l53 lab=dh}
C {lab_pin.sym} 1220 800 0 0 {name=l54 lab=vdd}
T {mirror output, same unit as the diode} 1240 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MNH3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l55 lab=th}
C {lab_pin.sym} 1620 830 0 0 {name=l56 lab=vss}
C {lab_pin.sym} 1580 800 0 0 {name=l57 lab=nb}
C {lab_pin.sym} 1620 800 0 0 {name=l58 lab=vss}
T {tail, weak inversion leaves it saturated at 0.1 V} 1640 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MNL1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l59 lab=dl}
C {lab_pin.sym} 2020 830 0 0 {name=l60 lab=tl}
C {lab_pin.sym} 1980 800 0 0 {name=l61 lab=vtune}
C {lab_pin.sym} 2020 800 0 0 {name=l62 lab=vss}
T {vtune input, diode side so the output swing stays off vtune; 1 um square keeps each input near 3 fF on vtune} 2040 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNL2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l63 lab=ol}
C {lab_pin.sym} 20 1230 0 0 {name=l64 lab=tl}
C {lab_pin.sym} -20 1200 0 0 {name=l65 lab=refl}
C {lab_pin.sym} 20 1200 0 0 {name=l66 lab=vss}
T {reference input, matched to the vtune input} 40 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MPL1 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 420 1230 0 0 {name=l68 lab=dl}
C {lab_pin.sym} 380 1200 0 0 {name=l69 lab=dl}
C {lab_pin.sym} 420 1200 0 0 {name=l70 lab=vdd}
T {mirror load, long for gain} 440 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPL2 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 820 1230 0 0 {name=l72 lab=ol}
C {lab_pin.sym} 780 1200 0 0 {name=l73 lab=dl}
C {lab_pin.sym} 820 1200 0 0 {name=l74 lab=vdd}
T {mirror output, same unit as the diode} 840 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNL3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l75 lab=tl}
C {lab_pin.sym} 1220 1230 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 1180 1200 0 0 {name=l77 lab=nb}
C {lab_pin.sym} 1220 1200 0 0 {name=l78 lab=vss}
T {tail, weak inversion leaves it saturated at 0.1 V} 1240 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPH3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1620 1230 0 0 {name=l80 lab=qh}
C {lab_pin.sym} 1580 1200 0 0 {name=l81 lab=oh}
C {lab_pin.sym} 1620 1200 0 0 {name=l82 lab=vdd}
T {second stage, same unit as the load, so it balances at the first stage's rest point} 1640 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MNH4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l83 lab=qh}
C {lab_pin.sym} 2020 1230 0 0 {name=l84 lab=vss}
C {lab_pin.sym} 1980 1200 0 0 {name=l85 lab=nb}
C {lab_pin.sym} 2020 1200 0 0 {name=l86 lab=vss}
T {sink, half the tail to match} 2040 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MPH5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 20 1630 0 0 {name=l88 lab=nh}
C {lab_pin.sym} -20 1600 0 0 {name=l89 lab=enb}
C {lab_pin.sym} 20 1600 0 0 {name=l90 lab=vdd}
T {output nor, low while disabled} 40 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MPH6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l91 lab=nh}
C {lab_pin.sym} 420 1630 0 0 {name=l92 lab=win_hi}
C {lab_pin.sym} 380 1600 0 0 {name=l93 lab=qh}
C {lab_pin.sym} 420 1600 0 0 {name=l94 lab=vdd}
T {nor input device, stacked, so twice the nmos width} 440 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MNH5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l95 lab=win_hi}
C {lab_pin.sym} 820 1630 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 780 1600 0 0 {name=l97 lab=enb}
C {lab_pin.sym} 820 1600 0 0 {name=l98 lab=vss}
T {holds win_hi low while disabled} 840 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MNH6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l99 lab=win_hi}
C {lab_pin.sym} 1220 1630 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 1180 1600 0 0 {name=l101 lab=qh}
C {lab_pin.sym} 1220 1600 0 0 {name=l102 lab=vss}
T {nor pull-down, minimum length} 1240 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1600 0 0 {name=MPH7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1620 1630 0 0 {name=l104 lab=wbh}
C {lab_pin.sym} 1580 1600 0 0 {name=l105 lab=win_hi}
C {lab_pin.sym} 1620 1600 0 0 {name=l106 lab=vdd}
T {complement for the tap switches} 1640 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1600 0 0 {name=MNH7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1570 0 0 {name=l107 lab=wbh}
C {lab_pin.sym} 2020 1630 0 0 {name=l108 lab=vss}
C {lab_pin.sym} 1980 1600 0 0 {name=l109 lab=win_hi}
C {lab_pin.sym} 2020 1600 0 0 {name=l110 lab=vss}
T {complement, minimum nmos} 2040 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MNH8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l111 lab=refh}
C {lab_pin.sym} 20 2030 0 0 {name=l112 lab=t3}
C {lab_pin.sym} -20 2000 0 0 {name=l113 lab=win_hi}
C {lab_pin.sym} 20 2000 0 0 {name=l114 lab=vss}
T {tap switch, lower tap while win_hi is high} 40 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2000 0 0 {name=MPH8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l115 lab=t3}
C {lab_pin.sym} 420 2030 0 0 {name=l116 lab=refh}
C {lab_pin.sym} 380 2000 0 0 {name=l117 lab=wbh}
C {lab_pin.sym} 420 2000 0 0 {name=l118 lab=vdd}
T {pmos half, passes the 0.76 V tap at slow and cold} 440 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2000 0 0 {name=MNH9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l119 lab=refh}
C {lab_pin.sym} 820 2030 0 0 {name=l120 lab=t4}
C {lab_pin.sym} 780 2000 0 0 {name=l121 lab=wbh}
C {lab_pin.sym} 820 2000 0 0 {name=l122 lab=vss}
T {tap switch, upper tap while win_hi is low} 840 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=MPH9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l123 lab=t4}
C {lab_pin.sym} 1220 2030 0 0 {name=l124 lab=refh}
C {lab_pin.sym} 1180 2000 0 0 {name=l125 lab=win_hi}
C {lab_pin.sym} 1220 2000 0 0 {name=l126 lab=vdd}
T {pmos half, passes the 0.78 V tap at slow and cold} 1240 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2000 0 0 {name=MPL3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 1620 2030 0 0 {name=l128 lab=ql}
C {lab_pin.sym} 1580 2000 0 0 {name=l129 lab=ol}
C {lab_pin.sym} 1620 2000 0 0 {name=l130 lab=vdd}
T {second stage, same unit as the load, so it balances at the first stage's rest point} 1640 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2000 0 0 {name=MNL4 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1970 0 0 {name=l131 lab=ql}
C {lab_pin.sym} 2020 2030 0 0 {name=l132 lab=vss}
C {lab_pin.sym} 1980 2000 0 0 {name=l133 lab=nb}
C {lab_pin.sym} 2020 2000 0 0 {name=l134 lab=vss}
T {sink, half the tail to match} 2040 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=MPL4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 20 2430 0 0 {name=l136 lab=xl}
C {lab_pin.sym} -20 2400 0 0 {name=l137 lab=ql}
C {lab_pin.sym} 20 2400 0 0 {name=l138 lab=vdd}
T {inverter, win_lo is high when vtune is below the tap} 40 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=MNL10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l139 lab=xl}
C {lab_pin.sym} 420 2430 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 380 2400 0 0 {name=l141 lab=ql}
C {lab_pin.sym} 420 2400 0 0 {name=l142 lab=vss}
T {inverter pull-down, minimum nmos} 440 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2400 0 0 {name=MPL5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 820 2430 0 0 {name=l144 lab=nl}
C {lab_pin.sym} 780 2400 0 0 {name=l145 lab=enb}
C {lab_pin.sym} 820 2400 0 0 {name=l146 lab=vdd}
T {output nor, low while disabled} 840 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=MPL6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l147 lab=nl}
C {lab_pin.sym} 1220 2430 0 0 {name=l148 lab=win_lo}
C {lab_pin.sym} 1180 2400 0 0 {name=l149 lab=xl}
C {lab_pin.sym} 1220 2400 0 0 {name=l150 lab=vdd}
T {nor input device, stacked, so twice the nmos width} 1240 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=MNL5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l151 lab=win_lo}
C {lab_pin.sym} 1620 2430 0 0 {name=l152 lab=vss}
C {lab_pin.sym} 1580 2400 0 0 {name=l153 lab=enb}
C {lab_pin.sym} 1620 2400 0 0 {name=l154 lab=vss}
T {holds win_lo low while disabled} 1640 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2400 0 0 {name=MNL6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=l155 lab=win_lo}
C {lab_pin.sym} 2020 2430 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 1980 2400 0 0 {name=l157 lab=xl}
C {lab_pin.sym} 2020 2400 0 0 {name=l158 lab=vss}
T {nor pull-down, minimum length} 2040 2350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MPL7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 20 2830 0 0 {name=l160 lab=wbl}
C {lab_pin.sym} -20 2800 0 0 {name=l161 lab=win_lo}
C {lab_pin.sym} 20 2800 0 0 {name=l162 lab=vdd}
T {complement for the tap switches} 40 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2800 0 0 {name=MNL7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2770 0 0 {name=l163 lab=wbl}
C {lab_pin.sym} 420 2830 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 380 2800 0 0 {name=l165 lab=win_lo}
C {lab_pin.sym} 420 2800 0 0 {name=l166 lab=vss}
T {complement, minimum nmos} 440 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2800 0 0 {name=MNL8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2770 0 0 {name=l167 lab=refl}
C {lab_pin.sym} 820 2830 0 0 {name=l168 lab=t2}
C {lab_pin.sym} 780 2800 0 0 {name=l169 lab=win_lo}
C {lab_pin.sym} 820 2800 0 0 {name=l170 lab=vss}
T {tap switch, upper tap while win_lo is high} 840 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2800 0 0 {name=MPL8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 0 {name=l171 lab=t2}
C {lab_pin.sym} 1220 2830 0 0 {name=l172 lab=refl}
C {lab_pin.sym} 1180 2800 0 0 {name=l173 lab=wbl}
C {lab_pin.sym} 1220 2800 0 0 {name=l174 lab=vdd}
T {pmos half, the nmos alone is weak at slow and cold} 1240 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2800 0 0 {name=MNL9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2770 0 0 {name=l175 lab=refl}
C {lab_pin.sym} 1620 2830 0 0 {name=l176 lab=t1}
C {lab_pin.sym} 1580 2800 0 0 {name=l177 lab=wbl}
C {lab_pin.sym} 1620 2800 0 0 {name=l178 lab=vss}
T {tap switch, lower tap while win_lo is low} 1640 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2800 0 0 {name=MPL9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 0 {name=l179 lab=t1}
C {lab_pin.sym} 2020 2830 0 0 {name=l180 lab=refl}
C {lab_pin.sym} 1980 2800 0 0 {name=l181 lab=win_lo}
C {lab_pin.sym} 2020 2800 0 0 {name=l182 lab=vdd}
T {pmos half, the nmos alone is weak at slow and cold} 2040 2750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 3200 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 0 3170 0 0 {name=l183 lab=vtune}
C {lab_pin.sym} 0 3230 0 0 {name=l184 lab=vss}
T {wire, 40 um est., both inputs} 40 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 3200 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 3170 0 0 {name=l185 lab=refh}
C {lab_pin.sym} 400 3230 0 0 {name=l186 lab=vss}
T {wire, 20 um est.} 440 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 3200 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 800 3170 0 0 {name=l187 lab=refl}
C {lab_pin.sym} 800 3230 0 0 {name=l188 lab=vss}
T {wire, 20 um est.} 840 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3200 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1200 3170 0 0 {name=l189 lab=win_hi}
C {lab_pin.sym} 1200 3230 0 0 {name=l190 lab=vss}
T {wire, 30 um est.} 1240 3150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 3200 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 3170 0 0 {name=l191 lab=win_lo}
C {lab_pin.sym} 1600 3230 0 0 {name=l192 lab=vss}
T {wire, 30 um est.} 1640 3150 0 0 0.2 0.2 {}
