cpfilter testbench: drain current over gm of the filter device and pump current over gm against the bandwidth code

.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vdda vdda 0 1.0
vw2 wcode2 0 {vdd}
vw1 wcode1 0 0
vw0 wcode0 0 0
vrange range 0 0
vpen pump_en 0 {vdd}
vpre preset_en 0 0
vs1 sel1 0 0
vs0 sel0 0 0
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* threshold of one filter unit: V_GS of a diode at 100 nA times W/L
ivt vdda nvt 7.5n
xvt nvt nvt 0 0 sg13_lv_nmos w=0.15u l=2u ng=1 m=1

vvb vbs 0 0.5
rvb vbs vb 1k
vhold xdut.vctl 0 0.65
ix 0 xdut.x dc 0

xdut vb wcode2 wcode1 wcode0 range up upb dn dnb pump_en preset_en sel1 sel0 vtune vdda 0 cpfilter

.control
set num_threads=1
option method=trap

op
let vt = v(nvt)
set vt = "$&vt"
echo "vt_filter = $vt"

foreach code 3 6 9
  let vbv = $vt + 0.04*$code
  alter vvb dc = $&vbv
  op
  let gm4 = @n.xdut.xmn4.nsg13_lv_nmos[gm] + @n.xdut.xmn4r.nsg13_lv_nmos[gm] + @n.xdut.xmn42.nsg13_lv_nmos[gm] + @n.xdut.xmn42r.nsg13_lv_nmos[gm]
  let id4 = @n.xdut.xmn4.nsg13_lv_nmos[ids] + @n.xdut.xmn4r.nsg13_lv_nmos[ids] + @n.xdut.xmn42.nsg13_lv_nmos[ids] + @n.xdut.xmn42r.nsg13_lv_nmos[ids]
  let ratio = id4/gm4
  set ratio{$code} = "$&ratio"
  echo "gm_{$code} = $&gm4"
  echo "id_{$code} = $&id4"
  echo "id_over_gm_{$code} = $&ratio"
end

let r93 = $ratio9/$ratio3
echo "id_over_gm_ratio_9_3 = $&r93"

* pump current and diode gm at x; case 12 is the 3 MHz code at range high on the 6 MHz code's overdrive
set supply = "$&v(vdd)"
foreach code 3 6 9 12
  if $code = 12
    alter vrange dc = $supply
    let vbv = $vt + 0.24
  else
    alter vrange dc = 0
    let vbv = $vt + 0.04*$code
  end
  alter vvb dc = $&vbv
  op
  set ioff = "$&i(vhold)"
  alter vup dc = $supply
  alter vupb dc = 0
  op
  let iup = i(vhold) - $ioff
  set iup = "$&iup"
  alter vup dc = 0
  alter vupb dc = $supply
  alter vdn dc = $supply
  alter vdnb dc = 0
  op
  let idn = $ioff - i(vhold)
  set idn = "$&idn"
  alter vdn dc = 0
  alter vdnb dc = $supply
  alter ix dc = 10n
  op
  set vxa = "$&v(xdut.x)"
  alter ix dc = -10n
  op
  let gmx = 20n/($vxa - v(xdut.x))
  alter ix dc = 0
  let per = ($iup + $idn)/2/gmx
  let icp = ($iup + $idn)/2
  set per{$code} = "$&per"
  set icp{$code} = "$&icp"
  set gmx{$code} = "$&gmx"
  echo "icp_up_code{$code} = $iup"
  echo "icp_dn_code{$code} = $idn"
  echo "gm_x_code{$code} = $&gmx"
end

let icp_ratio = $icp12/$icp6
let gm_ratio = $gmx12/$gmx6
let miss0 = (3*$per3/$per9 - 1)*100
let miss3 = (3*$per12/$per9 - 1)*100
let miss6 = (1.5*$per6/$per9 - 1)*100
echo "range_icp_ratio = $&icp_ratio"
echo "range_gm_ratio = $&gm_ratio"
echo "code3_range0_bandwidth_high_pct = $&miss0"
echo "code6_bandwidth_high_pct = $&miss6"
echo "code3_bandwidth_high_pct = $&miss3"
.endc
.end
