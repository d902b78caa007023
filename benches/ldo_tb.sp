ldo regulator testbench
.include header.spice
.include cells.spice

vsup vdd 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})
ven enx 0 dc {vdd} pwl(0 0 1u {vdd} 50u {vdd} 50.05u 0)
ren enx en 100

* reference and bias current from the bias cell, code 0
xbias en 0 0 0 0 0 0 vb vref ib4 ib3 ib2 ib1 ib0 vdd 0 bias
xd1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xd2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xd3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xd4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* trim code from the register block at vdd levels, set by the search below
vtrim2 t2x 0 dc {vdd}
vtrim1 t1x 0 dc 0
vtrim0 t0x 0 dc 0
rtrim2 t2x t2 100
rtrim1 t1x t1 100
rtrim0 t0x t0 100

vsense vdd vddldo 0
xldo en vref ib0 t2 t1 t0 vdda vddldo 0 ldo
rload vdda 0 166.7
cload vdda 0 1p
* pump driver reservoir inside cpfilter
rdrv vdda drvnode 200
cdrv drvnode 0 20p
iload vdda 0 dc 0 pwl(0 0 36u 0 36.02u 5m 42u 5m 42.02u 0)

* The lines marked *@ form a second deck that the control block writes out and sources.
* It uses a copy of ldo with the amplifier gate on its own pin, so the loop can be broken there.
*@ ldo loop gain, broken at the amplifier input
*@ .include header.spice
*@ .include cells.spice
*@ .include ldo_open.spice
*@ vsup vdd 0 {vdd}
*@ ven en 0 {vdd}
*@ xbias en 0 0 0 0 0 0 vb vref ib4 ib3 ib2 ib1 ib0 vdd 0 bias
*@ xd1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
*@ xd2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
*@ xd3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
*@ xd4 ib4 ib4 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
*@ vtrim2 t2 0 0
*@ vtrim1 t1 0 0
*@ vtrim0 t0 0 0
*@ xldo fbx fb en vref ib0 t2 t1 t0 vdda vdd 0 ldo_open
*@ lbreak fb fbx 1k
*@ cbreak inject fbx 1
*@ vinject inject 0 dc 0 ac 1
*@ rload vdda 0 166.7
*@ cload vdda 0 1p
*@ rdrv vdda drvnode 200
*@ cdrv drvnode 0 20p
*@ .end

* The lines marked *# form a third deck, a lone copy of the pass device at 1.0 V out and 6 mA,
* which shows how far the model's vdsat falls as the device widens.
*# pass device alone, widened
*# .include header.spice
*# .param wpass=6000u fingers=500
*# vsource s 0 {vdd}
*# vdrain d 0 1.0
*# vgate g 0 0.6
*# xpass d g s s sg13_lv_pmos w={wpass} l=0.13u ng={fingers} m=1
*# .end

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
let low = 0
let high = 0
let middle = 0
let count = 0
let width = 0
let fingers = 0
let vdsat_wide = 0

* trim search at full load, code 4 is the untrimmed reset value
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
let error_by_code = 100*(vdda_by_code - 1)
let error_untrimmed_pct = error_by_code[4]
let best = minimum(abs(error_by_code))
let trim_code = -1
let idx = 0
while idx < 8
  if abs(error_by_code[idx]) <= best
    let trim_code = idx
  end
  let idx = idx + 1
end
let error_trimmed_pct = error_by_code[trim_code]
let steps = 100*(vdda_by_code[0,6]/vdda_by_code[1,7] - 1)
let trim_step_min_pct = minimum(steps)
let trim_step_max_pct = maximum(steps)
let trim_reach_up_pct = 100*(vdda_by_code[0]/vdda_by_code[4] - 1)
let trim_reach_down_pct = 100*(vdda_by_code[7]/vdda_by_code[4] - 1)
print vdda_by_code error_by_code > vdda_by_code.txt
echo "error_untrimmed_pct = $&error_untrimmed_pct"
echo "trim_code = $&trim_code"
echo "error_trimmed_pct = $&error_trimmed_pct"
echo "trim_step_min_pct = $&trim_step_min_pct"
echo "trim_step_max_pct = $&trim_step_max_pct"
echo "trim_reach_up_pct = $&trim_reach_up_pct"
echo "trim_reach_down_pct = $&trim_reach_down_pct"
let bit2 = floor(trim_code/4)*supply
let bit1 = (floor(trim_code/2) - 2*floor(trim_code/4))*supply
let bit0 = (trim_code - 2*floor(trim_code/2))*supply
alter vtrim2 dc = $&bit2
alter vtrim1 dc = $&bit1
alter vtrim0 dc = $&bit0

