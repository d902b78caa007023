dividedsampleclock datasheet
============================

dividedsampleclock is the sampling clock of a 3.1 to 3.2 GS/s data converter on IHP SG13G2. An integer-N
charge-pump PLL multiplies a 200 MHz reference by 31 or 32 in an LC oscillator at 6.2 or 6.4 GHz, and a CML
divide-by-two and output buffer drive the converter's clock pins at 3.1 or 3.2 GHz. The loop filter is the
pole-zero scalable gm-C core of Kim, Akram and Hwang (A Stability-Secured Loop Bandwidth Controllable Frequency
Synthesizer for Multi-Band Mobile DTV Tuners, section 2). Its pump current and filter device share one bias V_B,
so the bandwidth follows V_B - V_T while the zero and the first pole move with it, and the phase margin holds at
the 3, 6 and 9 MHz bandwidth codes. A regulator feeds the oscillator, pump and filter at 1.0 V. On-chip logic
powers the blocks up in turn, picks the oscillator band, trims the bandwidth and watches lock.

Block diagram
-------------

::

   ref 200 MHz ──┬─► pfd ─► cpfilter ─► vtune ─► vco ◄─► coil (pi model, off-cell)
                 │    ▲      ▲ vb, wcode        │ tank 6.2 / 6.4 GHz
                 │    │ fb   │                  ├─► div2 ─► outbuf ─► clkp/clkn 3.1 / 3.2 GHz
                 │    └─ counters ◄─ prescaler ◄┘
                 │          │ fb (N = 31 or 32)
                 ├► refdiv2 ├─► fbdiv4 ─► fbq ──┐
                 │          gmcosc ─► zclk ─────┤
                 └──────────── clk100 ─────────► pll_ctrl (band, vbcode, wcode, presets, lock)
   vdd 1.2 V ─► bias (beta multiplier, vref, V_B DAC) ─► ldo ─► vdda 1.0 V (vco, cpfilter, gmcosc)

.. csv-table:: Blocks
   :header: "Block", "Function"
   :widths: 15, 85

   "bias", "beta-multiplier reference, vref for the regulator, V_B DAC (6 bits, 5.6 mV steps), five 50 uA lines"
   "ldo", "single-stage error amplifier, lv pmos pass device, 1.0 V vdda with a 3-bit trim"
   "vco", "complementary cross-coupled core coupled through MIM, 6-bit MIM bank, three staggered rf nmos varactor sections"
   "prescaler, counters", "CML 2/3 core and CML divide-by-two (a 4/5 front end), TSPC ring of 7 or 8 states"
   "pfd", "three-state detector, reset through a copy of the pump's steering chain, release on ref's falling edge"
   "cpfilter", "scalable differential pump (b = 172 units), gm-C core with C1, C2 and a = 2, third pole R2 C3, presets"
   "vwindow", "vtune window comparators at about 0.53 and 0.77 V"
   "gmcosc", "relaxation oscillator on a replica of the filter device, read by the zero trim"
   "div2, outbuf", "CML master-slave divider and buffer into 0.25 pF a side"
   "refdiv2, fbdiv4", "100 MHz logic clock, feedback clock divided by four"
   "pll_ctrl", "sequencer, band search, bandwidth and zero trim, lock detector, registers"

Pins
----

The analog part is the SPICE subcircuit ``pll_top`` (``spice/pll_top.spice``), and pll_ctrl is synthesised
logic beside it. Control inputs of pll_top are CMOS levels of the vdd domain, driven by pll_ctrl.

.. csv-table:: pll_top pins
   :header: "Pin", "Direction", "Width", "Function"
   :widths: 18, 10, 8, 64

   "ref", "in", "1", "200 MHz reference, CMOS levels"
   "clkp, clkn", "out", "1 each", "3.1 or 3.2 GHz differential clock, CML, for 0.25 pF a side"
   "clk100", "out", "1", "100 MHz clock of pll_ctrl (ref divided by two)"
   "fbq", "out", "1", "feedback clock divided by four, 50 MHz in lock"
   "zclk", "out", "1", "gmcosc clock for the zero trim"
   "band", "in", "6", "oscillator bank code"
   "vbcode", "in", "6", "V_B DAC code (bandwidth)"
   "wcode", "in", "3", "width of the filter device, its replica and the pump (zero trim)"
   "range", "in", "1", "3 MHz range: pump at one quarter, gm at one half"
   "nsel", "in", "1", "N = 32 when high, 31 when low"
   "rstb", "in", "1", "feedback counter reset, active low; holds the prescaler in divide-by-4"
   "bias_en, ldo_en, vco_en, gmc_en, pump_en", "in", "1 each", "block enables"
   "preset_en, preset_sel", "in", "1, 2", "vtune held at 0.55, 0.65 or 0.75 V"
   "vref_trim", "in", "3", "regulator output trim (code 4 untrimmed, higher codes lower vdda)"
   "win_lo, win_hi", "out", "1 each", "vtune below about 0.53 V, above about 0.77 V (valid with pump_en)"
   "vdd, vss", "supply", "", "1.2 V +-5 %, ground"

