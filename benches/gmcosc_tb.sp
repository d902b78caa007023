gmcosc testbench: replica oscillator frequency at the three bandwidth codes

.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vdda vdda 0 1.0
ven ens 0 {vdd}
ren ens en 1k
vw2 wcode2 0 {vdd}
vw1 wcode1 0 0
vw0 wcode0 0 0
vrange range 0 0

* threshold of one filter unit: V_GS of a diode at 100 nA times W/L
ivt vdda nvt 7.5n
xvt nvt nvt 0 0 sg13_lv_nmos w=0.15u l=2u ng=1 m=1

vvb vbs 0 0.5
rvb vbs vb 1k

xdut en vb wcode2 wcode1 wcode0 range zclk vdda 0 gmcosc

* counter input stand-in
xlp zb zclk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xln zb zclk 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

.control
set num_threads=1
option method=trap

op
let vt = v(nvt)
set vt = "$&vt"
echo "vt_filter = $vt"

foreach code 3 6 9
  let vbv = $vt + 0.04*$code
  set vbv = "$&vbv"
  alter vvb dc = $vbv
  if $code = 3
    tran 20p 8u 0 50p
  end
  if $code = 6
    tran 20p 2.5u 0 50p
  end
  if $code = 9
    tran 20p 1u 0 50p
  end
  meas tran t1 when v(zclk)=0.5 rise=3
  meas tran t2 when v(zclk)=0.5 rise=8
  meas tran tw trig v(zclk) val=0.5 rise=5 targ v(zclk) val=0.5 fall=5
  let f = 5/(t2 - t1)
  echo "f_zclk_{$code} = $&f"
  echo "pulse_width_{$code} = $&tw"
  set f{$code} = "$&f"
  destroy
end

* range high at the 6 MHz code's overdrive halves the replica, so zclk halves
set supply = "$&v(vdd)"
let vbv = $vt + 0.24
alter vvb dc = $&vbv
alter vrange dc = $supply
tran 20p 5u 0 50p
meas tran t1 when v(zclk)=0.5 rise=3
meas tran t2 when v(zclk)=0.5 rise=8
let f = 5/(t2 - t1)
let ratio = f/$f6
echo "f_zclk_range_6 = $&f"
echo "range_zclk_ratio = $&ratio"
destroy
alter vrange dc = 0

* en low holds the ramp at ground
alter ven dc = 0
tran 20p 0.3u 0 50p
meas tran zmax max v(zclk) from=0.1u to=0.3u
meas tran rmax max v(xdut.ramp) from=0.1u to=0.3u
echo "zclk_max_disabled = $&zmax"
echo "ramp_max_disabled = $&rmax"
.endc
.end
