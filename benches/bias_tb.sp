bias generator testbench
.include header.spice
.include cells.spice

vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ven enx 0 dc {vdd} pwl(0 0 1u {vdd} 15u {vdd} 15.05u 0)
ren enx en 100
vc5 c5x 0 0
vc4 c4x 0 0
vc3 c3x 0 0
vc2 c2x 0 0
vc1 c1x 0 0
vc0 c0x 0 0
rc5 c5x c5 100
rc4 c4x c4 100
rc3 c3x c3 100
rc2 c2x c2 100
rc1 c1x c1 100
rc0 c0x c0 100

vdut vdd vddut 0
xdut en c5 c4 c3 c2 c1 c0 vb vref ib4 ib3 ib2 ib1 ib0 vddut 0 bias

* ldo on ibias[0] and vref, 2u/1u diodes for the other consumers
vs0 ib0 l0 0
xldo en vref l0 vdda vdd 0 ldo
rload vdda 0 166.7
cload vdda 0 1p
vs1 ib1 d1 0
vs2 ib2 d2 0
vs3 ib3 d3 0
vs4 ib4 d4 0
xd1 d1 d1 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xd2 d2 d2 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xd3 d3 d3 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xd4 d4 d4 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* filter, pump and gmcosc gates on vb, 0.15u/2u units
xfilt fd vb 0 0 sg13_lv_nmos w=0.15u l=2u ng=1 m=540
vfd vdd fd 0

.control
set num_threads=1
option method=trap

* vectors made before the first analysis sit in the const plot, where the code loop can fill them
let vov = vector(64)
let vbt = vector(64)
let ib_all = vector(5)
let code = 0
let supply = 0

* operating point at code 0
op
let const.supply = v(vdd)
let vref_v = v(vref)
let const.ib_all[0] = i(vs0)
let const.ib_all[1] = i(vs1)
let const.ib_all[2] = i(vs2)
let const.ib_all[3] = i(vs3)
let const.ib_all[4] = i(vs4)
let ibias_min = minimum(const.ib_all)
let ibias_max = maximum(const.ib_all)
let supply_current = i(vdut)
let vt_replica = v(xdut.vt)
let vth_filter = @n.xfilt.nsg13_lv_nmos[vth]
echo "vref = $&vref_v"
echo "ibias_min = $&ibias_min"
echo "ibias_max = $&ibias_max"
echo "supply_current = $&supply_current"
echo "vt_replica = $&vt_replica"
echo "vth_filter = $&vth_filter"

* code sweep
while const.code < 64
  let c = const.code
  let l5 = floor(c/32)*const.supply
  let l4 = (floor(c/16) - 2*floor(c/32))*const.supply
  let l3 = (floor(c/8) - 2*floor(c/16))*const.supply
  let l2 = (floor(c/4) - 2*floor(c/8))*const.supply
  let l1 = (floor(c/2) - 2*floor(c/4))*const.supply
  let l0 = (c - 2*floor(c/2))*const.supply
  alter vc5 dc = $&l5
  alter vc4 dc = $&l4
  alter vc3 dc = $&l3
  alter vc2 dc = $&l2
  alter vc1 dc = $&l1
  alter vc0 dc = $&l0
  op
  let const.vov[const.code] = v(vb) - v(xdut.vt)
  let const.vbt[const.code] = v(vb) - @n.xfilt.nsg13_lv_nmos[vth]
  let const.code = const.code + 1
end
setplot const
let vov_code0 = vov[0]
let vov_code63 = vov[63]
let step_mean = (vov[63] - vov[0])/63
let steps = vov[1,63] - vov[0,62]
let step_min = minimum(steps)
let step_max = maximum(steps)
echo "vov_code0 = $&vov_code0"
echo "vov_code63 = $&vov_code63"
echo "step_mean = $&step_mean"
echo "step_min = $&step_min"
echo "step_max = $&step_max"
print vov vbt > vov_by_code.txt
let vov_code3 = vov[3]
let vov_code24 = vov[24]
let vov_code46 = vov[46]
echo "vov_code3 = $&vov_code3"
echo "vov_code24 = $&vov_code24"
echo "vov_code46 = $&vov_code46"

* nearest code to each target
foreach target 120 240 360
  let err = abs(vov - $target/1000)
  let best = minimum(err)
  let idx = 0
  let found = -1
  while idx < 64
    if err[idx] <= best
      let found = idx
    end
    let idx = idx + 1
  end
  echo "code_for_mv$target = $&found"
end

* start-up, vdd ramping in 1 us at code 32
alter vc5 dc = $&supply
alter vc4 dc = 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
tran 2n 20u uic
meas tran vref_start find v(vref) at=14u
meas tran vb_start find v(vb) at=14u
meas tran ibias_start find i(vs1) at=14u
let vref_98 = 0.98*vref_start
meas tran vref_settle when v(vref)=$&vref_98 rise=1
meas tran vref_off find v(vref) at=20u
meas tran vb_off find v(vb) at=20u
meas tran ibias_off find i(vs1) at=20u
.endc
.end
