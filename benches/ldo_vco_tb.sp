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

* trim code at vdd levels, set by the search below
vtrim2 t2x 0 dc {vdd}
vtrim1 t1x 0 dc 0
vtrim0 t0x 0 dc 0
rtrim2 t2x t2 100
rtrim1 t1x t1 100
rtrim0 t0x t0 100
xldo en vref ib0 t2 t1 t0 vdda vdd 0 ldo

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

* vectors made before the first analysis sit in the const plot, where the code loop can fill them
let vdda_by_code = vector(8)
let code = 0
let supply = 0
let bit2 = 0
let bit1 = 0
let bit0 = 0

* trim code nearest 1.0 V with the oscillator's bias point as load
op
let const.supply = v(vdd)
while const.code < 8
  let c = const.code
  let l2 = floor(c/4)*const.supply
  let l1 = (floor(c/2) - 2*floor(c/4))*const.supply
  let l0 = (c - 2*floor(c/2))*const.supply
  alter vtrim2 dc = $&l2
  alter vtrim1 dc = $&l1
  alter vtrim0 dc = $&l0
  op
  let const.vdda_by_code[const.code] = v(vdda)
  let const.code = const.code + 1
end
setplot const
let best = minimum(abs(vdda_by_code - 1))
let trim_code = -1
let idx = 0
while idx < 8
  if abs(vdda_by_code[idx] - 1) <= best
    let trim_code = idx
  end
  let idx = idx + 1
end
echo "trim_code = $&trim_code"
let bit2 = floor(trim_code/4)*supply
let bit1 = (floor(trim_code/2) - 2*floor(trim_code/4))*supply
let bit0 = (trim_code - 2*floor(trim_code/2))*supply
alter vtrim2 dc = $&bit2
alter vtrim1 dc = $&bit1
alter vtrim0 dc = $&bit0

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
let tank_mid = (v(tankp) + v(tankn))/2
meas tran tank_cm avg tank_mid from=1.1u to=1.2u
meas tran vbp_settled avg v(xvco.vbp) from=1.1u to=1.2u
meas tran tail_settled avg v(xvco.tail) from=1.1u to=1.2u
let rejection_vco = 20*log10(sqrt(vdd_sin^2 + vdd_cos^2)/sqrt(vdda_sin^2 + vdda_cos^2))
echo "rejection_vco = $&rejection_vco"

* a tank that never started leaves the regulator with a lighter, static load, so its figure does not count
let oscillating = swing_pp gt 0.1
echo "oscillating = $&oscillating"
.endc
.end
