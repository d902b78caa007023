ldo rejection with the oscillator as load
.include header.spice
.include cells.spice

* 10 mV supply ripple at 1 MHz
vsup vdd 0 dc {vdd} sin({vdd} 10m 1meg)
ven enx 0 {vdd}
ren enx en 100

xbias en 0 0 0 0 0 0 vb vref ib4 ib3 ib2 ib1 ib0 vdd 0 bias
xd2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xd3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xd4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xldo en vref ib0 vdda vdd 0 ldo

* oscillator at mid band and mid window, pump and filter as 1.5 mA
vtune vt 0 0.65
rtune vt vtune 100
xvco en vtune vdd 0 0 0 0 0 tankp tankn ib1 vdda 0 vco
xcoil tankp tankn 0 coil
* kick to start the oscillation
ikick 0 tankp pulse(0 100u 0 10p 10p 100p 1)
rpump vdda 0 667
cpump vdda 0 1p

.control
set num_threads=1
option method=trap
tran 3p 1.2u 0.2u 3p

* 1 MHz content over one ripple period
let omega = 2*pi*1e6
let ds = v(vdda)*sin(omega*time)
let dc = v(vdda)*cos(omega*time)
let ss = v(vdd)*sin(omega*time)
let sc = v(vdd)*cos(omega*time)
meas tran vdda_sin integ ds from=0.2u to=1.2u
meas tran vdda_cos integ dc from=0.2u to=1.2u
meas tran vdd_sin integ ss from=0.2u to=1.2u
meas tran vdd_cos integ sc from=0.2u to=1.2u

meas tran vdda_mean avg v(vdda) from=0.2u to=1.2u
let supply = -i(vsup)
meas tran supply_current avg supply from=0.2u to=1.2u
meas tran swing_pp pp v(tankp) from=1.1u to=1.2u
let rejection_vco = 20*log10(sqrt(vdd_sin^2 + vdd_cos^2)/sqrt(vdda_sin^2 + vdda_cos^2))
echo "rejection_vco = $&rejection_vco"
.endc
.end
