cpfilter drawn-block testbench: pump current times filter R_eff at the 9 MHz code


* supplies and controls at the 9 MHz code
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

* vctl is held at 0.65 V through a large inductor, so ac sees the open node
vhold hold 0 0.65
lhold hold xdut.vctl 1e9
iac1 0 xdut.vctl dc 0 ac 1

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
* every node gets 1 Tohm to ground, so the operating points of the extracted netlist converge without minutes of
* gmin stepping, and the figures move only in the fifth digit
option rshunt=1e12

op
let vbv = v(nvt) + 0.36
let r2 = -1/i(vr2)
set r2 = "$&r2"
alter vvb dc = $&vbv

* up current into the held vctl
op
set ioff = "$&i(vhold)"
alter vup dc = 1.2
alter vupb dc = 0
op
let icp = i(vhold) - $ioff
set icp = "$&icp"
alter vup dc = 0
alter vupb dc = 1.2

* core impedance with the R2 branch taken off
ac dec 40 1k 1g
let icore = 1 - (v(xdut.vctl) - v(vtune))/$r2
let zc = v(xdut.vctl)/icore
let g0 = real(1/zc[0])
let zc = 1/(1/zc - g0)
let rez = real(zc)
let imz = imag(zc)
meas ac cimag find imz at=10k
let cint = -1/(2*pi*10e3*cimag)
meas ac remid find rez at=4.95meg
let half = remid/2
meas ac fhalf when rez=half fall=last
let wp = 2*pi*sqrt(fhalf^2 - 2*4.95e6^2)
let k = remid*(1 + (2*pi*4.95e6/wp)^2)
let reff = k + 1/(cint*wp)
let fp1 = wp/(2*pi)
let icpr = $icp*reff
echo "icp_9 = $icp"
echo "cint_9 = $&cint"
echo "reff_9 = $&reff"
echo "fp1_9 = $&fp1"
echo "icp_reff_9 = $&icpr"
.endc
.end
