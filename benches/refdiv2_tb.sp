refdiv2 testbench: 200 MHz reference through a cmos driver, 10 fF logic load
.include header.spice
.include cells.spice

.subckt driver a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
.ends

* stand-in for the logic clock input, about 10 fF
.subckt logicload a vdd vss
xp y a vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
xn y a vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
.ends

vsup vdd 0 {vdd}
vdut vddd 0 {vdd}
vsrc src 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
xdrv src ref vdd 0 driver
xdut ref clk100 vddd 0 refdiv2
xload clk100 vdd 0 logicload

* undefined start: every dynamic node at mid-rail
.ic v(xdut.qa)=0.6 v(xdut.an1)=0.6 v(xdut.an2)=0.6 v(xdut.qab)=0.6 v(clk100)=0.6

.control
set num_threads=1
option method=trap
tran 2p 120n uic

meas tran tref1 when v(ref)=0.6 rise=4
meas tran tref2 when v(ref)=0.6 rise=22
let ref_period = (tref2 - tref1) / 18
meas tran first_edge when v(clk100)=0.6 rise=1
meas tran tout1 when v(clk100)=0.6 rise=3
meas tran tout2 when v(clk100)=0.6 rise=11
let out_period = (tout2 - tout1) / 8
let ratio = out_period / ref_period
let freq_mhz = 1e-6 / out_period
meas tran tfall when v(clk100)=0.6 fall=1 td=$&tout2
let duty_pct = 100 * (tfall - tout2) / out_period
let window = tout2 - 4.9n
meas tran tdelay trig v(ref) val=0.6 rise=1 td=$&window targ v(clk100) val=0.6 rise=1 td=$&window
let delay_ps = tdelay * 1e12
let window = tout2 - 1n
meas tran trise trig v(clk100) val=0.24 rise=1 td=$&window targ v(clk100) val=0.96 rise=1 td=$&window
let rise_ps = trise * 1e12
meas tran idd avg i(vdut) from=40n to=120n
let idd_ua = -idd * 1e6
echo "first_edge = $&first_edge"
echo "ratio = $&ratio"
echo "freq_mhz = $&freq_mhz"
echo "duty_pct = $&duty_pct"
echo "delay_ps = $&delay_ps"
echo "rise_ps = $&rise_ps"
echo "idd_ua = $&idd_ua"
.endc
.end
