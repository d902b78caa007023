cpfilter testbench: pump current, filter device gm, core impedance and vtune load

.include header.spice
.include cells.spice

* supplies and controls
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

* pump inputs through the pfd source impedance
vup upd 0 0
vupb upbd 0 {vdd}
vdn dnd 0 0
vdnb dnbd 0 {vdd}
rup upd up 200
rupb upbd upb 200
rdn dnd dn 200
rdnb dnbd dnb 200

* threshold of one filter unit: V_GS of a diode at 100 nA times W/L
ivt vdda nvt 7.5n
xvt nvt nvt 0 0 sg13_lv_nmos w=0.15u l=2u ng=1 m=1

* vb through the bias source impedance
vvb vbs 0 0.5
rvb vbs vb 1k

* vctl is held at DC through a large inductor, so ac sees the open node
vhold hold 0 0.65
lhold hold xdut.vctl 1e9
iac1 0 xdut.vctl dc 0 ac 1
iac2 0 vtune dc 0 ac 0

* varactor stand-in as in the vco
vtank tank 0 0.5
xvar1 vtune tank vtune 0 sg13_lv_nmos w=10u l=0.5u ng=10 m=1 rfmode=1
xvar2 vtune tank vtune 0 sg13_lv_nmos w=10u l=0.5u ng=10 m=1 rfmode=1

* copy of R2 for de-embedding
vr2 r2a 0 1
xr2 r2a 0 0 rppd w=1u l=19u m=1 b=0

xdut vb wcode2 wcode1 wcode0 range up upb dn dnb pump_en preset_en sel1 sel0 vtune vdda 0 cpfilter

.control
set num_threads=1
option method=trap

op
let vt = v(nvt)
let r2 = -1/i(vr2)
set vt = "$&vt"
set r2 = "$&r2"
echo "vt_filter = $vt"
echo "r2 = $r2"

foreach code 3 6 9
  let vbv = $vt + 0.04*$code
  set vbv = "$&vbv"
  alter vvb dc = $vbv

  * gm and drain current of MN4 at the nominal width code
  alter vhold dc = 0.65
  op
  let gm4 = @n.xdut.xmn4.nsg13_lv_nmos[gm] + @n.xdut.xmn4r.nsg13_lv_nmos[gm] + @n.xdut.xmn42.nsg13_lv_nmos[gm] + @n.xdut.xmn42r.nsg13_lv_nmos[gm]
  let id4 = @n.xdut.xmn4.nsg13_lv_nmos[ids] + @n.xdut.xmn4r.nsg13_lv_nmos[ids] + @n.xdut.xmn42.nsg13_lv_nmos[ids] + @n.xdut.xmn42r.nsg13_lv_nmos[ids]
  let ratio = id4/gm4
  set gm4 = "$&gm4"
  echo "vb_{$code} = $vbv"
  echo "gm_{$code} = $gm4"
  echo "id_{$code} = $&id4"
  echo "id_over_gm_{$code} = $&ratio"

  * pump current in both directions with vctl held
  foreach vc 050 065 080
    let vhv = $vc/100
    alter vhold dc = $&vhv
    alter vup dc = 0
    alter vupb dc = 1.2
    alter vdn dc = 0
    alter vdnb dc = 1.2
    op
    set ioff = "$&i(vhold)"
    alter vup dc = 1.2
    alter vupb dc = 0
    op
    let iup = i(vhold) - $ioff
    let sat_up = abs(@n.xdut.xmp7.nsg13_lv_pmos[vds]) - abs(@n.xdut.xmp7.nsg13_lv_pmos[vdss])
    set iup = "$&iup"
    set sat_up = "$&sat_up"
    alter vup dc = 0
    alter vupb dc = 1.2
    alter vdn dc = 1.2
    alter vdnb dc = 0
    op
    let idn = $ioff - i(vhold)
    let sat_dn = @n.xdut.xmn7.nsg13_lv_nmos[vds] - @n.xdut.xmn7.nsg13_lv_nmos[vdss]
    let sat_mn5 = @n.xdut.xmn5.nsg13_lv_nmos[vds] - @n.xdut.xmn5.nsg13_lv_nmos[vdss]
    let mism = ($iup - idn)/($iup + idn)*200
    alter vdn dc = 0
    alter vdnb dc = 1.2
    echo "icp_up_{$code}_$vc = $iup"
    echo "icp_dn_{$code}_$vc = $&idn"
    echo "mismatch_pct_{$code}_$vc = $&mism"
    echo "i_parked_{$code}_$vc = $ioff"
    echo "headroom_up_{$code}_$vc = $sat_up"
    echo "headroom_dn_{$code}_$vc = $&sat_dn"
    echo "headroom_mn5_{$code}_$vc = $&sat_mn5"
    if $vc = 065
      set icp = "$iup"
    end
  end
  alter vhold dc = 0.65

  * core impedance with the R2 branch taken off
  alter @iac1[acmag] = 1
  alter @iac2[acmag] = 0
  ac dec 40 1k 1g
  let icore = 1 - (v(xdut.vctl) - v(vtune))/$r2
  let zc = v(xdut.vctl)/icore
  let g0 = real(1/zc[0])
  let zc = 1/(1/zc - g0)
  let rez = real(zc)
  let imz = imag(zc)
  meas ac cimag find imz at=10k
  let cint = -1/(2*pi*10e3*cimag)
  let fmid = 0.55e6*$code
  meas ac remid find rez at=$&fmid
  let half = remid/2
  meas ac fhalf when rez=$&half fall=last
  let wp = 2*pi*sqrt(fhalf^2 - 2*fmid^2)
  let fp1 = wp/(2*pi)
  let k = remid*(1 + (fmid/fp1)^2)
  let fz = 1/(2*pi*(k*cint + 1/wp))
  let reff = k + 1/(cint*wp)
  let h = abs(v(vtune)/v(xdut.vctl))
  meas ac fp2 when h=0.7071
  let reff_f = (4.4e-12 + 0.28e-12)/(4.4e-12*3*$gm4)
  let fz_f = $gm4/(2*pi*4.68e-12)
  let fp1_f = 3*$gm4/(2*pi*0.28e-12)
  let icpr = $icp*reff
  echo "g0_vctl_{$code} = $&g0"
  echo "cint_{$code} = $&cint"
  echo "reff_{$code} = $&reff"
  echo "reff_formula_{$code} = $&reff_f"
  echo "fz_{$code} = $&fz"
  echo "fz_formula_{$code} = $&fz_f"
  echo "fp1_{$code} = $&fp1"
  echo "fp1_formula_{$code} = $&fp1_f"
  echo "fp2_{$code} = $&fp2"
  echo "icp_reff_{$code} = $&icpr"
end

* capacitance on vtune from a current injected there
alter @iac1[acmag] = 0
alter @iac2[acmag] = 1
ac lin 1 100meg 100meg
let ic = 1 - (v(vtune) - v(xdut.vctl))/$r2
let cvt = imag(ic/v(vtune))/(2*pi*100e6)
echo "c_vtune = $&cvt"
.endc
.end