The coil is outside the cells: a 0.9 nH differential pi model with Q of 10 at 6.3 GHz between the tank pins of
the vco.

Logic and registers
-------------------

pll_ctrl runs on clk100. Its reset is asynchronous, active low and released through two flops on clk100. fbq
and zclk are counted by Gray counters in their own clock domains and read through two-flop synchronisers.
Registers sit on a 4-bit address, 16-bit data synchronous port.

.. csv-table:: pll_ctrl ports
   :header: "Port", "Direction", "Width", "Reset", "Meaning"
   :widths: 16, 10, 7, 7, 60

   "clk100", "in", "1", "", "100 MHz from refdiv2"
   "rst_n", "in", "1", "", "asynchronous reset, active low, released on clk100"
   "fbq", "in", "1", "", "feedback clock after fbdiv4"
   "zclk", "in", "1", "", "gmcosc clock"
   "win_lo, win_hi", "in", "1 each", "", "vtune below about 0.53 V, above about 0.77 V"
   "reg_addr", "in", "4", "", "register address"
   "reg_write", "in", "1", "", "write strobe, taken on clk100"
   "reg_wdata", "in", "16", "", "write data"
   "reg_rdata", "out", "16", "0", "registered data of the address of the cycle before"
   "bias_en, ldo_en, vco_en, gmc_en", "out", "1 each", "0", "block enables, raised in this order"
   "pump_en", "out", "1", "0", "pump on, closed loop"
   "preset_en", "out", "1", "1", "vtune and core capacitors held at the preset"
   "preset_sel", "out", "2", "1", "0: 0.55 V, 1: 0.65 V, 2: 0.75 V"
   "band", "out", "6", "32", "oscillator bank code"
   "vbcode", "out", "6", "32", "V_B DAC code"
   "wcode", "out", "3", "4", "width of filter device, replica and pump"
   "range", "out", "1", "0", "3 MHz range"
   "nsel", "out", "1", "1", "N = 32 when high, 31 when low"
   "rstb", "out", "1", "0", "feedback counter reset, active low"
   "vref_trim", "out", "3", "4", "reference trim"
   "lock", "out", "1", "0", "lock"

.. csv-table:: Register map
   :header: "Address", "Name", "Bits", "Access", "Reset", "Meaning"
   :widths: 8, 16, 10, 10, 8, 48

   "0x0", "CONTROL", "0", "W, reads 0", "0", "1 starts power-up and calibration"
   "", "", "2:1", "RW", "1", "bandwidth: 0 = 3 MHz, 1 = 6 MHz, 2 = 9 MHz, 3 runs as 6 MHz"
   "", "", "3", "RW", "1", "N = 32 when set"
   "", "", "4", "RW", "0", "recalibrate on a window flag"
   "", "", "5", "RW", "1", "wcode tracking while locked"
   "0x1", "STATUS", "0", "R", "0", "lock"
   "", "", "1", "R, W1C", "0", "loss of lock"
   "", "", "2, 3", "R, W1C", "0", "vtune low, vtune high seen in closed loop"
   "", "", "5:4", "R", "0", "failure: 0 none, 1 no band brackets the target, 2 Kvco below 150 MHz/V, 3 Kvco above 260 MHz/V"
   "", "", "6", "R", "0", "calibration failed, safe state"
   "", "", "7", "R", "0", "loop closed after calibration"
   "", "", "12:8", "R", "0", "sequencer state (22 closed loop, 23 failed)"
   "0x2", "CODES", "15, 14:12, 11:6, 5:0", "R", "0x4820", "range, wcode, vbcode, band"
   "0x3", "BAND_COUNT", "15:0", "R", "0", "last band-search count (2048 on target)"
   "0x4", "KVCO_LOW_COUNT", "15:0", "R", "0", "fbq count over 51200 cycles at 0.55 V"
   "0x5", "KVCO_HIGH_COUNT", "15:0", "R", "0", "fbq count over 51200 cycles at 0.75 V"
   "0x6", "KVCO", "15:0", "R", "0", "measured Kvco in 1/16 MHz/V"
   "0x7", "ZCLK_COUNT", "15:0", "R", "0", "zclk count over 16384 cycles"
   "0x8", "LOCK_ERROR", "15:0", "R", "0", "cumulative fbq count error, signed"
   "0x9", "VREF_TRIM", "2:0", "RW", "4", "vref_trim output"
   "0xA", "ZCLK_TARGET", "15:0", "RW", "1551", "zclk count over 16384 cycles wanted at the 6 MHz code (the 3 and 9 MHz codes take 506/1024 and 2106/1024 of it)"
   "0xB", "READY_WAIT", "15:0", "RW", "1000", "wait after each enable and after a vbcode change, in cycles"
   "0xC", "EVENTS", "15:8, 7:0", "R", "0", "wcode steps in lock, recalibrations (both saturating)"
   "0xD to 0xF", "", "", "R", "0", "reserved"

