v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -1200 -600 0 0 {name=p1 lab=vb}
C {ipin.sym} -1200 -560 0 0 {name=p2 lab=wcode[2:0]}
C {ipin.sym} -1200 -520 0 0 {name=p3 lab=up}
C {ipin.sym} -1200 -480 0 0 {name=p4 lab=upb}
C {ipin.sym} -1200 -440 0 0 {name=p5 lab=dn}
C {ipin.sym} -1200 -400 0 0 {name=p6 lab=dnb}
C {ipin.sym} -1200 -360 0 0 {name=p7 lab=pump_en}
C {ipin.sym} -1200 -320 0 0 {name=p8 lab=preset_en}
C {ipin.sym} -1200 -280 0 0 {name=p9 lab=preset_sel[1:0]}
C {opin.sym} -1200 -240 0 0 {name=p10 lab=vtune}
C {iopin.sym} -1200 -200 0 0 {name=p11 lab=vdda}
C {iopin.sym} -1200 -160 0 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN2 l=2u w=0.15u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ib}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vb}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {replica of MN4, base of 3 units} 40 -50 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN20 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=ib}
C {lab_pin.sym} 420 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l7 lab=rg0}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN21 l=2u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=ib}
C {lab_pin.sym} 820 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l11 lab=rg1}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN22 l=2u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=ib}
C {lab_pin.sym} 1220 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 1180 0 0 0 {name=l15 lab=rg2}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MN4 l=2u w=0.15u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=x}
C {lab_pin.sym} 1620 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l19 lab=x}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {filter device, 2 um long for square law and low 1/f noise, 7 units give 52 uS at the 9 MHz code} 1640 -50 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN40 l=2u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=x}
C {lab_pin.sym} 2020 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l23 lab=cg0}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MN41 l=2u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l25 lab=x}
C {lab_pin.sym} 2420 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l27 lab=cg1}
C {lab_pin.sym} 2420 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MN42 l=2u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l29 lab=x}
C {lab_pin.sym} 2820 30 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 2780 0 0 0 {name=l31 lab=cg2}
C {lab_pin.sym} 2820 0 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MN5 l=2u w=0.15u ng=1 m=6 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=vctl}
C {lab_pin.sym} 20 430 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l35 lab=x}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vss}
T {MN5 = 2 x MN4 (a = 2)} 40 350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MN50 l=2u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l37 lab=vctl}
C {lab_pin.sym} 420 430 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l39 lab=cg0}
C {lab_pin.sym} 420 400 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MN51 l=2u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l41 lab=vctl}
C {lab_pin.sym} 820 430 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l43 lab=cg1}
C {lab_pin.sym} 820 400 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MN52 l=2u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l45 lab=vctl}
C {lab_pin.sym} 1220 430 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l47 lab=cg2}
C {lab_pin.sym} 1220 400 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP1 l=1u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l49 lab=vdda}
C {lab_pin.sym} 20 830 0 0 {name=l50 lab=ib}
C {lab_pin.sym} -20 800 0 0 {name=l51 lab=ib}
C {lab_pin.sym} 20 800 0 0 {name=l52 lab=vdda}
T {mirror unit, 1 um long for low gds on vctl and wide to stay saturated in 0.2 V} 40 750 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MP4 l=1u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l53 lab=vdda}
C {lab_pin.sym} 420 830 0 0 {name=l54 lab=x}
C {lab_pin.sym} 380 800 0 0 {name=l55 lab=ib}
C {lab_pin.sym} 420 800 0 0 {name=l56 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MP6 l=1u w=24u ng=3 m=2 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l57 lab=vdda}
C {lab_pin.sym} 820 830 0 0 {name=l58 lab=vctl}
C {lab_pin.sym} 780 800 0 0 {name=l59 lab=ib}
C {lab_pin.sym} 820 800 0 0 {name=l60 lab=vdda}
T {MP6 = 2 units (a = 2)} 840 750 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MP3 l=1u w=24u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l61 lab=vdda}
C {lab_pin.sym} 1220 830 0 0 {name=l62 lab=nb}
C {lab_pin.sym} 1180 800 0 0 {name=l63 lab=ib}
C {lab_pin.sym} 1220 800 0 0 {name=l64 lab=vdda}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MP7 l=1u w=4128u ng=516 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l65 lab=vdda}
C {lab_pin.sym} 1620 830 0 0 {name=l66 lab=pu}
C {lab_pin.sym} 1580 800 0 0 {name=l67 lab=ib}
C {lab_pin.sym} 1620 800 0 0 {name=l68 lab=vwp}
T {up source, b = 172 units for Icp R_eff near 9 V at the 9 MHz code} 1640 750 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MN3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 0 {name=l69 lab=nb}
C {lab_pin.sym} 2020 830 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1980 800 0 0 {name=l71 lab=nb}
C {lab_pin.sym} 2020 800 0 0 {name=l72 lab=vss}
T {tail reference for the dummy buffer} 2040 750 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 800 0 0 {name=MN7 l=2u w=0.15u ng=1 m=516 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 770 0 0 {name=l73 lab=pd}
C {lab_pin.sym} 2420 830 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 2380 800 0 0 {name=l75 lab=vb}
C {lab_pin.sym} 2420 800 0 0 {name=l76 lab=vss}
T {dn sink, b = 172 filter units at vb to track MN2 and follow wcode} 2440 750 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 800 0 0 {name=MN70 l=2u w=0.15u ng=1 m=172 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 770 0 0 {name=l77 lab=pd}
C {lab_pin.sym} 2820 830 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 2780 800 0 0 {name=l79 lab=rg0}
C {lab_pin.sym} 2820 800 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN71 l=2u w=0.15u ng=1 m=344 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l81 lab=pd}
C {lab_pin.sym} 20 1230 0 0 {name=l82 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l83 lab=rg1}
C {lab_pin.sym} 20 1200 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MN72 l=2u w=0.15u ng=1 m=688 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l85 lab=pd}
C {lab_pin.sym} 420 1230 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 380 1200 0 0 {name=l87 lab=rg2}
C {lab_pin.sym} 420 1200 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=MP8 l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 0 {name=l89 lab=pu}
C {lab_pin.sym} 20 1630 0 0 {name=l90 lab=vctl}
C {lab_pin.sym} -20 1600 0 0 {name=l91 lab=gupc}
C {lab_pin.sym} 20 1600 0 0 {name=l92 lab=vwp}
T {steering switch, 40 mV drop at 1.4 mA} 40 1550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=MP9 l=0.13u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l93 lab=pu}
C {lab_pin.sym} 420 1630 0 0 {name=l94 lab=vdum}
C {lab_pin.sym} 380 1600 0 0 {name=l95 lab=gupd}
C {lab_pin.sym} 420 1600 0 0 {name=l96 lab=vwp}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1600 0 0 {name=MN8 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l97 lab=vctl}
C {lab_pin.sym} 820 1630 0 0 {name=l98 lab=pd}
C {lab_pin.sym} 780 1600 0 0 {name=l99 lab=gdnc}
C {lab_pin.sym} 820 1600 0 0 {name=l100 lab=vss}
T {steering switch, wide so pd leaves the sink saturated} 840 1550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=MN9 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l101 lab=vdum}
C {lab_pin.sym} 1220 1630 0 0 {name=l102 lab=pd}
C {lab_pin.sym} 1180 1600 0 0 {name=l103 lab=gdnd}
C {lab_pin.sym} 1220 1600 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=MN10 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l105 lab=bd}
C {lab_pin.sym} 20 2030 0 0 {name=l106 lab=bt}
C {lab_pin.sym} -20 2000 0 0 {name=l107 lab=vctl}
C {lab_pin.sym} 20 2000 0 0 {name=l108 lab=vss}
T {unity-gain buffer holding vdum at vctl} 40 1950 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=MN11 l=0.5u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l109 lab=vdum}
C {lab_pin.sym} 420 2030 0 0 {name=l110 lab=bt}
C {lab_pin.sym} 380 2000 0 0 {name=l111 lab=vdum}
C {lab_pin.sym} 420 2000 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=MP10 l=0.5u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1970 0 0 {name=l113 lab=vbuf}
C {lab_pin.sym} 820 2030 0 0 {name=l114 lab=bd}
C {lab_pin.sym} 780 2000 0 0 {name=l115 lab=bd}
C {lab_pin.sym} 820 2000 0 0 {name=l116 lab=vbuf}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2000 0 0 {name=MP11 l=0.5u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1970 0 0 {name=l117 lab=vbuf}
C {lab_pin.sym} 1220 2030 0 0 {name=l118 lab=vdum}
C {lab_pin.sym} 1180 2000 0 0 {name=l119 lab=bd}
C {lab_pin.sym} 1220 2000 0 0 {name=l120 lab=vbuf}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2000 0 0 {name=MN12 l=1u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1970 0 0 {name=l121 lab=bt}
C {lab_pin.sym} 1620 2030 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 1580 2000 0 0 {name=l123 lab=nb}
C {lab_pin.sym} 1620 2000 0 0 {name=l124 lab=vss}
T {tail of 24 I_B absorbs the parked up and dn mismatch} 1640 1950 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 2000 0 0 {name=C4 w=25u l=25u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 2000 1970 0 0 {name=l125 lab=vdum}
C {lab_pin.sym} 2000 2030 0 0 {name=l126 lab=vss}
T {holds vdum through one-sided pulses} 2040 1950 0 0 0 0.2 0.2 {}
T {buffer load, 48 um: three times the first width holds vdum nearer vctl at the top of the window in spite of the sub-rail drop} 840 1950 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 700 0 0 {name=R91 w=1u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 670 0 0 {name=l906 lab=vdda}
C {lab_pin.sym} 3000 730 0 0 {name=l907 lab=vwp}
T {well of the up source MP7 and the steering pmos, fed through about 2 kohm: the well carries no dc current, so the up source keeps its headroom} 3040 660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 900 0 0 {name=C92 model=cap_cmim w=58u l=58u m=4 spiceprefix=X}
C {lab_pin.sym} 3000 870 0 0 {name=l908 lab=vwp}
C {lab_pin.sym} 3000 930 0 0 {name=l909 lab=vss}
T {pump well reservoir, 20 pF: the 4 pF drain junction of MP7 and the switch junctions on pu swing with every pulse, and their charge lands here instead of on vdda} 3040 860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 1100 0 0 {name=R93 w=4u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 1070 0 0 {name=l910 lab=vdda}
C {lab_pin.sym} 3000 1130 0 0 {name=l911 lab=vbuf}
T {dummy buffer sub-rail, 150 ohm: about 35 mV drop at its 0.23 mA} 3040 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1300 0 0 {name=C93 model=cap_cmim w=58u l=58u m=12 spiceprefix=X}
C {lab_pin.sym} 3000 1270 0 0 {name=l912 lab=vbuf}
C {lab_pin.sym} 3000 1330 0 0 {name=l913 lab=vss}
T {buffer reservoir, 60 pF, 9 ns with R93: vdum follows every vctl excursion, and that charge now comes from here rather than vdda} 3040 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2400 0 0 {name=C1 w=54u l=54u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 0 2370 0 0 {name=l127 lab=vctl}
C {lab_pin.sym} 0 2430 0 0 {name=l128 lab=x}
T {C1, 4.4 pF} 40 2350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 2400 0 0 {name=C2 w=9u l=9u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 400 2370 0 0 {name=l129 lab=x}
C {lab_pin.sym} 400 2430 0 0 {name=l130 lab=vss}
T {C2, 0.12 pF, device gates and vctl load bring it to about 0.28 pF} 440 2350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2400 0 0 {name=R2 w=1u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2370 0 0 {name=l131 lab=vctl}
C {lab_pin.sym} 800 2430 0 0 {name=l132 lab=vtune}
T {R2, 5 kohm} 840 2350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 2400 0 0 {name=C3 w=5.6u l=5.6u model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1200 2370 0 0 {name=l133 lab=vtune}
C {lab_pin.sym} 1200 2430 0 0 {name=l134 lab=vss}
T {C3, 50 fF, with the 0.24 pF varactor load the third pole sits near 110 MHz} 1240 2350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 2400 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 2370 0 0 {name=l135 lab=vctl}
C {lab_pin.sym} 1600 2430 0 0 {name=l136 lab=vss}
T {wire, 100 um est.} 1640 2350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 2400 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 2370 0 0 {name=l137 lab=x}
C {lab_pin.sym} 2000 2430 0 0 {name=l138 lab=vss}
T {wire, 30 um est.} 2040 2350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 2400 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2400 2370 0 0 {name=l139 lab=vtune}
C {lab_pin.sym} 2400 2430 0 0 {name=l140 lab=vss}
T {wire, 50 um est.} 2440 2350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2800 0 0 {name=MPI0a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 0 {name=l141 lab=vdda}
C {lab_pin.sym} 20 2830 0 0 {name=l142 lab=wb0}
C {lab_pin.sym} -20 2800 0 0 {name=l143 lab=wcode[0]}
C {lab_pin.sym} 20 2800 0 0 {name=l144 lab=vdda}
T {width code buffers} 40 2750 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2920 0 0 {name=MNI0a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 0 {name=l145 lab=wb0}
C {lab_pin.sym} 20 2950 0 0 {name=l146 lab=vss}
C {lab_pin.sym} -20 2920 0 0 {name=l147 lab=wcode[0]}
C {lab_pin.sym} 20 2920 0 0 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2800 0 0 {name=MPI0b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2770 0 0 {name=l149 lab=vdda}
C {lab_pin.sym} 420 2830 0 0 {name=l150 lab=w0}
C {lab_pin.sym} 380 2800 0 0 {name=l151 lab=wb0}
C {lab_pin.sym} 420 2800 0 0 {name=l152 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2920 0 0 {name=MNI0b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2890 0 0 {name=l153 lab=w0}
C {lab_pin.sym} 420 2950 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 380 2920 0 0 {name=l155 lab=wb0}
C {lab_pin.sym} 420 2920 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2800 0 0 {name=MNT0a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2770 0 0 {name=l157 lab=x}
C {lab_pin.sym} 820 2830 0 0 {name=l158 lab=cg0}
C {lab_pin.sym} 780 2800 0 0 {name=l159 lab=w0}
C {lab_pin.sym} 820 2800 0 0 {name=l160 lab=vss}
T {gate switches, off units grounded} 840 2750 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 2800 0 0 {name=MPT0a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 2770 0 0 {name=l161 lab=cg0}
C {lab_pin.sym} 970 2830 0 0 {name=l162 lab=x}
C {lab_pin.sym} 930 2800 0 0 {name=l163 lab=wb0}
C {lab_pin.sym} 970 2800 0 0 {name=l164 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2800 0 0 {name=MN0c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2770 0 0 {name=l165 lab=cg0}
C {lab_pin.sym} 1220 2830 0 0 {name=l166 lab=vss}
C {lab_pin.sym} 1180 2800 0 0 {name=l167 lab=wb0}
C {lab_pin.sym} 1220 2800 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2800 0 0 {name=MNT0b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2770 0 0 {name=l169 lab=vb}
C {lab_pin.sym} 1620 2830 0 0 {name=l170 lab=rg0}
C {lab_pin.sym} 1580 2800 0 0 {name=l171 lab=w0}
C {lab_pin.sym} 1620 2800 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 2800 0 0 {name=MPT0b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 2770 0 0 {name=l173 lab=rg0}
C {lab_pin.sym} 1770 2830 0 0 {name=l174 lab=vb}
C {lab_pin.sym} 1730 2800 0 0 {name=l175 lab=wb0}
C {lab_pin.sym} 1770 2800 0 0 {name=l176 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2800 0 0 {name=MN0d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2770 0 0 {name=l177 lab=rg0}
C {lab_pin.sym} 2020 2830 0 0 {name=l178 lab=vss}
C {lab_pin.sym} 1980 2800 0 0 {name=l179 lab=wb0}
C {lab_pin.sym} 2020 2800 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3200 0 0 {name=MPI1a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l181 lab=vdda}
C {lab_pin.sym} 20 3230 0 0 {name=l182 lab=wb1}
C {lab_pin.sym} -20 3200 0 0 {name=l183 lab=wcode[1]}
C {lab_pin.sym} 20 3200 0 0 {name=l184 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3320 0 0 {name=MNI1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3290 0 0 {name=l185 lab=wb1}
C {lab_pin.sym} 20 3350 0 0 {name=l186 lab=vss}
C {lab_pin.sym} -20 3320 0 0 {name=l187 lab=wcode[1]}
C {lab_pin.sym} 20 3320 0 0 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3200 0 0 {name=MPI1b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3170 0 0 {name=l189 lab=vdda}
C {lab_pin.sym} 420 3230 0 0 {name=l190 lab=w1}
C {lab_pin.sym} 380 3200 0 0 {name=l191 lab=wb1}
C {lab_pin.sym} 420 3200 0 0 {name=l192 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3320 0 0 {name=MNI1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3290 0 0 {name=l193 lab=w1}
C {lab_pin.sym} 420 3350 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 380 3320 0 0 {name=l195 lab=wb1}
C {lab_pin.sym} 420 3320 0 0 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3200 0 0 {name=MNT1a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3170 0 0 {name=l197 lab=x}
C {lab_pin.sym} 820 3230 0 0 {name=l198 lab=cg1}
C {lab_pin.sym} 780 3200 0 0 {name=l199 lab=w1}
C {lab_pin.sym} 820 3200 0 0 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 3200 0 0 {name=MPT1a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 3170 0 0 {name=l201 lab=cg1}
C {lab_pin.sym} 970 3230 0 0 {name=l202 lab=x}
C {lab_pin.sym} 930 3200 0 0 {name=l203 lab=wb1}
C {lab_pin.sym} 970 3200 0 0 {name=l204 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3200 0 0 {name=MN1c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 0 {name=l205 lab=cg1}
C {lab_pin.sym} 1220 3230 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 1180 3200 0 0 {name=l207 lab=wb1}
C {lab_pin.sym} 1220 3200 0 0 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3200 0 0 {name=MNT1b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3170 0 0 {name=l209 lab=vb}
C {lab_pin.sym} 1620 3230 0 0 {name=l210 lab=rg1}
C {lab_pin.sym} 1580 3200 0 0 {name=l211 lab=w1}
C {lab_pin.sym} 1620 3200 0 0 {name=l212 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 3200 0 0 {name=MPT1b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 3170 0 0 {name=l213 lab=rg1}
C {lab_pin.sym} 1770 3230 0 0 {name=l214 lab=vb}
C {lab_pin.sym} 1730 3200 0 0 {name=l215 lab=wb1}
C {lab_pin.sym} 1770 3200 0 0 {name=l216 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3200 0 0 {name=MN1d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3170 0 0 {name=l217 lab=rg1}
C {lab_pin.sym} 2020 3230 0 0 {name=l218 lab=vss}
C {lab_pin.sym} 1980 3200 0 0 {name=l219 lab=wb1}
C {lab_pin.sym} 2020 3200 0 0 {name=l220 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3600 0 0 {name=MPI2a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 0 {name=l221 lab=vdda}
C {lab_pin.sym} 20 3630 0 0 {name=l222 lab=wb2}
C {lab_pin.sym} -20 3600 0 0 {name=l223 lab=wcode[2]}
C {lab_pin.sym} 20 3600 0 0 {name=l224 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3720 0 0 {name=MNI2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3690 0 0 {name=l225 lab=wb2}
C {lab_pin.sym} 20 3750 0 0 {name=l226 lab=vss}
C {lab_pin.sym} -20 3720 0 0 {name=l227 lab=wcode[2]}
C {lab_pin.sym} 20 3720 0 0 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3600 0 0 {name=MPI2b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3570 0 0 {name=l229 lab=vdda}
C {lab_pin.sym} 420 3630 0 0 {name=l230 lab=w2}
C {lab_pin.sym} 380 3600 0 0 {name=l231 lab=wb2}
C {lab_pin.sym} 420 3600 0 0 {name=l232 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 3720 0 0 {name=MNI2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 3690 0 0 {name=l233 lab=w2}
C {lab_pin.sym} 420 3750 0 0 {name=l234 lab=vss}
C {lab_pin.sym} 380 3720 0 0 {name=l235 lab=wb2}
C {lab_pin.sym} 420 3720 0 0 {name=l236 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3600 0 0 {name=MNT2a l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3570 0 0 {name=l237 lab=x}
C {lab_pin.sym} 820 3630 0 0 {name=l238 lab=cg2}
C {lab_pin.sym} 780 3600 0 0 {name=l239 lab=w2}
C {lab_pin.sym} 820 3600 0 0 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 3600 0 0 {name=MPT2a l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 3570 0 0 {name=l241 lab=cg2}
C {lab_pin.sym} 970 3630 0 0 {name=l242 lab=x}
C {lab_pin.sym} 930 3600 0 0 {name=l243 lab=wb2}
C {lab_pin.sym} 970 3600 0 0 {name=l244 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3600 0 0 {name=MN2c l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3570 0 0 {name=l245 lab=cg2}
C {lab_pin.sym} 1220 3630 0 0 {name=l246 lab=vss}
C {lab_pin.sym} 1180 3600 0 0 {name=l247 lab=wb2}
C {lab_pin.sym} 1220 3600 0 0 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3600 0 0 {name=MNT2b l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 3570 0 0 {name=l249 lab=vb}
C {lab_pin.sym} 1620 3630 0 0 {name=l250 lab=rg2}
C {lab_pin.sym} 1580 3600 0 0 {name=l251 lab=w2}
C {lab_pin.sym} 1620 3600 0 0 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 3600 0 0 {name=MPT2b l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 3570 0 0 {name=l253 lab=rg2}
C {lab_pin.sym} 1770 3630 0 0 {name=l254 lab=vb}
C {lab_pin.sym} 1730 3600 0 0 {name=l255 lab=wb2}
C {lab_pin.sym} 1770 3600 0 0 {name=l256 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 3600 0 0 {name=MN2d l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 3570 0 0 {name=l257 lab=rg2}
C {lab_pin.sym} 2020 3630 0 0 {name=l258 lab=vss}
C {lab_pin.sym} 1980 3600 0 0 {name=l259 lab=wb2}
C {lab_pin.sym} 2020 3600 0 0 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4000 0 0 {name=MPI3a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 0 {name=l261 lab=vdda}
C {lab_pin.sym} 20 4030 0 0 {name=l262 lab=peb}
C {lab_pin.sym} -20 4000 0 0 {name=l263 lab=preset_en}
C {lab_pin.sym} 20 4000 0 0 {name=l264 lab=vdda}
T {preset buffers} 40 3950 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4120 0 0 {name=MNI3a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4090 0 0 {name=l265 lab=peb}
C {lab_pin.sym} 20 4150 0 0 {name=l266 lab=vss}
C {lab_pin.sym} -20 4120 0 0 {name=l267 lab=preset_en}
C {lab_pin.sym} 20 4120 0 0 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4000 0 0 {name=MPI3b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3970 0 0 {name=l269 lab=vdda}
C {lab_pin.sym} 420 4030 0 0 {name=l270 lab=pe}
C {lab_pin.sym} 380 4000 0 0 {name=l271 lab=peb}
C {lab_pin.sym} 420 4000 0 0 {name=l272 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4120 0 0 {name=MNI3b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 4090 0 0 {name=l273 lab=pe}
C {lab_pin.sym} 420 4150 0 0 {name=l274 lab=vss}
C {lab_pin.sym} 380 4120 0 0 {name=l275 lab=peb}
C {lab_pin.sym} 420 4120 0 0 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4000 0 0 {name=MPG1a l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3970 0 0 {name=l277 lab=vdda}
C {lab_pin.sym} 820 4030 0 0 {name=l278 lab=pdis}
C {lab_pin.sym} 780 4000 0 0 {name=l279 lab=pump_en}
C {lab_pin.sym} 820 4000 0 0 {name=l280 lab=vdda}
T {pump park logic} 840 3950 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 4000 0 0 {name=MPG1b l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 3970 0 0 {name=l281 lab=vdda}
C {lab_pin.sym} 970 4030 0 0 {name=l282 lab=pdis}
C {lab_pin.sym} 930 4000 0 0 {name=l283 lab=peb}
C {lab_pin.sym} 970 4000 0 0 {name=l284 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4120 0 0 {name=MNG1a l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 4090 0 0 {name=l285 lab=pdis}
C {lab_pin.sym} 820 4150 0 0 {name=l286 lab=g1s}
C {lab_pin.sym} 780 4120 0 0 {name=l287 lab=pump_en}
C {lab_pin.sym} 820 4120 0 0 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 4120 0 0 {name=MNG1b l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 4090 0 0 {name=l289 lab=g1s}
C {lab_pin.sym} 970 4150 0 0 {name=l290 lab=vss}
C {lab_pin.sym} 930 4120 0 0 {name=l291 lab=peb}
C {lab_pin.sym} 970 4120 0 0 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4000 0 0 {name=MPI4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3970 0 0 {name=l293 lab=vdda}
C {lab_pin.sym} 1220 4030 0 0 {name=l294 lab=pen}
C {lab_pin.sym} 1180 4000 0 0 {name=l295 lab=pdis}
C {lab_pin.sym} 1220 4000 0 0 {name=l296 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4120 0 0 {name=MNI4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4090 0 0 {name=l297 lab=pen}
C {lab_pin.sym} 1220 4150 0 0 {name=l298 lab=vss}
C {lab_pin.sym} 1180 4120 0 0 {name=l299 lab=pdis}
C {lab_pin.sym} 1220 4120 0 0 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4400 0 0 {name=MPG2a l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4370 0 0 {name=l301 lab=vdrv}
C {lab_pin.sym} 20 4430 0 0 {name=l302 lab=hupd}
C {lab_pin.sym} -20 4400 0 0 {name=l303 lab=up}
C {lab_pin.sym} 20 4400 0 0 {name=l304 lab=vdrv}
T {steering drivers, two stages a switch. Each switch turns on through the strong device of its inverter and off through the weak one, so both steering pairs make before they break and pu never floats. The enable devices sit at the rail at four times the signal width, so the NOR and NAND switch like inverters at every corner.} 40 4350 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 4400 0 0 {name=MPG2b l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 4370 0 0 {name=l305 lab=vdrv}
C {lab_pin.sym} 170 4430 0 0 {name=l306 lab=hupd}
C {lab_pin.sym} 130 4400 0 0 {name=l307 lab=pen}
C {lab_pin.sym} 170 4400 0 0 {name=l308 lab=vdrv}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4520 0 0 {name=MNG2a l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4490 0 0 {name=l309 lab=hupd}
C {lab_pin.sym} 20 4550 0 0 {name=l310 lab=g2s}
C {lab_pin.sym} -20 4520 0 0 {name=l311 lab=up}
C {lab_pin.sym} 20 4520 0 0 {name=l312 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 4520 0 0 {name=MNG2b l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable at the rail, 4x the signal width} 190 4470 0 0 0.15 0.15 {}
C {lab_pin.sym} 170 4490 0 0 {name=l313 lab=g2s}
C {lab_pin.sym} 170 4550 0 0 {name=l314 lab=vss}
C {lab_pin.sym} 130 4520 0 0 {name=l315 lab=pen}
C {lab_pin.sym} 170 4520 0 0 {name=l316 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4400 0 0 {name=MPI8 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak: pmos switch off slowly} 840 4350 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 4370 0 0 {name=l325 lab=vdrv}
C {lab_pin.sym} 820 4430 0 0 {name=l326 lab=gupc}
C {lab_pin.sym} 780 4400 0 0 {name=l327 lab=hupc}
C {lab_pin.sym} 820 4400 0 0 {name=l328 lab=vdrv}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4520 0 0 {name=MNI8 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong: pmos switch on fast} 840 4470 0 0 0.15 0.15 {}
C {lab_pin.sym} 820 4490 0 0 {name=l329 lab=gupc}
C {lab_pin.sym} 820 4550 0 0 {name=l330 lab=vss}
C {lab_pin.sym} 780 4520 0 0 {name=l331 lab=hupc}
C {lab_pin.sym} 820 4520 0 0 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4400 0 0 {name=MPG3a l=0.13u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 4370 0 0 {name=l333 lab=g3s}
C {lab_pin.sym} 1220 4430 0 0 {name=l334 lab=hupc}
C {lab_pin.sym} 1180 4400 0 0 {name=l335 lab=upb}
C {lab_pin.sym} 1220 4400 0 0 {name=l336 lab=vdrv}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 4400 0 0 {name=MPG3b l=0.13u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable at the rail, 4x the 24u signal device} 1390 4350 0 0 0.15 0.15 {}
C {lab_pin.sym} 1370 4370 0 0 {name=l337 lab=vdrv}
C {lab_pin.sym} 1370 4430 0 0 {name=l338 lab=g3s}
C {lab_pin.sym} 1330 4400 0 0 {name=l339 lab=pdis}
C {lab_pin.sym} 1370 4400 0 0 {name=l340 lab=vdrv}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4520 0 0 {name=MNG3a l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 4490 0 0 {name=l341 lab=hupc}
C {lab_pin.sym} 1220 4550 0 0 {name=l342 lab=vss}
C {lab_pin.sym} 1180 4520 0 0 {name=l343 lab=upb}
C {lab_pin.sym} 1220 4520 0 0 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 4520 0 0 {name=MNG3b l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1370 4490 0 0 {name=l345 lab=hupc}
C {lab_pin.sym} 1370 4550 0 0 {name=l346 lab=vss}
C {lab_pin.sym} 1330 4520 0 0 {name=l347 lab=pdis}
C {lab_pin.sym} 1370 4520 0 0 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 4400 0 0 {name=MPI10 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak: pmos switch off slowly} 2040 4350 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 4370 0 0 {name=l357 lab=vdrv}
C {lab_pin.sym} 2020 4430 0 0 {name=l358 lab=gupd}
C {lab_pin.sym} 1980 4400 0 0 {name=l359 lab=hupd}
C {lab_pin.sym} 2020 4400 0 0 {name=l360 lab=vdrv}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 4520 0 0 {name=MNI10 l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {strong: pmos switch on fast} 2040 4470 0 0 0.15 0.15 {}
C {lab_pin.sym} 2020 4490 0 0 {name=l361 lab=gupd}
C {lab_pin.sym} 2020 4550 0 0 {name=l362 lab=vss}
C {lab_pin.sym} 1980 4520 0 0 {name=l363 lab=hupd}
C {lab_pin.sym} 2020 4520 0 0 {name=l364 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4800 0 0 {name=MPG4a l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4770 0 0 {name=l365 lab=vdrv}
C {lab_pin.sym} 20 4830 0 0 {name=l366 lab=hdnc}
C {lab_pin.sym} -20 4800 0 0 {name=l367 lab=dn}
C {lab_pin.sym} 20 4800 0 0 {name=l368 lab=vdrv}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 4800 0 0 {name=MPG4b l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 4770 0 0 {name=l369 lab=vdrv}
C {lab_pin.sym} 170 4830 0 0 {name=l370 lab=hdnc}
C {lab_pin.sym} 130 4800 0 0 {name=l371 lab=pen}
C {lab_pin.sym} 170 4800 0 0 {name=l372 lab=vdrv}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4920 0 0 {name=MNG4a l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4890 0 0 {name=l373 lab=hdnc}
C {lab_pin.sym} 20 4950 0 0 {name=l374 lab=g4s}
C {lab_pin.sym} -20 4920 0 0 {name=l375 lab=dn}
C {lab_pin.sym} 20 4920 0 0 {name=l376 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 4920 0 0 {name=MNG4b l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
T {enable at the rail, 4x the signal width} 190 4870 0 0 0.15 0.15 {}
C {lab_pin.sym} 170 4890 0 0 {name=l377 lab=g4s}
C {lab_pin.sym} 170 4950 0 0 {name=l378 lab=vss}
C {lab_pin.sym} 130 4920 0 0 {name=l379 lab=pen}
C {lab_pin.sym} 170 4920 0 0 {name=l380 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4800 0 0 {name=MPI11 l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {strong: nmos switch on fast} 440 4750 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 4770 0 0 {name=l381 lab=vdrv}
C {lab_pin.sym} 420 4830 0 0 {name=l382 lab=gdnc}
C {lab_pin.sym} 380 4800 0 0 {name=l383 lab=hdnc}
C {lab_pin.sym} 420 4800 0 0 {name=l384 lab=vdrv}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4920 0 0 {name=MNI11 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak: nmos switch off slowly} 440 4870 0 0 0.15 0.15 {}
C {lab_pin.sym} 420 4890 0 0 {name=l385 lab=gdnc}
C {lab_pin.sym} 420 4950 0 0 {name=l386 lab=vss}
C {lab_pin.sym} 380 4920 0 0 {name=l387 lab=hdnc}
C {lab_pin.sym} 420 4920 0 0 {name=l388 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 4800 0 0 {name=MPG5a l=0.13u w=24u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 4770 0 0 {name=l389 lab=g5s}
C {lab_pin.sym} 820 4830 0 0 {name=l390 lab=hdnd}
C {lab_pin.sym} 780 4800 0 0 {name=l391 lab=dnb}
C {lab_pin.sym} 820 4800 0 0 {name=l392 lab=vdrv}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 4800 0 0 {name=MPG5b l=0.13u w=96u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
T {enable at the rail, 4x the 24u signal device} 990 4750 0 0 0.15 0.15 {}
C {lab_pin.sym} 970 4770 0 0 {name=l393 lab=vdrv}
C {lab_pin.sym} 970 4830 0 0 {name=l394 lab=g5s}
C {lab_pin.sym} 930 4800 0 0 {name=l395 lab=pdis}
C {lab_pin.sym} 970 4800 0 0 {name=l396 lab=vdrv}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 4920 0 0 {name=MNG5a l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 4890 0 0 {name=l397 lab=hdnd}
C {lab_pin.sym} 820 4950 0 0 {name=l398 lab=vss}
C {lab_pin.sym} 780 4920 0 0 {name=l399 lab=dnb}
C {lab_pin.sym} 820 4920 0 0 {name=l400 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 4920 0 0 {name=MNG5b l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 970 4890 0 0 {name=l401 lab=hdnd}
C {lab_pin.sym} 970 4950 0 0 {name=l402 lab=vss}
C {lab_pin.sym} 930 4920 0 0 {name=l403 lab=pdis}
C {lab_pin.sym} 970 4920 0 0 {name=l404 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 4800 0 0 {name=MPI12 l=0.13u w=40u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {strong: nmos switch on fast} 1240 4750 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 4770 0 0 {name=l405 lab=vdrv}
C {lab_pin.sym} 1220 4830 0 0 {name=l406 lab=gdnd}
C {lab_pin.sym} 1180 4800 0 0 {name=l407 lab=hdnd}
C {lab_pin.sym} 1220 4800 0 0 {name=l408 lab=vdrv}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 4920 0 0 {name=MNI12 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak: nmos switch off slowly} 1240 4870 0 0 0.15 0.15 {}
C {lab_pin.sym} 1220 4890 0 0 {name=l409 lab=gdnd}
C {lab_pin.sym} 1220 4950 0 0 {name=l410 lab=vss}
C {lab_pin.sym} 1180 4920 0 0 {name=l411 lab=hdnd}
C {lab_pin.sym} 1220 4920 0 0 {name=l412 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5200 0 0 {name=MP12 l=0.13u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5170 0 0 {name=l413 lab=vdrv}
C {lab_pin.sym} 20 5230 0 0 {name=l414 lab=dtop}
C {lab_pin.sym} -20 5200 0 0 {name=l415 lab=peb}
C {lab_pin.sym} 20 5200 0 0 {name=l416 lab=vdrv}
T {divider switch, on only while preset_en is high} 40 5150 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 5200 0 0 {name=R3 w=1u l=9.34u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 5170 0 0 {name=l417 lab=dtop}
C {lab_pin.sym} 400 5230 0 0 {name=l418 lab=t75}
T {preset divider, 100 uA, lengths include end and switch resistance} 440 5150 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 5200 0 0 {name=R4 w=1u l=3.61u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 5170 0 0 {name=l419 lab=t75}
C {lab_pin.sym} 800 5230 0 0 {name=l420 lab=t65}
C {sg13g2_pr/rppd.sym} 1200 5200 0 0 {name=R5 w=1u l=3.61u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 5170 0 0 {name=l421 lab=t65}
C {lab_pin.sym} 1200 5230 0 0 {name=l422 lab=t55}
C {sg13g2_pr/rppd.sym} 1600 5200 0 0 {name=R6 w=1u l=21.14u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 5170 0 0 {name=l423 lab=t55}
C {lab_pin.sym} 1600 5230 0 0 {name=l424 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 5600 0 0 {name=MPI5a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 5570 0 0 {name=l425 lab=vdda}
C {lab_pin.sym} 20 5630 0 0 {name=l426 lab=s0b}
C {lab_pin.sym} -20 5600 0 0 {name=l427 lab=preset_sel[0]}
C {lab_pin.sym} 20 5600 0 0 {name=l428 lab=vdda}
T {select buffers} 40 5550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5720 0 0 {name=MNI5a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5690 0 0 {name=l429 lab=s0b}
C {lab_pin.sym} 20 5750 0 0 {name=l430 lab=vss}
C {lab_pin.sym} -20 5720 0 0 {name=l431 lab=preset_sel[0]}
C {lab_pin.sym} 20 5720 0 0 {name=l432 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 5600 0 0 {name=MPI5b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 5570 0 0 {name=l433 lab=vdda}
C {lab_pin.sym} 420 5630 0 0 {name=l434 lab=s0}
C {lab_pin.sym} 380 5600 0 0 {name=l435 lab=s0b}
C {lab_pin.sym} 420 5600 0 0 {name=l436 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 5720 0 0 {name=MNI5b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 5690 0 0 {name=l437 lab=s0}
C {lab_pin.sym} 420 5750 0 0 {name=l438 lab=vss}
C {lab_pin.sym} 380 5720 0 0 {name=l439 lab=s0b}
C {lab_pin.sym} 420 5720 0 0 {name=l440 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 5600 0 0 {name=MPI6a l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 5570 0 0 {name=l441 lab=vdda}
C {lab_pin.sym} 820 5630 0 0 {name=l442 lab=s1b}
C {lab_pin.sym} 780 5600 0 0 {name=l443 lab=preset_sel[1]}
C {lab_pin.sym} 820 5600 0 0 {name=l444 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 5720 0 0 {name=MNI6a l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 5690 0 0 {name=l445 lab=s1b}
C {lab_pin.sym} 820 5750 0 0 {name=l446 lab=vss}
C {lab_pin.sym} 780 5720 0 0 {name=l447 lab=preset_sel[1]}
C {lab_pin.sym} 820 5720 0 0 {name=l448 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 5600 0 0 {name=MPI6b l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 5570 0 0 {name=l449 lab=vdda}
C {lab_pin.sym} 1220 5630 0 0 {name=l450 lab=s1}
C {lab_pin.sym} 1180 5600 0 0 {name=l451 lab=s1b}
C {lab_pin.sym} 1220 5600 0 0 {name=l452 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 5720 0 0 {name=MNI6b l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 5690 0 0 {name=l453 lab=s1}
C {lab_pin.sym} 1220 5750 0 0 {name=l454 lab=vss}
C {lab_pin.sym} 1180 5720 0 0 {name=l455 lab=s1b}
C {lab_pin.sym} 1220 5720 0 0 {name=l456 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6000 0 0 {name=MNT4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5970 0 0 {name=l457 lab=t55}
C {lab_pin.sym} 20 6030 0 0 {name=l458 lab=pm1}
C {lab_pin.sym} -20 6000 0 0 {name=l459 lab=s1b}
C {lab_pin.sym} 20 6000 0 0 {name=l460 lab=vss}
T {preset selector} 40 5950 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 6000 0 0 {name=MPT4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 5970 0 0 {name=l461 lab=pm1}
C {lab_pin.sym} 170 6030 0 0 {name=l462 lab=t55}
C {lab_pin.sym} 130 6000 0 0 {name=l463 lab=s1}
C {lab_pin.sym} 170 6000 0 0 {name=l464 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 6000 0 0 {name=MNT5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 5970 0 0 {name=l465 lab=t75}
C {lab_pin.sym} 420 6030 0 0 {name=l466 lab=pm1}
C {lab_pin.sym} 380 6000 0 0 {name=l467 lab=s1}
C {lab_pin.sym} 420 6000 0 0 {name=l468 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 6000 0 0 {name=MPT5 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 5970 0 0 {name=l469 lab=pm1}
C {lab_pin.sym} 570 6030 0 0 {name=l470 lab=t75}
C {lab_pin.sym} 530 6000 0 0 {name=l471 lab=s1b}
C {lab_pin.sym} 570 6000 0 0 {name=l472 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 6000 0 0 {name=MNT6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 5970 0 0 {name=l473 lab=pm1}
C {lab_pin.sym} 820 6030 0 0 {name=l474 lab=pm2}
C {lab_pin.sym} 780 6000 0 0 {name=l475 lab=s0b}
C {lab_pin.sym} 820 6000 0 0 {name=l476 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 6000 0 0 {name=MPT6 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 5970 0 0 {name=l477 lab=pm2}
C {lab_pin.sym} 970 6030 0 0 {name=l478 lab=pm1}
C {lab_pin.sym} 930 6000 0 0 {name=l479 lab=s0}
C {lab_pin.sym} 970 6000 0 0 {name=l480 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 6000 0 0 {name=MNT7 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 5970 0 0 {name=l481 lab=t65}
C {lab_pin.sym} 1220 6030 0 0 {name=l482 lab=pm2}
C {lab_pin.sym} 1180 6000 0 0 {name=l483 lab=s0}
C {lab_pin.sym} 1220 6000 0 0 {name=l484 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 6000 0 0 {name=MPT7 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 5970 0 0 {name=l485 lab=pm2}
C {lab_pin.sym} 1370 6030 0 0 {name=l486 lab=t65}
C {lab_pin.sym} 1330 6000 0 0 {name=l487 lab=s0b}
C {lab_pin.sym} 1370 6000 0 0 {name=l488 lab=vdda}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 6000 0 0 {name=MNT8 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 5970 0 0 {name=l489 lab=pm2}
C {lab_pin.sym} 1620 6030 0 0 {name=l490 lab=vctl}
C {lab_pin.sym} 1580 6000 0 0 {name=l491 lab=pe}
C {lab_pin.sym} 1620 6000 0 0 {name=l492 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 6000 0 0 {name=MPT8 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1770 5970 0 0 {name=l493 lab=vctl}
C {lab_pin.sym} 1770 6030 0 0 {name=l494 lab=pm2}
C {lab_pin.sym} 1730 6000 0 0 {name=l495 lab=peb}
C {lab_pin.sym} 1770 6000 0 0 {name=l496 lab=vdda}
C {sg13g2_pr/rppd.sym} 3000 100 0 0 {name=R90 w=4u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 70 0 0 {name=l900 lab=vdda}
C {lab_pin.sym} 3000 130 0 0 {name=l901 lab=vdrv}
T {driver supply filter, 200 ohm: the switch gates draw 0.1 mA on average and their edge charge stays off vdda} 3040 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 300 0 0 {name=C90 model=cap_cmim w=58u l=58u m=16 spiceprefix=X}
C {lab_pin.sym} 3000 270 0 0 {name=l902 lab=vdrv}
C {lab_pin.sym} 3000 330 0 0 {name=l903 lab=vss}
T {driver reservoir, 80 pF: with R90 the refill of each cycle spreads over 16 ns, so little of the drivers' 200 MHz draw reaches vdda} 3040 260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 500 0 0 {name=C91 model=cap_cmim w=58u l=58u m=2 spiceprefix=X}
C {lab_pin.sym} 3000 470 0 0 {name=l904 lab=vb}
C {lab_pin.sym} 3000 530 0 0 {name=l905 lab=vss}
T {vb reservoir, 10 pF against the gate kick of the pump sinks} 3040 460 0 0 0.2 0.2 {}
