vwindow testbench: thresholds, hysteresis, supply current, vtune load and output levels

.include header.spice
.include cells.spice

vdd vdd 0 {vdd}
vdda vdda 0 1.0
vsa vdda vdda_cell 0
vsd vdd vdd_cell 0

* enable from the logic, off for the first 10 us
ven en_src 0 dc {vdd} pwl(0 0 10u 0 10.05u {vdd})
ren en_src en 1k

* vtune from the filter through R2 with the load of C3 and the varactors: held in the window at enable, then
* ramped up and down at 50 uV/us within 25 mV of each tap pair, slow enough that the comparators' delay
* moves no threshold by more than about 1 mV, and at 10 mV/us between
vtune vt_src 0 dc 0.65 ac 1 pwl(0 0.65 30u 0.65 40u 0.45 50u 0.45
+ 55.5u 0.505 1055.5u 0.555 1074.5u 0.745 2074.5u 0.795 2080u 0.85 2130u 0.85
+ 2135.5u 0.795 3135.5u 0.745 3154.5u 0.555 4154.5u 0.505 4160u 0.45 4200u 0.45)
xr2 vt_src vt_filter 0 rppd w=1u l=19u m=1 b=0
xc3 vt_filter 0 cap_cmim w=13.9u l=13.9u m=1
vsense vt_filter vtune 0

xdut en vtune win_lo win_hi vdda_cell vdd_cell 0 vwindow

* next stage: the logic's synchroniser input
xlo_p lo_b win_lo vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xlo_n lo_b win_lo 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
xhi_p hi_b win_hi vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xhi_n hi_b win_hi 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

.control
set num_threads=1
set numdgt=6

* load on vtune, enabled, inside the window and beyond each threshold
foreach level 50 65 80
  alter vtune dc = $level/100
  ac dec 1 10meg 100meg
  let cin = imag(i(vsense)/v(vtune))/(2*pi*frequency)
  let c_10 = cin[0]*1e15
  let c_100 = cin[1]*1e15
  echo "vtune_load_ff_10mhz_$level = $&c_10"
  echo "vtune_load_ff_100mhz_$level = $&c_100"
  destroy all
end

option method=trap
tran 50n 4200u 0 200n
let vmid = {vdd}/2

* disabled
meas tran ia_off avg i(vsa) from=5u to=9u
meas tran id_off avg i(vsd) from=5u to=9u
meas tran lo_off max v(win_lo) from=5u to=9u
meas tran hi_off max v(win_hi) from=5u to=9u

* enabled with vtune inside the window, then below, inside and above it
meas tran lo_start max v(win_lo) from=10u to=30u
meas tran hi_start max v(win_hi) from=10u to=30u
meas tran lo_high avg v(win_lo) from=42u to=50u
meas tran lo_low avg v(win_lo) from=20u to=30u
meas tran hi_low_mid avg v(win_hi) from=20u to=30u
meas tran hi_high avg v(win_hi) from=2085u to=2130u
meas tran ia_on avg i(vsa) from=20u to=30u
meas tran id_on avg i(vsd) from=20u to=30u

* thresholds
meas tran t_lo_rise when v(win_lo)=vmid fall=1 td=50u
meas tran t_hi_rise when v(win_hi)=vmid rise=1 td=50u
meas tran t_hi_fall when v(win_hi)=vmid fall=1 td=2130u
meas tran t_lo_fall when v(win_lo)=vmid rise=1 td=2130u
meas tran lo_rising find v(vtune) at=t_lo_rise
meas tran hi_rising find v(vtune) at=t_hi_rise
meas tran hi_falling find v(vtune) at=t_hi_fall
meas tran lo_falling find v(vtune) at=t_lo_fall
let lo_hysteresis_mv = (lo_rising - lo_falling)*1000
let hi_hysteresis_mv = (hi_rising - hi_falling)*1000
let vdda_ua_off = ia_off*1e6
let vdd_ua_off = id_off*1e6
let vdda_ua = ia_on*1e6
let vdd_ua = id_on*1e6
echo "lo_threshold_rising = $&lo_rising"
echo "lo_threshold_falling = $&lo_falling"
echo "hi_threshold_rising = $&hi_rising"
echo "hi_threshold_falling = $&hi_falling"
echo "lo_hysteresis_mv = $&lo_hysteresis_mv"
echo "hi_hysteresis_mv = $&hi_hysteresis_mv"
echo "vdda_ua = $&vdda_ua"
echo "vdd_ua = $&vdd_ua"
echo "vdda_ua_off = $&vdda_ua_off"
echo "vdd_ua_off = $&vdd_ua_off"
echo "win_lo_high_v = $&lo_high"
echo "win_lo_low_v = $&lo_low"
echo "win_hi_high_v = $&hi_high"
echo "win_hi_low_v = $&hi_low_mid"
echo "win_lo_start_max_v = $&lo_start"
echo "win_hi_start_max_v = $&hi_start"
echo "win_lo_off_v = $&lo_off"
echo "win_hi_off_v = $&hi_off"
.endc
.end