A start also clears the sticky flags. Register 0xD to 0xF read as zero.

Start-up and calibration
------------------------

A write of 1 to CONTROL bit 0 starts the sequence below. Each step waits READY_WAIT cycles of clk100 after an
enable or a vbcode change (1000 cycles, 10 us, at reset).

1. Power-up. bias_en, ldo_en, vco_en and gmc_en rise in turn, one ready wait apart. rstb rises with gmc_en, one
   ready wait after vco_en, so the counters are flushed by the running tank before they count.
2. Band search. The pump is off and vtune is held at the 0.65 V preset. A binary search over band counts fbq
   for 4096 cycles a step against 2048 counts, and keeps the nearer of the last band kept and the last one
   rejected. Calibration fails when no band brackets the target.
3. Bandwidth trim. fbq is counted for 51200 cycles at the 0.55 and 0.75 V presets, and Kvco is the count
   difference times N times 39062.5 Hz/V. Calibration fails outside 150 to 260 MHz/V. vbcode is the code whose
   gain-table entry is nearest 2 pi N f_target / Kvco. The 3 MHz code sets the range bit and uses its own table.
4. Zero trim. zclk is counted for 16384 cycles at wcode 4, and the wcode whose predicted count is nearest the
   target is taken (ZCLK_TARGET at 6 MHz, 506/1024 and 2106/1024 of it at 3 and 9 MHz).
5. Release. The preset returns to 0.65 V, the counters are held in reset for 8 cycles, and the pump is enabled
   4 cycles after they restart. The detector is released on the next falling edge of ref.

In closed loop each window of 16384 cycles compares the fbq count with 8192. Lock is declared after 4 windows
in a row with the cumulative error within 1 count, and loss of lock is raised when it passes 2. While locked,
the same windows recount zclk and step wcode by one code with a quarter code of hysteresis. A vtune window flag
sets a sticky status bit and, with CONTROL bit 4 set, restarts calibration from the band search. A failed
calibration leaves the pump off, the preset at 0.65 V and band 32.

On the real-number models of the logic bench, a cold start at the reset READY_WAIT reaches closed loop after
about 1.52 ms and lock 0.82 ms later (logic bench, model). These times were taken before the trim's products
were worked out one bit a cycle; by the RTL the vbcode search now takes 17 cycles of clk100 a code, about
11 us more, which was not timed on the bench.

Operating conditions
--------------------

.. csv-table:: Conditions
   :header: "Parameter", "Value"
   :widths: 40, 60

   "Supply vdd", "1.2 V +-5 %"
   "Junction temperature", "-40 to 105 °C"
   "Reference", "200 MHz, CMOS levels, about 50 % duty"
   "Feedback division N", "31 or 32 (nsel)"
   "Oscillator", "6.2 or 6.4 GHz, bands covering 6.15 to 6.45 GHz. With fast transistors and worst-case passives the bank does not reach 6.4 GHz, so only N = 31 calibrates there."
   "Output", "3.1 or 3.2 GHz differential into 0.25 pF a side"
   "Bandwidth codes", "3, 6 and 9 MHz open-loop unity gain"
   "Regulated supply vdda", "1.0 V within 2 % after trim"

The characteristics are given at three sign-off corners. Passives follow the transistors.

.. csv-table:: Corners
   :header: "Corner", "Transistors", "Resistors, capacitors, bipolars", "vdd", "Temperature"
   :widths: 15, 15, 30, 15, 25

   "typical", "tt", "typical", "1.20 V", "27 °C"
   "slow", "ss", "wcs", "1.14 V", "105 °C (-40 °C where a row says so)"
   "fast", "ff", "bcs", "1.26 V", "-40 °C"

Electrical characteristics
--------------------------

