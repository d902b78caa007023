* oscillator and feedback divider fitted at one corner, for the settling run at slow and fast; the bench
* fills in the fields marked with a dollar sign from its probes of the transistor cells

.model fit_gate_in adc_bridge(in_low=$low in_high=$high rise_delay=1p fall_delay=1p)
.model fit_and d_and(rise_delay=1p fall_delay=1p)
.model fit_oscillator d_osc(cntl_array=[$table_volts] freq_array=[$table_hertz] duty_cycle=0.5 init_phase=0
+ rise_delay=1p fall_delay=1p)
.model fit_divider d_fdiv(div_factor=$modulus high_cycles=$high_cycles i_count=0 rise_delay=$delay fall_delay=$delay)
.model fit_output dac_bridge(out_low=0 out_high=$vdd out_undef=$half t_rise=$edge t_fall=$edge)

.subckt oscillator_divider en vtune rstb fb ibias[4] ibias[3] ibias[2] ibias[1] vdda vdd vss

* bias lines into the diodes of their consumers
rbias4 ibias[4] vss 10k
rbias3 ibias[3] vss 10k
rbias2 ibias[2] vss 10k
rbias1 ibias[1] vss 10k

* oscillator current from vdda and varactor load on vtune
rvdda vdda vss $vdda_ohms
cvaractor vtune vss $varactor

* oscillator, counter reset and divider
agate_in [en rstb] [den drun] fit_gate_in
aoscillator vtune dosc fit_oscillator
agate [dosc drun] dcount fit_and
adivider dcount dfb fit_divider

* feedback edge into the detector and the divide-by-four
aoutput [dfb] [fb_source] fit_output
rfb fb_source fb 100
cfb fb vss 5f
.ends oscillator_divider
