* behavioural stand-ins of the leaf cells, same names and pins, used only to close the loop before the
* transistor cells are swapped in; no signoff row reads them

.model adc_half adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model adc_diff adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
.model dac_vdd dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=30p t_fall=30p)
.model dff_fast d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=10p fall_delay=10p)
.model and_reset d_and(rise_delay=100p fall_delay=20p)
.model and_gate d_and(rise_delay=1p fall_delay=1p)
.model or_gate d_or(rise_delay=1p fall_delay=1p)
.model inv_fast d_inverter(rise_delay=5p fall_delay=5p)
.model high d_pullup(load=0)
.model div_two d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=10p fall_delay=10p)
.model div_four d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=20p fall_delay=20p)

.subckt bias en vbcode[5] vbcode[4] vbcode[3] vbcode[2] vbcode[1] vbcode[0] vb vref ibias[4] ibias[3] ibias[2] ibias[1] ibias[0] vdd vss
.param vt=0.45
bcode code vss v = (v(vbcode[5])>0.6)*32 + (v(vbcode[4])>0.6)*16 + (v(vbcode[3])>0.6)*8 + (v(vbcode[2])>0.6)*4 + (v(vbcode[1])>0.6)*2 + (v(vbcode[0])>0.6)
bvb vb vss v = vt + 0.10 + 0.0056*v(code)
vref0 vref vss 0.6
i0 vdd ibias[0] 50u
i1 vdd ibias[1] 50u
i2 vdd ibias[2] 50u
i3 vdd ibias[3] 50u
i4 vdd ibias[4] 50u
.ends bias

.subckt ldo en vref ibias vref_trim[2] vref_trim[1] vref_trim[0] vdda vdd vss
rin ibias vss 2k
bout int vss v = 1.0*(v(en)>0.6)
rout int vdda 0.5
.ends ldo

.subckt vco en vtune band[5] band[4] band[3] band[2] band[1] band[0] tankp tankn ibias vdda vss
.param ftop=6.85g fstep=17.5meg kvco=200meg
rin ibias vss 2k
bcode code vss v = (v(band[5])>0.6)*32 + (v(band[4])>0.6)*16 + (v(band[3])>0.6)*8 + (v(band[2])>0.6)*4 + (v(band[1])>0.6)*2 + (v(band[0])>0.6)
bfreq freq vss v = (ftop - fstep*v(code) + kvco*(0.5-min(max(v(vtune),0.3),1.0)))/1g
* quadrature integrator with amplitude control, frequency in GHz on node freq
cx x vss 1n
cy y vss 1n
bx vss x i = 1n*(-6.2832*v(freq)*v(y) + 0.5*(1-v(x)*v(x)-v(y)*v(y))*v(x))*1g + 1n*2e10*(time < 50p)
by vss y i = 1n*( 6.2832*v(freq)*v(x) + 0.5*(1-v(x)*v(x)-v(y)*v(y))*v(y))*1g
btp tankp vss v = 0.5 + 0.45*v(x)
btn tankn vss v = 0.5 - 0.45*v(x)
.ends vco

.subckt prescaler inp inn mc out rstb ibias vdd vss
* fixed divide-by-4 front end, so the counters' 8 makes N = 32; mc is left unread
rin ibias vss 2k
bdiff diff vss v = v(inp) - v(inn)
aclk [diff] [dclk] adc_diff
arun [rstb] [drun] adc_half
agate [dclk drun] dgated and_gate
adiv dgated dquarter div_four
aout [dquarter] [out] dac_vdd
.ends prescaler

.subckt counters clk nsel mc fb rstb vdd vss
.param n=8
.model div_n d_fdiv(div_factor={n} high_cycles={floor(n/2)} i_count=0 rise_delay=20p fall_delay=20p)
aclk [clk rstb] [dclk drun] adc_half
agate [dclk drun] dgated and_gate
adiv dgated dfb div_n
afb [dfb] [fb] dac_vdd
rmc mc vss 1meg
.ends counters

.subckt pfd ref fb pump_en up upb dn dnb vdd vss
aref [ref fb pump_en] [dref dfb den] adc_half
aone one high
* pump_en is taken on the reference's falling edge, and both flip-flops stay reset until then
arefn dref drefn inv_fast
aenable den drefn NULL NULL denq NULL dff_fast
ahold denq dhold inv_fast
aup one dref NULL drst dup dupb dff_fast
adn one dfb NULL drst ddn ddnb dff_fast
aboth [dup ddn] dboth and_reset
arst [dboth dhold] drst or_gate
aout [dup dupb ddn ddnb] [up upb dn dnb] dac_vdd
.ends pfd

.subckt cpfilter vb wcode[2] wcode[1] wcode[0] range up upb dn dnb pump_en preset_en preset_sel[1] preset_sel[0] vtune vdda vss
.param vt=0.45 b=141 beta=148u c1=4.4p c2=0.28p a=2 r2=5k c3=0.15p
bvov vov vss v = max(v(vb)-vt, 0.02)
* pump, parked by pump_en and preset_en, with the compliance of its rails
bpump vss vctl i = (v(pump_en)>0.6)*(v(preset_en)<0.6)*b*beta/2*v(vov)*v(vov)*((v(up)>0.6)*min(max((0.98-v(vctl))/0.1,0),1)-(v(dn)>0.6)*min(max((v(vctl)-0.02)/0.1,0),1))
* gm-C core: C1 from vctl to x, C2 from x to ground, gm at x, a*gm sunk from vctl
c1 vctl x {c1}
c2 x vss {c2}
gx x vss value = {beta}*v(vov)*v(x)
gout vctl vss value = {a}*{beta}*v(vov)*v(x)
* third pole
r2 vctl vtune {r2}
c3 vtune vss {c3}
* preset switch
bpre pre vss v = (v(preset_sel[1])>0.6) ? ((v(preset_sel[0])>0.6) ? 0.65 : 0.75) : ((v(preset_sel[0])>0.6) ? 0.65 : 0.55)
sw pre vctl preset_en vss swpre
.model swpre sw(vt=0.6 vh=0.05 ron=200 roff=1e12)
.ends cpfilter

.subckt gmcosc en vb wcode[2] wcode[1] wcode[0] range zclk vdda vss
rz zclk vss 1meg
.ends gmcosc

.subckt div2 inp inn outp outn ibias vdd vss
rin ibias vss 2k
bdiff diff vss v = v(inp) - v(inn)
aclk [diff] [dclk] adc_diff
adiv dclk dq div_two
ainv dq dqb inv_fast
aout [dq dqb] [outp outn] dac_vdd
.ends div2

.subckt outbuf inp inn clkp clkn ibias vdd vss
rin ibias vss 2k
ep clkp vss inp vss 1
en clkn vss inn vss 1
.ends outbuf

.subckt refdiv2 ref clk100 vdd vss
aclk [ref] [dclk] adc_half
adiv dclk dq div_two
aout [dq] [clk100] dac_vdd
.ends refdiv2

.subckt fbdiv4 fb fbq vdd vss
aclk [fb] [dclk] adc_half
adiv dclk dq div_four
aout [dq] [fbq] dac_vdd
.ends fbdiv4