The table gives every row that sign-off holds, with its limit and its value at each corner, from the sign-off
run named in the table's source column. Transistor figures come from the schematics of every cell except
cpfilter, which is simulated as its extracted layout. Model figures come from the loop model fitted to the
block benches of the same corner, and jitter is an estimate from simulated impulse sensitivity and device
noise. A row marked stretch gates nothing. Figures that name a temperature were run at both ends of the range.
The lock rows come from the loop bench's settling run, in which the oscillator and dividers are stand-ins fitted
to their transistor probes at the corner and the detector, pump, filter, bias and regulator are transistors,
and the count, correction, power and ripple rows from the whole transistor deck started in lock. The whole
deck released from preset at typical is `make loop`, outside sign-off.

.. include:: characteristics.rst

The trim sets the loop from the pump's static current. Near lock the detector and pump deliver 2.6 to 6.2 times
that current per picosecond of phase error, so the locked loop crosses 2.0 to 3.5 times above its code with 26 to
45 degrees of phase margin (model bench of sign-off runs ci-1224f and ci-1225e, on schematic blocks and the extracted
cpfilter). The bandwidth and phase-margin rows are not met.

Rows not met
------------

These rows are missed or not read in the sign-off run of the table, and each stands in the project's pending list
with its cause. The pump's figures and the lock rows that follow from them come from the extracted cpfilter.
The pump and Kvco values are those of run ci-1223, and moved by less than 0.1 in runs ci-1224f and ci-1225e.

.. csv-table:: Rows not met
   :header: "Row", "Limit", "Value", "Cause"
   :widths: 18, 12, 25, 45

   "pump_offset_typical, pump_offset", "5 ps at typical, 10 ps", "20.96 / 22.21 / 19.26 ps", "the extraction's wiring as a whole, spread over many nets: without it the pump bench gives -4.7 / -7.0 / -14.5 ps at typical (run pw-nowire)"
   "pump_gain_error_pct", "10 %", "not read / 18.6 % / not read", "the same; the +15 and +30 ps points drive vtune too far from 0.65 V to be read at typical and fast"
   "early-feedback release on the whole deck (make loop)", "25 ps", "27.0 ps at typical (run ci-1224e)", "the release settles about the pump's static offset (mean -23.5 ps); sign-off's settling run reads 8.6 ps and meets lock_lead_phase"
   "pump_gain_near_lock", "10 %", "276 / 170 / 515 %", "the detector's shortest pulses end before the pump's dummy switches have turned off, so near lock the net charge grows 2.6 to 6.2 times faster than the static current"
   "bandwidth_error", "25 %", "170.5 / 101.7 / 249.7 %", "the trim takes the static current while the locked loop runs on the near-lock gain"
   "phase_margin_low", "50 deg", "34.4 / 36.2 / 25.6 deg", "the same"
   "model_agreement", "20 %", "50.6 / 32.0 / 183.5 % (run ci-1225e)", "the model takes the pump's dc current, while the pump's charge per picosecond is not linear"
   "reference_spur", "-42 dBc at slow", "-68.7 dBc, not accepted", "the bench's own settling check fails by 0.48 dB, because vtune still drifts at the pump's static offset"
   "vco_kvco_spread", "1.3", "1.489 at fast", "not traced yet; the vco bench reads the tank before its common-mode loop settles"

Power
-----

The IP draws 20.9 mW from 1.2 V in lock at typical (loop bench, ten cycles of the whole transistor deck after the
first ten of its transistor run, run loop-2run-typical, extracted cpfilter), regulator and
output buffer included, against 36 mW allowed. The feedback divider takes the largest share, 6.3 mA at
typical, then div2 and outbuf with 6.1 mA, the oscillator with 2.2 to 2.9 mA from vdda, and the pump, filter,
gmcosc, bias and regulator about 1 mA together.

Layout
------

cpfilter is the drawn block. It measures 416,194 um2 with 8640 fF of extracted wiring (run layout2-v8,
extraction). Its DRC is clean in the kit's KLayout deck and netgen matches it to the schematic. The other
cells are simulated as schematics with estimated wire loads, and the logic is placed and routed by the stock
OpenROAD flow (6,934 cells, 497 by 497 um, run flow-bench).

.. image:: plots/cpfilter_layout.png
   :width: 40%

Plots
-----

.. image:: plots/tuning_typical.png
   :width: 70%

Tuning curves at typical (`make tuning`, run tune-1223-typical, schematic).

.. image:: plots/lock_transient.png
   :width: 70%

Lock transient at typical: vtune and the phase error after release from preset codes and voltages, and after
the early-feedback release (loop bench, whole deck, sign-off run ci-1223, extracted cpfilter).

.. image:: plots/phase_noise_slow.png
   :width: 70%

Phase noise of the 3.2 GHz output by source at slow and the 6 MHz code (model bench, sign-off run ci-1223,
extracted cpfilter, estimate from simulated sensitivities and device noise).
