vco sizing bench: frequency, swing and supply current against band code and vtune

.include header.spice
.include cells.spice

* supplies and bias
vsupa vdda 0 1.0
vsup vdd 0 {vdd}
iref vdd ibias dc 50u
ven en_drv 0 {vdd}
ren en_drv en 100

* vtune through the filter series resistance
vtn vtune_drv 0 0.65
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

xvco en vtune b5 b4 b3 b2 b1 b0 tankp tankn ibias vdda 0 vco
xcoil tankp tankn 0 coil

* next stages on the tank: prescaler dividing by 2 and the output divider
ipre vdd ibias_pre dc 50u
idiv vdd ibias_div dc 50u
xpre tankp tankn 0 pre_out ibias_pre vdd 0 prescaler
xdiv tankp tankn div_outp div_outn ibias_div vdd 0 div2

* unbalance the tank so that it starts at once
.ic v(tankp)=0.6 v(tankn)=0.4

.control
set num_threads=1
option method=trap
let vhigh = @vsup[dc]
let codes = vector(12)
let tunes = vector(12)
let codes[0] = 0
let codes[1] = 0
let codes[2] = 0
let codes[3] = 0
let codes[4] = 27
let codes[5] = 27
let codes[6] = 27
let codes[7] = 27
let codes[8] = 63
let codes[9] = 63
let codes[10] = 63
let codes[11] = 63
let index = 0
while index < 12
  let tunes[index] = 0.5 + 0.1*(index - 4*floor(index/4))
  let index = index + 1
end

* band sweep
let index = 0
while index < 12
  let code = codes[index]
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
  let tune = tunes[index]
  alter vtn dc = $&tune
  tran 3p 8n 0 3p

  * plots are destroyed after each case, so a meas that fails leaves no old value behind
  let vdiff = v(tankp) - v(tankn)
  meas tran tfirst when vdiff=0 rise=1 td=5n
  meas tran tlast when vdiff=0 rise=16 td=5n
  meas tran swing pp vdiff from=5n to=8n
  meas tran isup avg i(vsupa) from=5n to=8n
  meas tran peak max v(tankp) from=5n to=8n
  meas tran common avg v(tankp) from=5n to=8n
  let freq = 15/(tlast - tfirst)/1e9
  let amp = swing/2
  let current = -isup*1e3
  echo "case code $&code vtune $&tune: f_ghz = $&freq amp_v = $&amp idda_ma = $&current peak_v = $&peak cm_v = $&common"
  destroy all
  let index = index + 1
end

* enable low
alter ven dc = 0
op
let off_idda_ua = -i(vsupa)*1e6
echo "off_idda_ua = $&off_idda_ua"
.endc
.end
