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

vsense vdd vddldo 0
xldo en vref ib0 vdda vddldo 0 ldo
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
*@ xldo fbx fb en vref ib0 vdda vdd 0 ldo_open
*@ lbreak fb fbx 1k
*@ cbreak inject fbx 1
*@ vinject inject 0 dc 0 ac 1
*@ rload vdda 0 166.7
*@ cload vdda 0 1p
*@ rdrv vdda drvnode 200
*@ cdrv drvnode 0 20p
*@ .end

.control
set num_threads=1
option method=trap

* pass device at the worst load
op
let vdda_6ma = v(vdda)
let pass_vds = v(vddldo) - v(vdda)
let pass_vdsat = @n.xldo.xm9.nsg13_lv_pmos[vdss]
let pass_id = abs(@n.xldo.xm9.nsg13_lv_pmos[ids])
let pass_gm_gds = @n.xldo.xm9.nsg13_lv_pmos[gm]/@n.xldo.xm9.nsg13_lv_pmos[gds]
let pass_veff = 2*pass_id/@n.xldo.xm9.nsg13_lv_pmos[gm]
let pass_gate = v(xldo.gate)
let ldo_current = i(vsense) - pass_id
echo "vref = $&v(vref)"
echo "vdda_6ma = $&vdda_6ma"
echo "pass_id = $&pass_id"
echo "pass_vds = $&pass_vds"
echo "pass_vdsat = $&pass_vdsat"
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
.endc
.end
