outbuf driving the converter load from div2 at 3.2 GHz
.include header.spice
.include cells.spice

.param fin=6.4g vcm=0.5 vpk=0.45

vddd vddd 0 {vdd}
vddb vddb 0 {vdd}
vdds vdds 0 {vdd}

* tank stand-in, 100 ohm per side
vinp srcp 0 sin({vcm} {vpk} {fin} 0 0 0)
vinn srcn 0 sin({vcm} {vpk} {fin} 0 0 180)
rsp srcp tankp 100
rsn srcn tankn 100

* bias cell stand-in
ibd vdds ibd 50u
ibb vdds ibb 50u

xdiv tankp tankn outp outn ibd vddd 0 div2
xbuf outp outn clkp clkn ibb vddb 0 outbuf

* converter load, 0.25 pF per side
xclp clkp 0 cap_cmim w=12.85u l=12.85u m=1
xcln clkn 0 cap_cmim w=12.85u l=12.85u m=1

.control
set num_threads=1
option method=trap
tran 1p 12n

let vd = v(clkp) - v(clkn)
let tstart = 6n
let tstop = 12n
let cycles = 12
let failed = 0

* duty cycle of clkp-clkn
let k = 1
let high = 0
while k <= cycles + 1
  let tr = -1
  meas tran tr when vd=0 rise=$&k td=$&tstart
  if tr < 0
    let failed = failed + 1
  end
  if k = 1
    let tfirst = tr
  end
  if k <= cycles
    let tf = -1
    meas tran tf when vd=0 fall=$&k td=$&tfirst
    if tf < 0
      let failed = failed + 1
    end
    if k = 1
      let tfallfirst = tf
    end
    let high = high + tf - tr
  end
  let k = k + 1
end
let period = (tr - tfirst) / cycles
let duty_pct = 100 * high / (tr - tfirst)
let fout_ghz = 1e-9 / period
echo "fout_ghz = $&fout_ghz"
echo "duty_pct = $&duty_pct"

* swing at the load and at the buffer input
let vmax = -1
let vmin = -1
let vdmax = -1
let vdmin = 1
let vinmax = -1
let vinmin = -1
meas tran vmax max v(clkp) from=$&tstart to=$&tstop
meas tran vmin min v(clkp) from=$&tstart to=$&tstop
meas tran vdmax max vd from=$&tstart to=$&tstop
meas tran vdmin min vd from=$&tstart to=$&tstop
meas tran vinmax max v(outp) from=$&tstart to=$&tstop
meas tran vinmin min v(outp) from=$&tstart to=$&tstop
if vmin < 0 | vinmin < 0 | vdmax < 0 | vdmin > 0
  let failed = failed + 1
end
let swing_mv = 1000 * (vmax - vmin)
let swing_diff_mv = 1000 * (vdmax - vdmin)
let div_swing_mv = 1000 * (vinmax - vinmin)
echo "swing_mv = $&swing_mv"
echo "swing_diff_mv = $&swing_diff_mv"
echo "div_swing_mv = $&div_swing_mv"

* 20-80 % edges of clkp-clkn
let v20 = vdmin + 0.2 * (vdmax - vdmin)
let v80 = vdmin + 0.8 * (vdmax - vdmin)
let k = 1
let rise = 0
let fall = 0
let edges = 8
while k <= edges
  let tr = -1
  let tf = -1
  meas tran tr trig vd val=$&v20 rise=$&k td=$&tfallfirst targ vd val=$&v80 rise=$&k td=$&tfallfirst
  meas tran tf trig vd val=$&v80 fall=$&k td=$&tfirst targ vd val=$&v20 fall=$&k td=$&tfirst
  if tr < 0
    let failed = failed + 1
  end
  if tf < 0
    let failed = failed + 1
  end
  let rise = rise + tr / edges
  let fall = fall + tf / edges
  let k = k + 1
end
let rise_ps = 1e12 * rise
let fall_ps = 1e12 * fall
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"

* supply current, bias inputs included
let idiv = 1
let ibuf = 1
let iref = 1
meas tran idiv avg i(vddd) from=$&tstart to=$&tstop
meas tran ibuf avg i(vddb) from=$&tstart to=$&tstop
meas tran iref avg i(vdds) from=$&tstart to=$&tstop
if idiv > 0 | ibuf > 0 | iref > 0
  let failed = failed + 1
end
let idiv_ma = -1000 * idiv
let ibuf_ma = -1000 * ibuf
let itotal_ma = idiv_ma + ibuf_ma - 1000 * iref
echo "idiv_ma = $&idiv_ma"
echo "ibuf_ma = $&ibuf_ma"
echo "itotal_ma = $&itotal_ma"
echo "failed_meas = $&failed"
.endc
.end
