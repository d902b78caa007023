* counters alone at the top prescaler output rate
.include header.spice
.include cells.spice

.param fclk=3.8g nsel=1
.tran {0.02/fclk} {4n + 4*15/fclk} 0 {0.02/fclk}

vvdd vdd 0 {vdd}

* clock through a kit inverter stand-in for the prescaler output stage
vclk ck 0 pulse(0 {vdd} 0 20p 20p {0.5/fclk - 20p} {1/fclk})
xd1 clk ck vdd vdd sg13_lv_pmos w=24u l=0.13u ng=4 m=1
xd2 clk ck 0 0 sg13_lv_nmos w=12u l=0.13u ng=2 m=1

* controls
vrst rsts 0 pwl(0 0 2n 0 2.05n {vdd})
rrst rsts rstb 1k
vsel nsels 0 {nsel*vdd}
rsel nsels nsel 1k

x1 clk nsel mc fb rstb vdd 0 counters

* prescaler mc input and pfd, divide-by-four stand-ins
xm1 mcl mc vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xm2 mcl mc 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xm3 mrl mc 0 0 sg13_lv_nmos w=4u l=0.13u ng=2 m=1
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
let tstart = tmr - 0.6 * tclk
meas tran tck when v(clk)=0.6 rise=1 from=$&tstart
let clk_to_mc_ps = (tmr - tck) * 1e12
echo "clk_to_mc_ps = $&clk_to_mc_ps"

meas tran ivdd avg i(vvdd) from=4n
let idd_ma = -ivdd * 1e3
echo "idd_ma = $&idd_ma"
.endc
.end
