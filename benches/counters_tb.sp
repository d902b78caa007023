* counters alone at the top prescaler output rate
.include header.spice
.include cells.spice

.param fclk=1.94g fop=1.55g nsel=0
.tran {0.02/fclk} {4n + 12*7/fclk} 0 {0.02/fclk}

vvdd vdd 0 {vdd}

* clock through a kit inverter stand-in for the prescaler output stage
vclk ck 0 pulse(0 {vdd} 0 40p 40p {0.5/fclk - 40p} {1/fclk})
xd1 clk ck vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xd2 clk ck 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1

* controls
vrst rsts 0 pwl(0 0 2n 0 2.1n {vdd})
rrst rsts rstb 1k
vsel nsels 0 {nsel*vdd}
rsel nsels nsel 1k

x1 clk nsel mc fb rstb vdd 0 counters

* nine more rings started in the nine states q1..q4 outside the seven-state count at N = 31 and never reset,
* each with its own clock buffer at the prescaler output rate in lock (6.2 GHz / 4)
vclkop ckop 0 pulse(0 {vdd} 0 40p 40p {0.5/fop - 40p} {1/fop})
xu1 clk1 nsel mc1 fb1 vdd vdd 0 counters
xud1p clk1 ckop vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xud1n clk1 ckop 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xu2 clk2 nsel mc2 fb2 vdd vdd 0 counters
xud2p clk2 ckop vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xud2n clk2 ckop 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xu3 clk3 nsel mc3 fb3 vdd vdd 0 counters
xud3p clk3 ckop vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xud3n clk3 ckop 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xu4 clk4 nsel mc4 fb4 vdd vdd 0 counters
xud4p clk4 ckop vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xud4n clk4 ckop 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xu5 clk5 nsel mc5 fb5 vdd vdd 0 counters
xud5p clk5 ckop vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xud5n clk5 ckop 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xu6 clk6 nsel mc6 fb6 vdd vdd 0 counters
xud6p clk6 ckop vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xud6n clk6 ckop 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xu7 clk7 nsel mc7 fb7 vdd vdd 0 counters
xud7p clk7 ckop vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xud7n clk7 ckop 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xu8 clk8 nsel mc8 fb8 vdd vdd 0 counters
xud8p clk8 ckop vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xud8n clk8 ckop 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
xu9 clk9 nsel mc9 fb9 vdd vdd 0 counters
xud9p clk9 ckop vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 m=1
xud9n clk9 ckop 0 0 sg13_lv_nmos w=8u l=0.13u ng=2 m=1
.ic v(xu1.q1)={0*vdd} v(xu1.q2)={0*vdd} v(xu1.q3)={0*vdd} v(xu1.q4)={0*vdd}
.ic v(xu2.q1)={0*vdd} v(xu2.q2)={0*vdd} v(xu2.q3)={0*vdd} v(xu2.q4)={1*vdd}
.ic v(xu3.q1)={0*vdd} v(xu3.q2)={0*vdd} v(xu3.q3)={1*vdd} v(xu3.q4)={1*vdd}
.ic v(xu4.q1)={0*vdd} v(xu4.q2)={1*vdd} v(xu4.q3)={1*vdd} v(xu4.q4)={1*vdd}
.ic v(xu5.q1)={1*vdd} v(xu5.q2)={0*vdd} v(xu5.q3)={0*vdd} v(xu5.q4)={0*vdd}
.ic v(xu6.q1)={1*vdd} v(xu6.q2)={0*vdd} v(xu6.q3)={1*vdd} v(xu6.q4)={0*vdd}
.ic v(xu7.q1)={1*vdd} v(xu7.q2)={1*vdd} v(xu7.q3)={0*vdd} v(xu7.q4)={0*vdd}
.ic v(xu8.q1)={1*vdd} v(xu8.q2)={1*vdd} v(xu8.q3)={1*vdd} v(xu8.q4)={0*vdd}
.ic v(xu9.q1)={1*vdd} v(xu9.q2)={1*vdd} v(xu9.q3)={1*vdd} v(xu9.q4)={1*vdd}

* prescaler mc input and pfd, divide-by-four stand-ins
xm1 mcl mc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xm2 mcl mc 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xm3 mrl mc 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1
xl1 fbl1 fb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xl2 fbl1 fb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xl3 fbl2 fb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xl4 fbl2 fb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

.control
set num_threads=1
option method=trap
run

* clocks per fb period and mc width in clocks
meas tran tc0 when v(clk)=0.6 rise=10
meas tran tc1 when v(clk)=0.6 rise=30
let tclk = (tc1 - tc0) / 20
meas tran tfb1 when v(fb)=0.6 rise=1 from=4n
meas tran tfb2 when v(fb)=0.6 rise=2 from=4n
let clocks = (tfb2 - tfb1) / tclk
echo "clocks_per_fb = $&clocks"
meas tran tmr when v(mc)=0.6 rise=1 from=4n
meas tran tmf when v(mc)=0.6 fall=1 from=$&tmr
let mc_clocks = (tmf - tmr) / tclk
echo "mc_width_clocks = $&mc_clocks"

* clock to mc delay
let tstart = tmr - 0.9 * tclk
meas tran tck when v(clk)=0.6 rise=1 from=$&tstart
let clk_to_mc_ps = (tmr - tck) * 1e12
echo "clk_to_mc_ps = $&clk_to_mc_ps"

* clocks from the start to the first fb edge after which every period is seven clocks;
* a failed meas keeps its old value, so both are cleared first
let fop = 1.55e9
let recovery_worst = 0
foreach ring 1 2 3 4 5 6 7 8 9
  let first = 1
  let edge = 6
  while edge >= 1
    let ta = 0
    let tb = 0
    meas tran ta when v(fb$ring)=0.6 rise=$&edge
    let next = edge + 1
    meas tran tb when v(fb$ring)=0.6 rise=$&next
    let clocks_between = (tb - ta) * fop
    if abs(clocks_between - 7) < 0.25
      let first = ta
      let edge = edge - 1
    else
      let edge = 0
    end
  end
  let recovery_clocks = first * fop
  echo "recovery_clocks_$ring = $&recovery_clocks"
  if recovery_clocks > recovery_worst
    let recovery_worst = recovery_clocks
  end
end
echo "recovery_worst_clocks = $&recovery_worst"

meas tran ivdd avg i(vvdd) from=4n
let idd_ma = -ivdd * 1e3
echo "idd_ma = $&idd_ma"
.endc
.end