* pass device at the worst load, trimmed
op
let vdda_6ma = v(vdda)
let pass_vds = v(vddldo) - v(vdda)
let pass_vdsat = @n.xldo.xm9.nsg13_lv_pmos[vdss]
let pass_id = abs(@n.xldo.xm9.nsg13_lv_pmos[ids])
let pass_gm_gds = @n.xldo.xm9.nsg13_lv_pmos[gm]/@n.xldo.xm9.nsg13_lv_pmos[gds]
let pass_veff = 2*pass_id/@n.xldo.xm9.nsg13_lv_pmos[gm]
let pass_gate = v(xldo.gate)
let pass_margin = pass_vds - pass_vdsat
let ldo_current = i(vsense) - pass_id
echo "vref = $&v(vref)"
echo "vdda_6ma = $&vdda_6ma"
echo "pass_id = $&pass_id"
echo "pass_vds = $&pass_vds"
echo "pass_vdsat = $&pass_vdsat"
echo "pass_margin = $&pass_margin"
echo "pass_veff = $&pass_veff"
echo "pass_gm_gds = $&pass_gm_gds"
echo "pass_gate = $&pass_gate"
echo "ldo_current = $&ldo_current"

* supply rejection, resistive load plus 1 pF
ac dec 20 1k 1g
let rejection = -db(v(vdda))
meas ac psrr_1mhz_6ma find rejection at=1e6
meas ac psrr_10khz_6ma find rejection at=1e4
alter rload 1000
op
let vdda_1ma = v(vdda)
echo "vdda_1ma = $&vdda_1ma"
ac dec 20 1k 1g
let rejection = -db(v(vdda))
meas ac psrr_1mhz_1ma find rejection at=1e6

* start-up with vdd ramping in 1 us, load step 1 to 6 mA, then en low
alter rload 1000
tran 2n 60u uic
meas tran vdda_start find v(vdda) at=35u
meas tran vdda_peak max v(vdda) from=0 to=35u
let vdda_99 = 0.99*vdda_start
meas tran vdda_settle when v(vdda)=$&vdda_99 rise=1
meas tran vdda_step_low min v(vdda) from=36u to=42u
meas tran vdda_step_high max v(vdda) from=42u to=48u
meas tran vdda_off find v(vdda) at=60u

* loop gain, amplifier input broken, fb held at its DC point by lbreak
shell sed -n -e "s/^[*]@ //w open.cir" deck.sp
shell sed -n -e "/^[.]subckt ldo /,/^[.]ends/w ldo_range.spice" cells.spice
shell sed -n -e "s/^[.]subckt ldo /.subckt ldo_open fbx fb /" -e "/^XM/s/ fb / fbx /" -e "w ldo_open.spice" ldo_range.spice
source open.cir
alter vtrim2 dc = $&const.bit2
alter vtrim1 dc = $&const.bit1
alter vtrim0 dc = $&const.bit0
foreach load 166.7 1000
  alter rload $load
  ac dec 40 1k 10g
  let loop = -v(fb)/v(fbx)
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac gain_1mhz find loop_db at=1e6
  meas ac ugf when loop_db=0
  meas ac phase_ugf find loop_phase at=$&ugf
  let margin = 180 + phase_ugf
  let ma = floor(1000/$load + 0.5)
  echo "loop_gain_1mhz_ma$&ma = $&gain_1mhz"
  echo "loop_ugf_ma$&ma = $&ugf"
  echo "phase_margin_ma$&ma = $&margin"
end

* vdsat of the pass device alone at 1, 2, 4 and 8 times its width
shell sed -n -e "s/^[*]# //w pass.cir" deck.sp
source pass.cir
foreach scale 1 2 4 8
  let const.width = 6000e-6*$scale
  let const.fingers = 500*$scale
  alterparam wpass = $&const.width
  alterparam fingers = $&const.fingers
  reset
  let const.low = 0
  let const.high = 1.2
  let const.count = 0
  while const.count < 24
    let const.middle = (const.low + const.high)/2
    alter vgate dc = $&const.middle
    op
    if abs(@n.xpass.nsg13_lv_pmos[ids]) > 6e-3
      let const.low = const.middle
    else
      let const.high = const.middle
    end
    let const.count = const.count + 1
  end
  let const.vdsat_wide = @n.xpass.nsg13_lv_pmos[vdss]
  echo "pass_vdsat_width$scale = $&const.vdsat_wide"
end
.endc
.end
