* prescaler and counters at the top input frequency
.include header.spice
.include cells.spice

.param fin=7.38g nsel=0
.tran {0.02/fin} {8n + 5*32/fin} 0 {0.02/fin}

* supplies and bias
vvdd vdd 0 {vdd}
iibias vdd ibias 50u

* tank stand-in at the slow corner's own drive (feedback bench at slow: 6.57 GHz top,
* 0.371 V peak a side on 0.574 V), run 12 % above the top, 100 ohm source
vinp sp 0 sin(0.574 0.371 {fin} 0 0 0)
vinn sn 0 sin(0.574 0.371 {fin} 0 0 180)
rsp sp inp 100
rsn sn inn 100

* controls, with the loop bench's reset from the operating point
vrst rsts 0 pwl(0 0 3n 0 3.1n {vdd})
rrst rsts rstb 1k
vsel nsels 0 {nsel*vdd}
rsel nsels nsel 1k

x1 inp inn mc out rstb ibias vdd 0 prescaler
x2 out nsel mc fb rstb vdd 0 counters

* pfd and divide-by-four stand-ins
xl1 fbl1 fb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xl2 fbl1 fb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xl3 fbl2 fb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xl4 fbl2 fb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

.control
set num_threads=1
option method=trap
run

* input period from 100 cycles
meas tran tin0 when v(inp)=v(inn) rise=20
meas tran tin1 when v(inp)=v(inn) rise=120
let tin = (tin1 - tin0) / 100

* input cycles in three fb periods after start-up
meas tran tfb1 when v(fb)=0.6 rise=1 from=8n
meas tran tfb2 when v(fb)=0.6 rise=2 from=8n
meas tran tfb3 when v(fb)=0.6 rise=3 from=8n
meas tran tfb4 when v(fb)=0.6 rise=4 from=8n
let count_1 = (tfb2 - tfb1) / tin
let count_2 = (tfb3 - tfb2) / tin
let count_3 = (tfb4 - tfb3) / tin
echo "count_1 = $&count_1"
echo "count_2 = $&count_2"
echo "count_3 = $&count_3"

* core swing, differential peak to peak of q1
let q1_diff = v(x1.q1p) - v(x1.q1n)
meas tran q1_max max q1_diff from=8n
meas tran q1_min min q1_diff from=8n
let q1_swing_v = q1_max - q1_min
echo "q1_swing_v = $&q1_swing_v"

* swing that the replica holds, and the core's tail node
let held = v(vdd) - v(x1.vsr)
meas tran swing_held_v avg held from=8n
meas tran tail_node_v min v(x1.t1) from=8n
meas tran vtail_max max v(x1.vtail) from=8n
meas tran vtail_min min v(x1.vtail) from=8n
let vtail_ripple_mv = (vtail_max - vtail_min) * 1e3
echo "vtail_ripple_mv = $&vtail_ripple_mv"

* mc loop: the swallow decision is sampled one divide-by-two delay before qd next rises, so the time from
* each mc edge to that rise is the room left in the four input periods
let slack_worst = 1
let edge = 1
while edge <= 4
  meas tran tmc when v(mc)=0.6 cross=$&edge from=8n
  meas tran tqd when v(x1.qdp)=v(x1.qdn) rise=1 from=$&tmc
  let slack = tqd - tmc
  if slack < slack_worst
    let slack_worst = slack
  end
  let edge = edge + 1
end
let mc_slack_ps = slack_worst * 1e12
echo "mc_slack_ps = $&mc_slack_ps"

* supply current
meas tran ivdd avg i(vvdd) from=8n
let idd_ma = -ivdd * 1e3
echo "idd_ma = $&idd_ma"
.endc
.end
