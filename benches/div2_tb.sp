div2 with outbuf load, division and duty cycle across the input band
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
let cycles = 12
let failed = 0
let worst = 50
let index = 0

* band edges, nominal and 7.2 GHz, in that order
foreach f 6.15e9 6.4e9 6.85e9 7.2e9
  alterparam fin = $f
  reset
  tran 1p 11n
  let index = index + 1

  let vd = v(clkp) - v(clkn)
  let k = 1
  let high = 0
  while k <= cycles + 1
    let tr = -1
    meas tran tr when vd=0 rise=$&k td=5n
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
      let high = high + tf - tr
    end
    let k = k + 1
  end

  let ratio = (tr - tfirst) / cycles * $f
  let duty = 100 * high / (tr - tfirst)
  if abs(duty - 50) > abs(worst - 50)
    let worst = duty
  end
  echo "ratio_$&index = $&ratio"
  echo "duty_$&index = $&duty"

  let idiv = 1
  meas tran idiv avg i(vddd) from=5n to=11n
  if idiv > 0
    let failed = failed + 1
  end
  let idiv_ma = -1000 * idiv
  echo "idiv_ma_$&index = $&idiv_ma"
end

let duty_pct = worst
echo "duty_pct = $&duty_pct"
echo "failed_meas = $&failed"
.endc
.end
