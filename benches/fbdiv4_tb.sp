fbdiv4 testbench: 200 MHz feedback clock at 50 % duty and as a 300 ps pulse, 10 fF logic load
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
vdutn vdddn 0 {vdd}

* the counters give no duty guarantee, so a narrow pulse is checked too
vsrc src 0 pulse({vdd} 0 1n 50p 50p 2.45n 5n)
vsrcn srcn 0 pulse({vdd} 0 1n 50p 50p 0.25n 5n)
xdrv src fb vdd 0 driver
xdrvn srcn fbn vdd 0 driver
xdut fb fbq vddd 0 fbdiv4
xdutn fbn fbqn vdddn 0 fbdiv4
xload fbq vdd 0 logicload
xloadn fbqn vdd 0 logicload

* undefined start: dynamic nodes at mid-rail
.ic v(xdut.qa)=0.6 v(xdut.an1)=0.6 v(xdut.an2)=0.6 v(xdut.qb)=0.6 v(xdut.bn1)=0.6 v(xdut.bn2)=0.6 v(xdut.clkb)=0.6
.ic v(xdutn.qa)=0.6 v(xdutn.an1)=0.6 v(xdutn.an2)=0.6 v(xdutn.qb)=0.6 v(xdutn.bn1)=0.6 v(xdutn.bn2)=0.6 v(xdutn.clkb)=0.6

.control
set num_threads=1
option method=trap
tran 2p 200n uic

meas tran tin1 when v(fb)=0.6 rise=4
meas tran tin2 when v(fb)=0.6 rise=36
let in_period = (tin2 - tin1) / 32
meas tran tout1 when v(fbq)=0.6 rise=3
meas tran tout2 when v(fbq)=0.6 rise=9
let out_period = (tout2 - tout1) / 6
let ratio = out_period / in_period
let freq_mhz = 1e-6 / out_period
meas tran tfall when v(fbq)=0.6 fall=1 td=$&tout2
let duty_pct = 100 * (tfall - tout2) / out_period
let window = tout2 - 4.9n
meas tran tdelay trig v(fb) val=0.6 rise=1 td=$&window targ v(fbq) val=0.6 rise=1 td=$&window
let delay_ps = tdelay * 1e12
meas tran idd avg i(vdut) from=40n to=200n
let idd_ua = -idd * 1e6

meas tran toutn1 when v(fbqn)=0.6 rise=3
meas tran toutn2 when v(fbqn)=0.6 rise=9
let ratio_pulse = (toutn2 - toutn1) / 6 / in_period
meas tran tfalln when v(fbqn)=0.6 fall=1 td=$&toutn2
let duty_pulse_pct = 100 * (tfalln - toutn2) / out_period

echo "ratio = $&ratio"
echo "freq_mhz = $&freq_mhz"
echo "duty_pct = $&duty_pct"
echo "delay_ps = $&delay_ps"
echo "idd_ua = $&idd_ua"
echo "ratio_pulse = $&ratio_pulse"
echo "duty_pulse_pct = $&duty_pulse_pct"
.endc
.end
