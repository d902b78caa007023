vco sizing bench: start-up of every band on the bias and regulator cells

.include header.spice
.include cells.spice

* supplies, bias and regulator
vsup vdd 0 {vdd}
ven en_drv 0 {vdd}
ren en_drv en 100
vc5 c5_drv 0 {vdd}
vc4 c4_drv 0 0
vc3 c3_drv 0 {vdd}
vc2 c2_drv 0 {vdd}
vc1 c1_drv 0 {vdd}
vc0 c0_drv 0 {vdd}
rc5 c5_drv c5 1k
rc4 c4_drv c4 1k
rc3 c3_drv c3 1k
rc2 c2_drv c2 1k
rc1 c1_drv c1 1k
rc0 c0_drv c0 1k
xbias en c5 c4 c3 c2 c1 c0 vb vref ib4 ib3 ib2 ib1 ib0 vdd 0 bias
xldo en vref ib0 vdd 0 0 vdda vdd 0 ldo
* pump, filter and replica oscillator draw about 1.5 mA from vdda
xpump vdda 0 0 rppd w=1u l=2.56u m=1 b=0
xbuf ib4 ib4 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 m=1

* vtune through the filter series resistance
vtn vtune_drv 0 0.8
rtn vtune_drv vtune 5k

* band code at vdd levels
vb5 b5_drv 0 0
vb4 b4_drv 0 0
vb3 b3_drv 0 0
vb2 b2_drv 0 0
vb1 b1_drv 0 0
vb0 b0_drv 0 0
rb5 b5_drv b5 100
rb4 b4_drv b4 100
rb3 b3_drv b3 100
rb2 b2_drv b2 100
rb1 b1_drv b1 100
rb0 b0_drv b0 100

xvco en vtune b5 b4 b3 b2 b1 b0 tankp tankn ib1 vdda 0 vco
xcoil tankp tankn 0 coil

* next stages on the tank
xpre tankp tankn 0 pre_out 0 ib2 vdd 0 prescaler
xdiv tankp tankn div_outp div_outn ib3 vdd 0 div2

* a kick of 0.2 V that dies within 1.5 ns unless the core sustains it
.ic v(tankp)=0.6 v(tankn)=0.4

.control
set num_threads=1
option method=trap
let vhigh = @vsup[dc]
let dead = 0
let code = 0
set silent = 0

* every band at the top of the window, where the varactors load the tank most
while code < 64
  let rest = code
  let bit5 = floor(rest/32)
  let rest = rest - 32*bit5
  let bit4 = floor(rest/16)
  let rest = rest - 16*bit4
  let bit3 = floor(rest/8)
  let rest = rest - 8*bit3
  let bit2 = floor(rest/4)
  let rest = rest - 4*bit2
  let bit1 = floor(rest/2)
  let bit0 = rest - 2*bit1
  let level = bit5*vhigh
  alter vb5 dc = $&level
  let level = bit4*vhigh
  alter vb4 dc = $&level
  let level = bit3*vhigh
  alter vb3 dc = $&level
  let level = bit2*vhigh
  alter vb2 dc = $&level
  let level = bit1*vhigh
  alter vb1 dc = $&level
  let level = bit0*vhigh
  alter vb0 dc = $&level
  tran 3p 2.5n 0 3p

  * crossings are measured only on a swing that has them
  let vdiff = v(tankp) - v(tankn)
  meas tran swing pp vdiff from=1.5n to=2.5n
  meas tran supply avg v(vdda) from=1.5n to=2.5n
  let amp = swing/2
  if amp > 0.1
    meas tran tfirst when vdiff=0 rise=1 td=1.5n
    meas tran tlast when vdiff=0 rise=5 td=1.5n
    let freq = 4/(tlast - tfirst)/1e9
    echo "case code $&code vtune 0.8: f_ghz = $&freq amp_v = $&amp vdda_v = $&supply"
  else
    set silent = 1
    echo "case code $&code vtune 0.8: amp_v = $&amp vdda_v = $&supply"
  end

  * the count lives in the const plot, which destroy all keeps, so it is raised only after it
  destroy all
  if $silent > 0
    let dead = dead + 1
  end
  set silent = 0
  let code = code + 1
end
echo "dead_bands = $&dead"
.endc
.end
