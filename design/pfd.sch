v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=ref}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=fb}
C {ipin.sym} -400 -380 0 0 {name=p9 lab=pump_en}
C {opin.sym} -400 -320 0 0 {name=p3 lab=up}
C {opin.sym} -400 -280 0 0 {name=p4 lab=upb}
C {opin.sym} -400 -240 0 0 {name=p5 lab=dn}
C {opin.sym} -400 -200 0 0 {name=p6 lab=dnb}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1u l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=pu}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ref}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {precharge: 2u, so x is ready within 0.5 ns of release at slow} 40 -60 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2u l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=pu}
C {lab_pin.sym} 320 30 0 0 {name=l6 lab=xu}
C {lab_pin.sym} 280 0 0 0 {name=l7 lab=rst}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN1u l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP3u l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 440 0 0 {name=MP1d l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 20 470 0 0 {name=l62 lab=pd}
C {lab_pin.sym} -20 440 0 0 {name=l63 lab=fb}
C {lab_pin.sym} 20 440 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 440 0 0 {name=MP2d l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 410 0 0 {name=l65 lab=pd}
C {lab_pin.sym} 320 470 0 0 {name=l66 lab=xd}
C {lab_pin.sym} 280 440 0 0 {name=l67 lab=rst}
C {lab_pin.sym} 320 440 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 440 0 0 {name=MN1d l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 440 0 0 {name=MP3d l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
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
T {replica of the pump's dn steering chain at a quarter of its size, a NAND with its rail device at four times the signal width and a switch driver with a strong pull-up into a quarter of MN8's gate. The reset waits until the copy of the switch has turned on, so the overlap follows the switches' turn-on at every corner.} 40 820 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 880 0 0 {name=MPar l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 0 {name=l1000 lab=vdd}
C {lab_pin.sym} 20 910 0 0 {name=l1001 lab=aur}
C {lab_pin.sym} -20 880 0 0 {name=l1002 lab=yu}
C {lab_pin.sym} 20 880 0 0 {name=l1003 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 880 0 0 {name=MNar l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 850 0 0 {name=l1004 lab=aur}
C {lab_pin.sym} 320 910 0 0 {name=l1005 lab=vss}
C {lab_pin.sym} 280 880 0 0 {name=l1006 lab=yu}
C {lab_pin.sym} 320 880 0 0 {name=l1007 lab=vss}
T {own input inverters, so au and ad keep their load. Skewed high, so they answer early on the slow fall of y and barely load it; only their rising edge starts the reset.} 340 840 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 880 0 0 {name=MPdr l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 850 0 0 {name=l1008 lab=vdd}
C {lab_pin.sym} 620 910 0 0 {name=l1009 lab=adr}
C {lab_pin.sym} 580 880 0 0 {name=l1010 lab=yd}
C {lab_pin.sym} 620 880 0 0 {name=l1011 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 880 0 0 {name=MNdr l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 850 0 0 {name=l1012 lab=adr}
C {lab_pin.sym} 920 910 0 0 {name=l1013 lab=vss}
C {lab_pin.sym} 880 880 0 0 {name=l1014 lab=yd}
C {lab_pin.sym} 920 880 0 0 {name=l1015 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 880 0 0 {name=MNra1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 850 0 0 {name=l1016 lab=hr}
C {lab_pin.sym} 1220 910 0 0 {name=l1017 lab=ra}
C {lab_pin.sym} 1180 880 0 0 {name=l1018 lab=aur}
C {lab_pin.sym} 1220 880 0 0 {name=l1019 lab=vss}
T {two stacks, either input may come last} 1240 840 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 880 0 0 {name=MNra2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 850 0 0 {name=l1020 lab=ra}
C {lab_pin.sym} 1520 910 0 0 {name=l1021 lab=vss}
C {lab_pin.sym} 1480 880 0 0 {name=l1022 lab=adr}
C {lab_pin.sym} 1520 880 0 0 {name=l1023 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 880 0 0 {name=MNrb1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 850 0 0 {name=l1024 lab=hr}
C {lab_pin.sym} 1820 910 0 0 {name=l1025 lab=rb}
C {lab_pin.sym} 1780 880 0 0 {name=l1026 lab=adr}
C {lab_pin.sym} 1820 880 0 0 {name=l1027 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 880 0 0 {name=MNrb2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 850 0 0 {name=l1028 lab=rb}
C {lab_pin.sym} 2120 910 0 0 {name=l1029 lab=vss}
C {lab_pin.sym} 2080 880 0 0 {name=l1030 lab=aur}
C {lab_pin.sym} 2120 880 0 0 {name=l1031 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MPra l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l1032 lab=vdd}
C {lab_pin.sym} 20 1130 0 0 {name=l1033 lab=hr}
C {lab_pin.sym} -20 1100 0 0 {name=l1034 lab=aur}
C {lab_pin.sym} 20 1100 0 0 {name=l1035 lab=vdd}
T {NAND pull-ups at 1u: only the release uses them, and small they keep aur and adr light} 40 1060 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=MPrb l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l1036 lab=vdd}
C {lab_pin.sym} 320 1130 0 0 {name=l1037 lab=hr}
C {lab_pin.sym} 280 1100 0 0 {name=l1038 lab=adr}
C {lab_pin.sym} 320 1100 0 0 {name=l1039 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MPri l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1070 0 0 {name=l1040 lab=vdd}
C {lab_pin.sym} 620 1130 0 0 {name=l1041 lab=rst}
C {lab_pin.sym} 580 1100 0 0 {name=l1042 lab=hr}
C {lab_pin.sym} 620 1100 0 0 {name=l1043 lab=vdd}
T {strong pull-up, quarter of MPI11} 640 1060 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=MNri l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l1044 lab=rst}
C {lab_pin.sym} 920 1130 0 0 {name=l1045 lab=n1}
C {lab_pin.sym} 880 1100 0 0 {name=l1046 lab=hr}
C {lab_pin.sym} 920 1100 0 0 {name=l1047 lab=vss}
T {weak release, quarter of MNI11} 940 1060 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MNrq l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1070 0 0 {name=l1048 lab=n1}
C {lab_pin.sym} 1220 1130 0 0 {name=l1049 lab=n2}
C {lab_pin.sym} 1180 1100 0 0 {name=l1050 lab=run}
C {lab_pin.sym} 1220 1100 0 0 {name=l1051 lab=vss}
T {hold devices at the rail, 4x} 1240 1060 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1100 0 0 {name=MNre l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 0 {name=l1052 lab=n2}
C {lab_pin.sym} 1520 1130 0 0 {name=l1053 lab=vss}
C {lab_pin.sym} 1480 1100 0 0 {name=l1054 lab=pump_en}
C {lab_pin.sym} 1520 1100 0 0 {name=l1055 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1100 0 0 {name=MPrq l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1070 0 0 {name=l1056 lab=vdd}
C {lab_pin.sym} 1820 1130 0 0 {name=l1057 lab=rst}
C {lab_pin.sym} 1780 1100 0 0 {name=l1058 lab=run}
C {lab_pin.sym} 1820 1100 0 0 {name=l1059 lab=vdd}
T {hold: small, only static} 1840 1060 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1100 0 0 {name=MPre l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 0 {name=l1060 lab=vdd}
C {lab_pin.sym} 2120 1130 0 0 {name=l1061 lab=rst}
C {lab_pin.sym} 2080 1100 0 0 {name=l1062 lab=pump_en}
C {lab_pin.sym} 2120 1100 0 0 {name=l1063 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1320 0 0 {name=MNrl l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 0 {name=l1064 lab=vss}
C {lab_pin.sym} 20 1350 0 0 {name=l1065 lab=vss}
C {lab_pin.sym} -20 1320 0 0 {name=l1066 lab=rst}
C {lab_pin.sym} 20 1320 0 0 {name=l1067 lab=vss}
T {quarter of MN8's gate, 80u ng=16} 40 1280 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 1320 0 0 {name=Cwr model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1290 0 0 {name=l1068 lab=rst}
C {lab_pin.sym} 300 1350 0 0 {name=l1069 lab=vss}
T {wire, 20 um est.} 340 1280 0 0 0 0.2 0.2 {}
T {pump_en retimed to the falling edge of ref, so the reset lets go half a period from either rising edge and each fb edge pairs with its nearest ref edge. Minimum devices, since pump_en is static.} 40 1480 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=MPc l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1510 0 0 {name=l1070 lab=vdd}
C {lab_pin.sym} 20 1570 0 0 {name=l1071 lab=refb}
C {lab_pin.sym} -20 1540 0 0 {name=l1072 lab=ref}
C {lab_pin.sym} 20 1540 0 0 {name=l1073 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1540 0 0 {name=MNc l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1510 0 0 {name=l1074 lab=refb}
C {lab_pin.sym} 320 1570 0 0 {name=l1075 lab=vss}
C {lab_pin.sym} 280 1540 0 0 {name=l1076 lab=ref}
C {lab_pin.sym} 320 1540 0 0 {name=l1077 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1540 0 0 {name=MPcf l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1510 0 0 {name=l1078 lab=vdd}
C {lab_pin.sym} 620 1570 0 0 {name=l1079 lab=fbb}
C {lab_pin.sym} 580 1540 0 0 {name=l1080 lab=fb}
C {lab_pin.sym} 620 1540 0 0 {name=l1081 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1540 0 0 {name=MNcf l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1510 0 0 {name=l1082 lab=fbb}
C {lab_pin.sym} 920 1570 0 0 {name=l1083 lab=vss}
C {lab_pin.sym} 880 1540 0 0 {name=l1084 lab=fb}
C {lab_pin.sym} 920 1540 0 0 {name=l1085 lab=vss}
T {dummy: fb carries the same load as ref, to avoid a static offset} 640 1500 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1540 0 0 {name=MPc2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1510 0 0 {name=l1086 lab=vdd}
C {lab_pin.sym} 1220 1570 0 0 {name=l1087 lab=refd}
C {lab_pin.sym} 1180 1540 0 0 {name=l1088 lab=refb}
C {lab_pin.sym} 1220 1540 0 0 {name=l1089 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1540 0 0 {name=MNc2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1510 0 0 {name=l1090 lab=refd}
C {lab_pin.sym} 1520 1570 0 0 {name=l1091 lab=vss}
C {lab_pin.sym} 1480 1540 0 0 {name=l1092 lab=refb}
C {lab_pin.sym} 1520 1540 0 0 {name=l1093 lab=vss}
T {master, open while ref is high} 40 1720 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1760 0 0 {name=MNm1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1730 0 0 {name=l1094 lab=pump_en}
C {lab_pin.sym} 20 1790 0 0 {name=l1095 lab=m}
C {lab_pin.sym} -20 1760 0 0 {name=l1096 lab=refd}
C {lab_pin.sym} 20 1760 0 0 {name=l1097 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1760 0 0 {name=MPm1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1730 0 0 {name=l1098 lab=m}
C {lab_pin.sym} 320 1790 0 0 {name=l1099 lab=pump_en}
C {lab_pin.sym} 280 1760 0 0 {name=l1100 lab=refb}
C {lab_pin.sym} 320 1760 0 0 {name=l1101 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1760 0 0 {name=MPm2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1730 0 0 {name=l1102 lab=vdd}
C {lab_pin.sym} 620 1790 0 0 {name=l1103 lab=mb}
C {lab_pin.sym} 580 1760 0 0 {name=l1104 lab=m}
C {lab_pin.sym} 620 1760 0 0 {name=l1105 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1760 0 0 {name=MNm2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1730 0 0 {name=l1106 lab=mb}
C {lab_pin.sym} 920 1790 0 0 {name=l1107 lab=vss}
C {lab_pin.sym} 880 1760 0 0 {name=l1108 lab=m}
C {lab_pin.sym} 920 1760 0 0 {name=l1109 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1760 0 0 {name=MPm3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1730 0 0 {name=l1110 lab=vdd}
C {lab_pin.sym} 1220 1790 0 0 {name=l1111 lab=mf}
C {lab_pin.sym} 1180 1760 0 0 {name=l1112 lab=mb}
C {lab_pin.sym} 1220 1760 0 0 {name=l1113 lab=vdd}
T {weak keepers, 0.5u long} 1240 1720 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1760 0 0 {name=MNm3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1730 0 0 {name=l1114 lab=mf}
C {lab_pin.sym} 1520 1790 0 0 {name=l1115 lab=vss}
C {lab_pin.sym} 1480 1760 0 0 {name=l1116 lab=mb}
C {lab_pin.sym} 1520 1760 0 0 {name=l1117 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1760 0 0 {name=MNm4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1730 0 0 {name=l1118 lab=mf}
C {lab_pin.sym} 1820 1790 0 0 {name=l1119 lab=m}
C {lab_pin.sym} 1780 1760 0 0 {name=l1120 lab=refb}
C {lab_pin.sym} 1820 1760 0 0 {name=l1121 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1760 0 0 {name=MPm4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1730 0 0 {name=l1122 lab=m}
C {lab_pin.sym} 2120 1790 0 0 {name=l1123 lab=mf}
C {lab_pin.sym} 2080 1760 0 0 {name=l1124 lab=refd}
C {lab_pin.sym} 2120 1760 0 0 {name=l1125 lab=vdd}
T {slave, open while ref is low} 40 1940 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1980 0 0 {name=MNs1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1950 0 0 {name=l1126 lab=mb}
C {lab_pin.sym} 20 2010 0 0 {name=l1127 lab=s}
C {lab_pin.sym} -20 1980 0 0 {name=l1128 lab=refb}
C {lab_pin.sym} 20 1980 0 0 {name=l1129 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1980 0 0 {name=MPs1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1950 0 0 {name=l1130 lab=s}
C {lab_pin.sym} 320 2010 0 0 {name=l1131 lab=mb}
C {lab_pin.sym} 280 1980 0 0 {name=l1132 lab=refd}
C {lab_pin.sym} 320 1980 0 0 {name=l1133 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1980 0 0 {name=MPs2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1950 0 0 {name=l1134 lab=vdd}
C {lab_pin.sym} 620 2010 0 0 {name=l1135 lab=run}
C {lab_pin.sym} 580 1980 0 0 {name=l1136 lab=s}
C {lab_pin.sym} 620 1980 0 0 {name=l1137 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1980 0 0 {name=MNs2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1950 0 0 {name=l1138 lab=run}
C {lab_pin.sym} 920 2010 0 0 {name=l1139 lab=vss}
C {lab_pin.sym} 880 1980 0 0 {name=l1140 lab=s}
C {lab_pin.sym} 920 1980 0 0 {name=l1141 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1980 0 0 {name=MPs3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1950 0 0 {name=l1142 lab=vdd}
C {lab_pin.sym} 1220 2010 0 0 {name=l1143 lab=sf}
C {lab_pin.sym} 1180 1980 0 0 {name=l1144 lab=run}
C {lab_pin.sym} 1220 1980 0 0 {name=l1145 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1980 0 0 {name=MNs3 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1950 0 0 {name=l1146 lab=sf}
C {lab_pin.sym} 1520 2010 0 0 {name=l1147 lab=vss}
C {lab_pin.sym} 1480 1980 0 0 {name=l1148 lab=run}
C {lab_pin.sym} 1520 1980 0 0 {name=l1149 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1980 0 0 {name=MNs4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1950 0 0 {name=l1150 lab=sf}
C {lab_pin.sym} 1820 2010 0 0 {name=l1151 lab=s}
C {lab_pin.sym} 1780 1980 0 0 {name=l1152 lab=refd}
C {lab_pin.sym} 1820 1980 0 0 {name=l1153 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1980 0 0 {name=MPs4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1950 0 0 {name=l1154 lab=s}
C {lab_pin.sym} 2120 2010 0 0 {name=l1155 lab=sf}
C {lab_pin.sym} 2080 1980 0 0 {name=l1156 lab=refb}
C {lab_pin.sym} 2120 1980 0 0 {name=l1157 lab=vdd}
