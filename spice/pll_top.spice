* sampling-clock PLL: leaf cells, coil and the nets between them
.subckt pll_top ref clkp clkn clk100 fbq zclk
+ band[5] band[4] band[3] band[2] band[1] band[0]
+ vbcode[5] vbcode[4] vbcode[3] vbcode[2] vbcode[1] vbcode[0]
+ wcode[2] wcode[1] wcode[0] range nsel rstb bias_en ldo_en vco_en gmc_en pump_en preset_en preset_sel[1] preset_sel[0]
+ vref_trim[2] vref_trim[1] vref_trim[0] win_lo win_hi vdd vss

* references and regulator
xbias bias_en vbcode[5] vbcode[4] vbcode[3] vbcode[2] vbcode[1] vbcode[0] vb vref
+ ibias[4] ibias[3] ibias[2] ibias[1] ibias[0] vdd vss bias
xldo ldo_en vref ibias[0] vref_trim[2] vref_trim[1] vref_trim[0] vdda vdd vss ldo

* oscillator and tank
xvco vco_en vtune band[5] band[4] band[3] band[2] band[1] band[0] tankp tankn ibias[1] vdda vss vco
xcoil tankp tankn vss coil

* feedback divider
xprescaler tankp tankn mc prescaled rstb ibias[2] vdd vss prescaler
xcounters prescaled nsel mc fb rstb vdd vss counters

* detector, pump and filter
* the turned-round varactor lowers the frequency as vtune rises, so the detector's up drives the pump's dn
xpfd ref fb pump_en up upb dn dnb vdd vss pfd
xcpfilter vb wcode[2] wcode[1] wcode[0] range dn dnb up upb pump_en preset_en preset_sel[1] preset_sel[0] vtune vdda vss cpfilter
* vtune window, read by the logic only in closed loop
xvwindow pump_en vtune win_lo win_hi vdda vdd vss vwindow
xgmcosc gmc_en vb wcode[2] wcode[1] wcode[0] range zclk vdda vss gmcosc

* output clock
xdiv2 tankp tankn half_p half_n ibias[3] vdd vss div2
xoutbuf half_p half_n clkp clkn ibias[4] vdd vss outbuf

* clocks for the logic
xrefdiv2 ref clk100 vdd vss refdiv2
xfbdiv4 fb fbq vdd vss fbdiv4
.ends pll_top
