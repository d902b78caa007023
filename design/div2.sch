v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -280 0 0 {name=p4 lab=outn}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=ibias}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 -300 0 0 {name=C1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} -400 -330 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -400 -270 0 0 {name=l2 lab=clkp}
T {300 fF, passes about 0.9 of the tank swing to the gate} -360 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -400 -150 0 0 {name=C2 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} -400 -180 0 0 {name=l3 lab=inn}
C {lab_pin.sym} -400 -120 0 0 {name=l4 lab=clkn}
C {sg13g2_pr/rppd.sym} -400 0 0 0 {name=R1 w=0.5u l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 -30 0 0 {name=l5 lab=clkp}
C {lab_pin.sym} -400 30 0 0 {name=l6 lab=tap}
T {5 k to the tap, corner near 0.1 GHz} -360 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 150 0 0 {name=R2 w=0.5u l=9.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 120 0 0 {name=l7 lab=clkn}
C {lab_pin.sym} -400 180 0 0 {name=l8 lab=tap}
C {sg13g2_pr/rppd.sym} -400 300 0 0 {name=R3 w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 270 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -400 330 0 0 {name=l10 lab=tap}
T {tap at 0.82 V, 60 uA} -360 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -400 450 0 0 {name=R4 w=0.5u l=26.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -400 420 0 0 {name=l11 lab=tap}
C {lab_pin.sym} -400 480 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -400 600 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} -400 570 0 0 {name=l13 lab=tap}
C {lab_pin.sym} -400 630 0 0 {name=l14 lab=vss}
T {tap decoupling} -360 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 600 0 0 {name=M1 l=0.5u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 570 0 0 {name=l15 lab=ibias}
C {lab_pin.sym} -80 630 0 0 {name=l16 lab=vss}
C {lab_pin.sym} -120 600 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} -80 600 0 0 {name=l18 lab=vss}
T {tail mirror 1:32, long l for the 0.15 V tail} -40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M2 l=0.5u w=10u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l19 lab=tailm}
C {lab_pin.sym} 220 630 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=l21 lab=ibias}
C {lab_pin.sym} 220 600 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M3 l=0.5u w=10u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l23 lab=tails}
C {lab_pin.sym} 620 630 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 620 600 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 450 0 0 {name=M4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 0 {name=l27 lab=trkm}
C {lab_pin.sym} 20 480 0 0 {name=l28 lab=tailm}
C {lab_pin.sym} -20 450 0 0 {name=l29 lab=clkn}
C {lab_pin.sym} 20 450 0 0 {name=l30 lab=vss}
T {clock pair, switched by the tank swing} 60 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=M5 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 420 0 0 {name=l31 lab=hldm}
C {lab_pin.sym} 220 480 0 0 {name=l32 lab=tailm}
C {lab_pin.sym} 180 450 0 0 {name=l33 lab=clkp}
C {lab_pin.sym} 220 450 0 0 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M6 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l35 lab=mn}
C {lab_pin.sym} 20 280 0 0 {name=l36 lab=trkm}
C {lab_pin.sym} -20 250 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 20 250 0 0 {name=l38 lab=vss}
T {track pair} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 250 0 0 {name=M7 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 220 0 0 {name=l39 lab=mp}
C {lab_pin.sym} 120 280 0 0 {name=l40 lab=trkm}
C {lab_pin.sym} 80 250 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 120 250 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=M8 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 220 0 0 {name=l43 lab=mn}
C {lab_pin.sym} 220 280 0 0 {name=l44 lab=hldm}
C {lab_pin.sym} 180 250 0 0 {name=l45 lab=mp}
C {lab_pin.sym} 220 250 0 0 {name=l46 lab=vss}
T {hold pair wider than the track pair to bring the free-running rate down near the band, where it lowers the input swing needed} 260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=M9 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 220 0 0 {name=l47 lab=mp}
C {lab_pin.sym} 320 280 0 0 {name=l48 lab=hldm}
C {lab_pin.sym} 280 250 0 0 {name=l49 lab=mn}
C {lab_pin.sym} 320 250 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 450 0 0 {name=M10 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 420 0 0 {name=l51 lab=trks}
C {lab_pin.sym} 420 480 0 0 {name=l52 lab=tails}
C {lab_pin.sym} 380 450 0 0 {name=l53 lab=clkp}
C {lab_pin.sym} 420 450 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 450 0 0 {name=M11 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 0 {name=l55 lab=hlds}
C {lab_pin.sym} 620 480 0 0 {name=l56 lab=tails}
C {lab_pin.sym} 580 450 0 0 {name=l57 lab=clkn}
C {lab_pin.sym} 620 450 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 250 0 0 {name=M12 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 220 0 0 {name=l59 lab=outn}
C {lab_pin.sym} 420 280 0 0 {name=l60 lab=trks}
C {lab_pin.sym} 380 250 0 0 {name=l61 lab=mp}
C {lab_pin.sym} 420 250 0 0 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 250 0 0 {name=M13 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 220 0 0 {name=l63 lab=outp}
C {lab_pin.sym} 520 280 0 0 {name=l64 lab=trks}
C {lab_pin.sym} 480 250 0 0 {name=l65 lab=mn}
C {lab_pin.sym} 520 250 0 0 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=M14 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 220 0 0 {name=l67 lab=outn}
C {lab_pin.sym} 620 280 0 0 {name=l68 lab=hlds}
C {lab_pin.sym} 580 250 0 0 {name=l69 lab=outp}
C {lab_pin.sym} 620 250 0 0 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 250 0 0 {name=M15 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 0 {name=l71 lab=outp}
C {lab_pin.sym} 720 280 0 0 {name=l72 lab=hlds}
C {lab_pin.sym} 680 250 0 0 {name=l73 lab=outn}
C {lab_pin.sym} 720 250 0 0 {name=l74 lab=vss}
C {sg13g2_pr/rppd.sym} 50 50 0 0 {name=R5 w=4u l=6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 50 20 0 0 {name=l75 lab=vdd}
C {lab_pin.sym} 50 80 0 0 {name=l76 lab=mp}
T {load 407 ohm, wide for matching} 90 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 50 0 0 {name=R6 w=4u l=6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 20 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 150 80 0 0 {name=l78 lab=mn}
C {sg13g2_pr/cap_cpara.sym} 50 -100 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 50 -130 0 0 {name=l79 lab=mp}
C {lab_pin.sym} 50 -70 0 0 {name=l80 lab=vss}
T {wire, 30 um est.} 90 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 150 -100 0 0 {name=C5 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 150 -130 0 0 {name=l81 lab=mn}
C {lab_pin.sym} 150 -70 0 0 {name=l82 lab=vss}
C {sg13g2_pr/rppd.sym} 450 50 0 0 {name=R7 w=4u l=6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 20 0 0 {name=l83 lab=vdd}
C {lab_pin.sym} 450 80 0 0 {name=l84 lab=outp}
C {sg13g2_pr/rppd.sym} 550 50 0 0 {name=R8 w=4u l=6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 550 20 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 550 80 0 0 {name=l86 lab=outn}
C {sg13g2_pr/cap_cpara.sym} 450 -100 0 0 {name=C6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 450 -130 0 0 {name=l87 lab=outp}
C {lab_pin.sym} 450 -70 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 550 -100 0 0 {name=C7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 550 -130 0 0 {name=l89 lab=outn}
C {lab_pin.sym} 550 -70 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} -250 -300 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -250 -330 0 0 {name=l91 lab=clkp}
C {lab_pin.sym} -250 -270 0 0 {name=l92 lab=vss}
T {wire, 20 um est.} -210 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -250 -150 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -250 -180 0 0 {name=l93 lab=clkn}
C {lab_pin.sym} -250 -120 0 0 {name=l94 lab=vss}
