v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -320 0 0 {name=p3 lab=clkp}
C {opin.sym} -600 -280 0 0 {name=p4 lab=clkn}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=ibias}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -160 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 400 0 0 {name=M1 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 370 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -180 430 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -220 400 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} -180 400 0 0 {name=l4 lab=vss}
T {tail mirror 1:70} -140 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M2 l=0.5u w=4u ng=1 m=70 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 120 430 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 80 400 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 120 400 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M3 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=clkn}
C {lab_pin.sym} 20 230 0 0 {name=l10 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=vss}
T {24u only, because a wider pair slows the divider edges and costs more duty cycle under mismatch than its lower offset saves} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M4 l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l13 lab=clkp}
C {lab_pin.sym} 220 230 0 0 {name=l14 lab=tail}
C {lab_pin.sym} 180 200 0 0 {name=l15 lab=inn}
C {lab_pin.sym} 220 200 0 0 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 20 0 0 0 {name=R1 w=8u l=3.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 20 30 0 0 {name=l18 lab=clkp}
T {load 135 ohm into 0.25 pF, wide for matching} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 220 0 0 0 {name=R2 w=8u l=3.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l20 lab=clkn}
C {sg13g2_pr/cap_cpara.sym} 400 0 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l21 lab=clkp}
C {lab_pin.sym} 400 30 0 0 {name=l22 lab=vss}
T {wire, 80 um est.} 440 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 0 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l23 lab=clkn}
C {lab_pin.sym} 500 30 0 0 {name=l24 lab=vss}
