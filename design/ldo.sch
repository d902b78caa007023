v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=en}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vref}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ibias}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdda}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {bias diode, 50 uA} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R7 w=0.5e-6 l=389.0e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 900 30 0 0 {name=l14 lab=tailgate}
T {tail gate filter, 200 k} 940 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C5 w=40.0e-6 l=40.0e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l15 lab=tailgate}
C {lab_pin.sym} 1200 30 0 0 {name=l16 lab=vss}
T {keeps bias ripple out of the tail} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=M4 l=0.5u w=8u ng=2 m=8 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l17 lab=tail}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=tailgate}
C {lab_pin.sym} 1520 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l20 lab=vss}
T {tail, 400 uA} 1540 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M5 l=1.00u w=160.0u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=mirror}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=fb}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=tail}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=vss}
T {input pair in weak inversion for gm} 1840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M6 l=1.00u w=160.0u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l25 lab=gate}
C {lab_pin.sym} 2080 0 0 0 {name=l26 lab=vfilt}
C {lab_pin.sym} 2120 30 0 0 {name=l27 lab=tail}
C {lab_pin.sym} 2120 0 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=M7 l=1.00u w=200.0u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 0 {name=l29 lab=mirror}
C {lab_pin.sym} -20 250 0 0 {name=l30 lab=mirror}
C {lab_pin.sym} 20 220 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 20 250 0 0 {name=l32 lab=vdd}
T {load mirror, 5u fingers put VSG near the pass device} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 250 0 0 {name=M8 l=1.00u w=200.0u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 280 0 0 {name=l33 lab=gate}
C {lab_pin.sym} 280 250 0 0 {name=l34 lab=mirror}
C {lab_pin.sym} 320 220 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 320 250 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/rhigh.sym} 600 250 0 0 {name=R6 w=0.5e-6 l=34.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 220 0 0 {name=l37 lab=vref}
C {lab_pin.sym} 600 280 0 0 {name=l38 lab=vfilt}
T {reference filter, 100 k} 640 290 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 250 0 0 {name=C4 w=115.0e-6 l=115.0e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 900 220 0 0 {name=l39 lab=vfilt}
C {lab_pin.sym} 900 280 0 0 {name=l40 lab=vss}
T {20 pF keeps coupling through the input pair below -45 dB} 940 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=M9 l=0.13u w=6000u ng=500 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 280 0 0 {name=l41 lab=vdda}
C {lab_pin.sym} 1180 250 0 0 {name=l42 lab=gate}
C {lab_pin.sym} 1220 220 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1220 250 0 0 {name=l44 lab=vdd}
T {pass device, 6 mA with 140 mV at the slow corner} 1240 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=M10 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 280 0 0 {name=l45 lab=gate}
C {lab_pin.sym} 1480 250 0 0 {name=l46 lab=en}
C {lab_pin.sym} 1520 220 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1520 250 0 0 {name=l48 lab=vdd}
T {disable, pass gate to vdd} 1540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 250 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 220 0 0 {name=l49 lab=ibias}
C {lab_pin.sym} 1780 250 0 0 {name=l50 lab=enb}
C {lab_pin.sym} 1820 280 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1820 250 0 0 {name=l52 lab=vss}
T {disable, tail off} 1840 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 250 0 0 {name=R1 w=1e-6 l=38.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 220 0 0 {name=l53 lab=vdda}
C {lab_pin.sym} 2100 280 0 0 {name=l54 lab=div1}
T {divider of five 10 k units, vdda = 5/3 vref} 2140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R2 w=1e-6 l=38.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 0 {name=l55 lab=div1}
C {lab_pin.sym} 0 530 0 0 {name=l56 lab=fb}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=R3 w=1e-6 l=38.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 470 0 0 {name=l57 lab=fb}
C {lab_pin.sym} 300 530 0 0 {name=l58 lab=div2}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=R4 w=1e-6 l=38.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 470 0 0 {name=l59 lab=div2}
C {lab_pin.sym} 600 530 0 0 {name=l60 lab=div3}
C {sg13g2_pr/rppd.sym} 900 500 0 0 {name=R5 w=1e-6 l=38.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 470 0 0 {name=l61 lab=div3}
C {lab_pin.sym} 900 530 0 0 {name=l62 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 500 0 0 {name=C1 w=60.0e-6 l=60.0e-6 m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 470 0 0 {name=l63 lab=vdda}
C {lab_pin.sym} 1200 530 0 0 {name=l64 lab=vss}
T {output capacitor, more of it costs phase at light load} 1240 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 500 0 0 {name=C6 w=10.0e-6 l=10.0e-6 model=cap_cmim spiceprefix=X m=1}
C {lab_pin.sym} 1500 470 0 0 {name=l65 lab=vdda}
C {lab_pin.sym} 1500 530 0 0 {name=l66 lab=fb}
T {feed-forward zero near 50 MHz for phase at light load} 1540 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 500 0 0 {name=C3 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=l67 lab=vdda}
C {lab_pin.sym} 1800 530 0 0 {name=l68 lab=vss}
T {wire, 500 um est.} 1840 540 0 0 0.2 0.2 {}
