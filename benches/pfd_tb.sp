pfd testbench: 200 MHz ref and fb through cmos drivers, loaded by the charge pump
.include header.spice
.include cells.spice

.subckt driver a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1
.ends

vsup vdd 0 {vdd}
vdut vddd 0 {vdd}

* the drivers invert, so the sources run low-active
vref srcref 0 pulse({vdd} 0 2n 50p 50p 2.45n 5n)
vfb srcfb 0 pulse({vdd} 0 2n 50p 50p 2.45n 5n)
xdref srcref ref vdd 0 driver
xdfb srcfb fb vdd 0 driver
xdut ref fb pump_en up upb dn dnb vddd 0 pfd

* pump enabled so its switch gates carry their own miller load
vdda vdda 0 1.0
vvb vbs 0 0.5
rvb vbs vb 1k
vw2 wcode2 0 {vdd}
vw1 wcode1 0 0
vw0 wcode0 0 0
vrange range 0 0
vpen pump_en 0 {vdd}
vpre preset_en 0 0
vs1 sel1 0 0
vs0 sel0 0 0
* vtune held mid-window, as in lock
vhold vtune 0 0.65
xpump vb wcode2 wcode1 wcode0 range up upb dn dnb pump_en preset_en sel1 sel0 vtune vdda 0 cpfilter

.control
set num_threads=1
option method=trap
op
let vs = v(vdd)
set vsup = "$&vs"

* zero phase error: reset pulse, delay match, current
tran 5p 22n
* the detector lets go at the first falling edge of ref, so its first pulse answers the second ref edge
meas tran tref when v(ref)=0.6 rise=4
meas tran tup when v(up)=0.6 rise=3
meas tran tupf when v(up)=0.6 fall=3
meas tran tdn when v(dn)=0.6 rise=3
meas tran tdnf when v(dn)=0.6 fall=3
meas tran tupb when v(upb)=0.6 fall=3
meas tran tupbr when v(upb)=0.6 rise=3
meas tran tdnb when v(dnb)=0.6 fall=3
meas tran tdnbr when v(dnb)=0.6 rise=3
meas tran idd avg i(vdut) from=11.5n to=21.5n
meas tran uphigh max v(up) from=11.5n to=21.5n
let reset_ps = (tupf - tup) * 1e12
let reset_dn_ps = (tdnf - tdn) * 1e12
let ref_to_up_ps = (tup - tref) * 1e12
let match_rise_ps = (tup - tdn) * 1e12
let match_fall_ps = (tupf - tdnf) * 1e12
let skew_up_ps = (tupb - tup) * 1e12
let skew_upf_ps = (tupbr - tupf) * 1e12
let skew_dn_ps = (tdnb - tdn) * 1e12
let skew_dnf_ps = (tdnbr - tdnf) * 1e12
let idd_ua = -idd * 1e6
let up_peak = uphigh / $vsup
echo "reset_ps = $&reset_ps"
echo "reset_dn_ps = $&reset_dn_ps"
echo "ref_to_up_ps = $&ref_to_up_ps"
echo "match_rise_ps = $&match_rise_ps"
echo "match_fall_ps = $&match_fall_ps"
echo "skew_up_ps = $&skew_up_ps"
echo "skew_upf_ps = $&skew_upf_ps"
echo "skew_dn_ps = $&skew_dn_ps"
echo "skew_dnf_ps = $&skew_dnf_ps"
echo "up_peak = $&up_peak"
echo "idd_ua = $&idd_ua"

* transfer: fb delayed by the phase error, so positive means ref leads
foreach e -1000 -400 -100 -20 -5 0 5 20 100 400 1000
  let delay = 2n + $e * 1e-12
  alter @vfb[pulse] = [ $vsup 0 $&delay 50p 50p 2.45n 5n ]
  tran 5p 22n
  meas tran avgup avg v(up) from=11.5n to=21.5n
  meas tran avgdn avg v(dn) from=11.5n to=21.5n
  let net = (avgup - avgdn) / $vsup * 5n * 1e12
  if avgup + avgdn = 0
    echo "transfer at $e ps: run failed"
  end
  echo "transfer at $e ps: $&net ps"
  if $e = -20
    set netm20 = "$&net"
  end
  if $e = 0
    set net0 = "$&net"
  end
  if $e = 20
    set netp20 = "$&net"
  end
  if $e = -1000
    set netm1000 = "$&net"
  end
  if $e = 1000
    set netp1000 = "$&net"
  end
end

* narrow feedback pulse, as the counters may give
foreach e -400 0 400
  let delay = 2n + $e * 1e-12
  alter @vfb[pulse] = [ $vsup 0 $&delay 50p 50p 0.25n 5n ]
  tran 5p 22n
  meas tran avgup avg v(up) from=11.5n to=21.5n
  meas tran avgdn avg v(dn) from=11.5n to=21.5n
  let net = (avgup - avgdn) / $vsup * 5n * 1e12
  if avgup + avgdn = 0
    echo "transfer with 300 ps fb pulse at $e ps: run failed"
  end
  echo "transfer with 300 ps fb pulse at $e ps: $&net ps"
  if $e = -400
    set pulsem400 = "$&net"
  end
  if $e = 400
    set pulsep400 = "$&net"
  end
end

let gain_zero = ($netp20 - $netm20) / 40
let gain_wide = ($netp1000 - $netm1000) / 2000
echo "gain_zero = $&gain_zero"
echo "gain_wide = $&gain_wide"
echo "offset_ps = $net0"
echo "pulse_m400_ps = $pulsem400"
echo "pulse_p400_ps = $pulsep400"
.endc
.end
