cpfilter testbench: presets, release, pump direction and parking in transient

.include header.spice
.include cells.spice

.param tp=100p per=5n edge=30p
vdd vdd 0 {vdd}
vdda vdda 0 1.0
vw2 wcode2 0 {vdd}
vw1 wcode1 0 0
vw0 wcode0 0 0
vrange range 0 0

* preset 0, 1, 2, 3 for 1.5 us each, release at 6 us, pump parked from 9 us
vpre pres 0 pwl(0 {vdd} 6u {vdd} 6.0001u 0)
vs1 sel1s 0 pwl(0 0 3u 0 3.0001u {vdd})
vs0 sel0s 0 pwl(0 0 1.5u 0 1.5001u {vdd} 3u {vdd} 3.0001u 0 4.5u 0 4.5001u {vdd})
vpen pens 0 pwl(0 {vdd} 9u {vdd} 9.0001u 0)
rpre pres preset_en 1k
rs1 sel1s sel1 1k
rs0 sel0s sel0 1k
rpen pens pump_en 1k

* up bursts at 5 us (preset), 7 us and 9.5 us (parked), dn burst at 8 us
vup1 upd u1 pulse(0 {vdd} 5u {edge} {edge} {tp} {per} 10)
vup2 u1 u2 pulse(0 {vdd} 7u {edge} {edge} {tp} {per} 10)
vup3 u2 0 pulse(0 {vdd} 9.5u {edge} {edge} {tp} {per} 10)
vupb0 upbd b1 {vdd}
vupb1 b1 b2 pulse(0 {-vdd} 5u {edge} {edge} {tp} {per} 10)
vupb2 b2 b3 pulse(0 {-vdd} 7u {edge} {edge} {tp} {per} 10)
vupb3 b3 0 pulse(0 {-vdd} 9.5u {edge} {edge} {tp} {per} 10)
vdn dnd 0 pulse(0 {vdd} 8u {edge} {edge} {tp} {per} 10)
vdnb dnbd 0 pulse({vdd} 0 8u {edge} {edge} {tp} {per} 10)
rup upd up 200
rupb upbd upb 200
rdn dnd dn 200
rdnb dnbd dnb 200

* threshold of one filter unit, vb at the 9 MHz code
ivt vdda nvt 7.5n
xvt nvt nvt 0 0 sg13_lv_nmos w=0.15u l=2u ng=1 m=1
evb vbs 0 nvt 0 1
vov vb1 vbs 0.36
rvb vb1 vb 1k

vtank tank 0 0.5
xvar1 vtune tank vtune 0 sg13_lv_nmos w=10u l=0.5u ng=10 m=1 rfmode=1
xvar2 vtune tank vtune 0 sg13_lv_nmos w=10u l=0.5u ng=10 m=1 rfmode=1

xdut vb wcode2 wcode1 wcode0 range up upb dn dnb pump_en preset_en sel1 sel0 vtune vdda 0 cpfilter

.control
set num_threads=1
option method=trap
tran 20p 10.5u
meas tran preset_0 find v(vtune) at=1.45u
meas tran preset_1 find v(vtune) at=2.95u
meas tran preset_2 find v(vtune) at=4.45u
meas tran preset_3 find v(vtune) at=4.95u
meas tran held_after_up find v(vtune) at=5.99u
meas tran just_released find v(vtune) at=6.02u
meas tran vx_preset find v(xdut.x) at=5.95u
meas tran vx_release find v(xdut.x) at=6.9u
meas tran release_0 find v(vtune) at=6.9u
meas tran after_up find v(vtune) at=7.9u
meas tran after_dn find v(vtune) at=8.9u
meas tran after_parked find v(vtune) at=10.4u
meas tran peak_up max v(vtune) from=7u to=7.9u
let release_jump = just_released - held_after_up
let release_step = release_0 - held_after_up
let up_step = after_up - release_0
let dn_step = after_dn - after_up
let parked_step = after_parked - after_dn
let preset_drift = held_after_up - preset_3
echo "release_jump = $&release_jump"
echo "release_step = $&release_step"
echo "up_step = $&up_step"
echo "dn_step = $&dn_step"
echo "parked_step = $&parked_step"
echo "preset_drift_under_up = $&preset_drift"
.endc
.end
