Crossings
=========

The sign-off corners move process, supply and temperature together. The slow corner has slow transistors and
slow passives at 1.14 V and 105 °C, and the fast corner has fast ones at 1.26 V and −40 °C. The specification's
ranges also allow slow transistors when cold, fast transistors when hot at the low supply, and passives that sit
at the other end of their spread from the transistors. Each block's shortest sizing bench is run once at these
crossings, outside CI, by ``make crossings``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Passives
     - Supply
     - Temperature
   * - typical (reference)
     - tt
     - typ
     - 1.20 V
     - 27 °C
   * - slow_cold
     - ss
     - wcs
     - 1.14 V
     - −40 °C
   * - fast_hot_low
     - ff
     - bcs
     - 1.14 V
     - 105 °C
   * - fast_slow_passives
     - ff
     - wcs
     - 1.26 V
     - −40 °C
   * - slow_fast_passives
     - ss
     - bcs
     - 1.14 V
     - 105 °C

Passives are the kit's resistor, MIM capacitor and bipolar corner libraries, which the corner header takes from
``PASSIVES`` when it is set. ``TEMP`` and ``VDD`` set temperature and supply in the same way.

Running
-------

``scripts/crossings`` copies each bench into its own folder, ``build/crossings/BENCH-CROSSING``, with the
corner header, the cell netlists and the kit's ``.spiceinit``, and runs ngspice there, two runs at a time.
Names of crossings on the command line limit the run to those, and ``--judge`` holds the runs on record to the
checks again without simulating. The script stops if the corner header does not show a crossing's
temperature, supply or passives, because the run would then be the plain corner under the crossing's name. It
prints one line for each run, writes them to ``build/crossings/summary.txt``, and exits 1 if any run misses a
check. A bench that ngspice stops, or a figure that is not printed or has no number, is a miss.

Checks
------

Each block is judged on the figures below of its own sizing bench. A limit of the specification is used where the
bench measures that row. The other limits show that the block still does its job.

.. list-table::
   :header-rows: 1
   :widths: 10 16 40 34

   * - Block
     - Bench
     - Check
     - Basis
   * - bias
     - bias_tb
     - vref 0.588 to 0.612 V, every ibias line 25 to 100 µA, V_B steps not negative
     - vref within 2 % of 0.6 V as the plan holds it, currents within a factor of two of the 50 µA design
       value, a monotonic V_B DAC
   * - ldo
     - ldo_tb
     - vdda 0.98 to 1.02 V at 1 and 6 mA, rejection at 1 MHz at least 30 dB at 6 mA
     - vdda follows vref, rejection row of the specification (resistive load here)
   * - vco
     - vco_tb
     - every case swings at least 0.1 V, lowest frequency at most 6.15 GHz, highest at least 6.45 GHz
     - oscillator range rows of the specification (bands 0, 27 and 63, ideal 1.0 V vdda)
   * - prescaler
     - prescaler_tb
     - three feedback periods of 31 input cycles at 7.38 GHz
     - N = 31 at 5 % above the slow corner's top frequency
   * - counters
     - counters_tb
     - 15 clocks a feedback period at 3.8 GHz
     - N = 32 as 13 divisions by two and 2 by three
   * - pfd
     - pfd_tb
     - reset pulse up to 500 ps, up reaching 90 % of vdd
     - a tenth of the reference period
   * - cpfilter
     - cpfilter_hot_tb
     - filter device gm at least 1 µS at each code, 3 MHz code at most 25 % high
     - bandwidth row of the specification, from I_D/gm
   * - gmcosc
     - gmcosc_tb
     - zclk runs at every code, and stays below 0.1 V when disabled
     -
   * - div2
     - div2_tb
     - divides by 2 from 6.15 to 7.2 GHz, duty cycle 48 to 52 %
     - duty cycle row of the specification
   * - outbuf
     - outbuf_tb
     - 3.2 GHz out, duty cycle 48 to 52 %
     - duty cycle row of the specification
   * - refdiv2
     - refdiv2_tb
     - divides by 2, duty cycle 40 to 60 %
     - clock of the logic
   * - fbdiv4
     - fbdiv4_tb
     - divides by 4, from a 50 % clock and from a 300 ps pulse
     - feedback count of the logic

Results
-------

Figures are as the benches print them, in volts, amperes, hertz, decibels or the unit that the name gives.
A block that misses a check is marked "no" and the check is marked "missed". All figures are from the
schematics.

.. list-table::
   :header-rows: 1
   :widths: 10 16 48 6 20

   * - Block
     - Crossing
     - Figures
     - Works
     - Run folder
   * - bias
     - typical
     - ``vref`` 0.6004; ``ibias_min`` 5.016e-05; ``ibias_max`` 5.096e-05; ``step_min`` 0.005268
     - yes
     - ``build/crossings/bias_tb-typical``
   * - bias
     - slow_cold
     - ``vref`` 0.6668 (missed); ``ibias_min`` 4.721e-05; ``ibias_max`` 4.808e-05; ``step_min`` 0.002311
     - no
     - ``build/crossings/bias_tb-slow_cold``
   * - bias
     - fast_hot_low
     - ``vref`` 0.5159 (missed); ``ibias_min`` 4.78e-05; ``ibias_max`` 4.858e-05; ``step_min`` 0.00468
     - no
     - ``build/crossings/bias_tb-fast_hot_low``
   * - bias
     - fast_slow_passives
     - ``vref`` 0.5679 (missed); ``ibias_min`` 4.505e-05; ``ibias_max`` 4.561e-05; ``step_min`` 0.005138
     - no
     - ``build/crossings/bias_tb-fast_slow_passives``
   * - bias
     - slow_fast_passives
     - ``vref`` 0.6161 (missed); ``ibias_min`` 5.399e-05; ``ibias_max`` 5.521e-05; ``step_min`` 0.005155
     - no
     - ``build/crossings/bias_tb-slow_fast_passives``
   * - ldo
     - typical
     - ``vdda_6ma`` 1.005; ``vdda_1ma`` 1.01; ``psrr_1mhz_6ma`` 37.85
     - yes
     - ``build/crossings/ldo_tb-typical``
   * - ldo
     - slow_cold
     - ``vdda_6ma`` 1.107 (missed); ``vdda_1ma`` 1.113 (missed); ``psrr_1mhz_6ma`` 18.08 (missed)
     - no
     - ``build/crossings/ldo_tb-slow_cold``
   * - ldo
     - fast_hot_low
     - ``vdda_6ma`` 0.8696 (missed); ``vdda_1ma`` 0.879 (missed); ``psrr_1mhz_6ma`` 39.17
     - no
     - ``build/crossings/ldo_tb-fast_hot_low``
   * - ldo
     - fast_slow_passives
     - ``vdda_6ma`` 0.9489 (missed); ``vdda_1ma`` 0.9526 (missed); ``psrr_1mhz_6ma`` 39.82
     - no
     - ``build/crossings/ldo_tb-fast_slow_passives``
   * - ldo
     - slow_fast_passives
     - ``vdda_6ma`` 1.032 (missed); ``vdda_1ma`` 1.04 (missed); ``psrr_1mhz_6ma`` 31.25
     - no
     - ``build/crossings/ldo_tb-slow_fast_passives``
   * - vco
     - typical
     - ``amp_v_*`` 0.5883 to 0.7802; ``min:f_ghz_*`` 5.768; ``max:f_ghz_*`` 6.795
     - yes
     - ``build/crossings/vco_tb-typical``
   * - vco
     - slow_cold
     - ``amp_v_*`` 0.0008011 to 0.744 (missed); ``min:f_ghz_*`` 6.872 (missed); ``max:f_ghz_*`` 8.016
     - no
     - ``build/crossings/vco_tb-slow_cold``
   * - vco
     - fast_hot_low
     - ``amp_v_*`` 0.5457 to 0.7347; ``min:f_ghz_*`` 5.623; ``max:f_ghz_*`` 6.66
     - yes
     - ``build/crossings/vco_tb-fast_hot_low``
   * - vco
     - fast_slow_passives
     - ``amp_v_*`` 0.6182 to 0.7926; ``min:f_ghz_*`` 5.58; ``max:f_ghz_*`` 6.651
     - yes
     - ``build/crossings/vco_tb-fast_slow_passives``
   * - vco
     - slow_fast_passives
     - ``amp_v_*`` 0.3737 to 0.7287; ``min:f_ghz_*`` 5.965; ``max:f_ghz_*`` 6.93
     - yes
     - ``build/crossings/vco_tb-slow_fast_passives``
   * - prescaler
     - typical
     - ``count_*`` 33.83, no number for count_2, count_3 (missed)
     - no
     - ``build/crossings/prescaler_tb-typical``
   * - prescaler
     - slow_cold
     - ``count_*`` no number for count_1, count_2, count_3 (missed)
     - no
     - ``build/crossings/prescaler_tb-slow_cold``
   * - prescaler
     - fast_hot_low
     - ``count_*`` no number for count_1, count_2, count_3 (missed)
     - no
     - ``build/crossings/prescaler_tb-fast_hot_low``
   * - prescaler
     - fast_slow_passives
     - ``count_*`` 31 to 31
     - yes
     - ``build/crossings/prescaler_tb-fast_slow_passives``
   * - prescaler
     - slow_fast_passives
     - ``count_*`` no number for count_1, count_2, count_3 (missed)
     - no
     - ``build/crossings/prescaler_tb-slow_fast_passives``
   * - counters
     - typical
     - ``clocks_per_fb`` 15
     - yes
     - ``build/crossings/counters_tb-typical``
   * - counters
     - slow_cold
     - ngspice exited with 1 (missed)
     - no
     - ``build/crossings/counters_tb-slow_cold``
   * - counters
     - fast_hot_low
     - ``clocks_per_fb`` 15
     - yes
     - ``build/crossings/counters_tb-fast_hot_low``
   * - counters
     - fast_slow_passives
     - ``clocks_per_fb`` 15
     - yes
     - ``build/crossings/counters_tb-fast_slow_passives``
   * - counters
     - slow_fast_passives
     - ``clocks_per_fb`` 16 (missed)
     - no
     - ``build/crossings/counters_tb-slow_fast_passives``
   * - pfd
     - typical
     - ``reset_ps`` 206; ``up_peak`` 1.021
     - yes
     - ``build/crossings/pfd_tb-typical``
   * - pfd
     - slow_cold
     - ``reset_ps`` 271.2; ``up_peak`` 1.035
     - yes
     - ``build/crossings/pfd_tb-slow_cold``
   * - pfd
     - fast_hot_low
     - ``reset_ps`` 184.4; ``up_peak`` 1.013
     - yes
     - ``build/crossings/pfd_tb-fast_hot_low``
   * - pfd
     - fast_slow_passives
     - ``reset_ps`` 150; ``up_peak`` 1.023
     - yes
     - ``build/crossings/pfd_tb-fast_slow_passives``
   * - pfd
     - slow_fast_passives
     - ``reset_ps`` 282.4; ``up_peak`` 1.02
     - yes
     - ``build/crossings/pfd_tb-slow_fast_passives``
   * - cpfilter
     - typical
     - ``gm_*`` 1.333e-05 to 5.224e-05; ``code3_bandwidth_high_pct`` 19.34
     - yes
     - ``build/crossings/cpfilter_hot_tb-typical``
   * - cpfilter
     - slow_cold
     - ``gm_*`` 1.917e-05 to 7.083e-05; ``code3_bandwidth_high_pct`` 13.93
     - yes
     - ``build/crossings/cpfilter_hot_tb-slow_cold``
   * - cpfilter
     - fast_hot_low
     - ``gm_*`` 1.062e-05 to 3.742e-05; ``code3_bandwidth_high_pct`` 36.52 (missed)
     - no
     - ``build/crossings/cpfilter_hot_tb-fast_hot_low``
   * - cpfilter
     - fast_slow_passives
     - ``gm_*`` 2.112e-05 to 8.058e-05; ``code3_bandwidth_high_pct`` 13.66
     - yes
     - ``build/crossings/cpfilter_hot_tb-fast_slow_passives``
   * - cpfilter
     - slow_fast_passives
     - ``gm_*`` 8.163e-06 to 3.202e-05; ``code3_bandwidth_high_pct`` 29.35 (missed)
     - no
     - ``build/crossings/cpfilter_hot_tb-slow_fast_passives``
   * - gmcosc
     - typical
     - ``f_zclk_*`` 2.343e+06 to 2.168e+07; ``zclk_max_disabled`` 1.023e-07
     - yes
     - ``build/crossings/gmcosc_tb-typical``
   * - gmcosc
     - slow_cold
     - ``f_zclk_*`` 2.78e+06 to 2.504e+07; ``zclk_max_disabled`` 7.101e-09
     - yes
     - ``build/crossings/gmcosc_tb-slow_cold``
   * - gmcosc
     - fast_hot_low
     - ``f_zclk_*`` 2.63e+06 to 1.919e+07; ``zclk_max_disabled`` 1.177e-05
     - yes
     - ``build/crossings/gmcosc_tb-fast_hot_low``
   * - gmcosc
     - fast_slow_passives
     - ``f_zclk_*`` 3.286e+06 to 3.101e+07; ``zclk_max_disabled`` 1.004e-07
     - yes
     - ``build/crossings/gmcosc_tb-fast_slow_passives``
   * - gmcosc
     - slow_fast_passives
     - ``f_zclk_*`` 1.686e+06 to 1.454e+07; ``zclk_max_disabled`` 3.444e-07
     - yes
     - ``build/crossings/gmcosc_tb-slow_fast_passives``
   * - div2
     - typical
     - ``ratio_*`` 2 to 2; ``duty_pct`` 50; ``failed_meas`` 0
     - yes
     - ``build/crossings/div2_tb-typical``
   * - div2
     - slow_cold
     - ``ratio_*`` 2 to 2; ``duty_pct`` 50; ``failed_meas`` 0
     - yes
     - ``build/crossings/div2_tb-slow_cold``
   * - div2
     - fast_hot_low
     - ``ratio_*`` 2 to 2; ``duty_pct`` 50; ``failed_meas`` 0
     - yes
     - ``build/crossings/div2_tb-fast_hot_low``
   * - div2
     - fast_slow_passives
     - ``ratio_*`` 2 to 2; ``duty_pct`` 50; ``failed_meas`` 0
     - yes
     - ``build/crossings/div2_tb-fast_slow_passives``
   * - div2
     - slow_fast_passives
     - ``ratio_*`` 2 to 2; ``duty_pct`` 50; ``failed_meas`` 0
     - yes
     - ``build/crossings/div2_tb-slow_fast_passives``
   * - outbuf
     - typical
     - ``fout_ghz`` 3.2; ``duty_pct`` 50; ``failed_meas`` 0
     - yes
     - ``build/crossings/outbuf_tb-typical``
   * - outbuf
     - slow_cold
     - ``fout_ghz`` 3.2; ``duty_pct`` 50; ``failed_meas`` 0
     - yes
     - ``build/crossings/outbuf_tb-slow_cold``
   * - outbuf
     - fast_hot_low
     - ``fout_ghz`` 3.2; ``duty_pct`` 50; ``failed_meas`` 0
     - yes
     - ``build/crossings/outbuf_tb-fast_hot_low``
   * - outbuf
     - fast_slow_passives
     - ``fout_ghz`` 3.2; ``duty_pct`` 50; ``failed_meas`` 0
     - yes
     - ``build/crossings/outbuf_tb-fast_slow_passives``
   * - outbuf
     - slow_fast_passives
     - ``fout_ghz`` 3.2; ``duty_pct`` 50; ``failed_meas`` 0
     - yes
     - ``build/crossings/outbuf_tb-slow_fast_passives``
   * - refdiv2
     - typical
     - ``ratio`` 2; ``duty_pct`` 48.94
     - yes
     - ``build/crossings/refdiv2_tb-typical``
   * - refdiv2
     - slow_cold
     - ``ratio`` 2; ``duty_pct`` 48.82
     - yes
     - ``build/crossings/refdiv2_tb-slow_cold``
   * - refdiv2
     - fast_hot_low
     - ``ratio`` 2; ``duty_pct`` 48.85
     - yes
     - ``build/crossings/refdiv2_tb-fast_hot_low``
   * - refdiv2
     - fast_slow_passives
     - ``ratio`` 2; ``duty_pct`` 49.23
     - yes
     - ``build/crossings/refdiv2_tb-fast_slow_passives``
   * - refdiv2
     - slow_fast_passives
     - ``ratio`` 2; ``duty_pct`` 48.57
     - yes
     - ``build/crossings/refdiv2_tb-slow_fast_passives``
   * - fbdiv4
     - typical
     - ``ratio`` 4; ``ratio_puls4.01`` 4
     - yes
     - ``build/crossings/fbdiv4_tb-typical``
   * - fbdiv4
     - slow_cold
     - ``ratio`` 4; ``ratio_puls4.01`` 4
     - yes
     - ``build/crossings/fbdiv4_tb-slow_cold``
   * - fbdiv4
     - fast_hot_low
     - ``ratio`` 4; ``ratio_puls4.01`` 4
     - yes
     - ``build/crossings/fbdiv4_tb-fast_hot_low``
   * - fbdiv4
     - fast_slow_passives
     - ``ratio`` 4; ``ratio_puls4.01`` 4
     - yes
     - ``build/crossings/fbdiv4_tb-fast_slow_passives``
   * - fbdiv4
     - slow_fast_passives
     - ``ratio`` 4; ``ratio_puls4.01`` 4
     - yes
     - ``build/crossings/fbdiv4_tb-slow_fast_passives``

Oscillator bench at slow_cold
-----------------------------

The sizing bench of the oscillator feeds it 1.0 V and 50 µA from ideal sources. The vco command bench, which
runs it from the bias and regulator cells, was also run once at slow_cold (``benches/vco.py`` with the slow
corner's header at −40 °C), beside its run at the slow corner. Both are from the schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - slow_cold
   * - ``fmin_ghz``
     - 5.726
     - 5.720
   * - ``fmax_ghz``
     - 6.892
     - 6.846
   * - ``overlap_min_pct``
     - 81.5
     - 83.4
   * - ``bands_dead``
     - 0
     - 0
   * - ``kvco_bands``
     - 24
     - 25
   * - ``kvco_min_mhz_per_v``
     - 49.2
     - 50.3
   * - ``kvco_max_mhz_per_v``
     - 1046
     - 1117
   * - ``kvco_ratio``
     - 21.3
     - 22.2
   * - Run folder
     - ``build/vcobench/v2-slow``
     - ``build/vcobench/v2-slow_cold``

Every band starts at slow_cold with the regulator. The regulator bench gives vdda 1.107 V there, because vref
rises 11 %, against the 1.0 V of the sizing bench. The start of bands 27 and 63 at that crossing therefore rests
on the vref error, and a vref held to 2 % may leave them dead again. Kvco misses its design range at both.

Findings
--------

The runs recorded above were made once, with the cells of this release and the sizing benches as committed
with the counters' recovery cases. No cell was changed for them, and every miss below stands as found.

Prescaler
   The prescaler bench divides 7.38 GHz by 31 only at fast_slow_passives. At typical the first feedback period
   is 33.8 input cycles and no later edge follows, and at slow_cold, fast_hot_low and slow_fast_passives no
   feedback edge comes at all. The bench runs 5 % above the slow corner's top frequency, so this is the open
   divider headroom row.

Bias and regulator
   vref is referenced to a threshold, so it moves +11.1 % at slow_cold (0.667 V), −14.0 % at fast_hot_low
   (0.516 V), −5.4 % at fast_slow_passives and +2.7 % at slow_fast_passives. vdda follows it (1.107, 0.870,
   0.949 and 1.032 V at 6 mA). At slow_cold the regulator is in dropout and rejects only 18.1 dB at 1 MHz,
   below the 30 dB row, though that row is held at the slow corner alone. The ibias lines stay within 11 % of
   50 µA everywhere.

Oscillator
   With the ideal 1.0 V vdda of its sizing bench, the oscillator does not start in bands 27 and 63 at
   slow_cold (under 5 mV of swing and 0.10 mA drawn), and band 0 runs at 6.87 to 6.90 GHz, so the low edge
   row fails there. The frequencies that the bench prints for the dead bands (7.5 to 8.0 GHz) come from the
   ringing left by the start-up kick. It works at the other crossings.

Counters
   At slow_cold ngspice stops at the initial operating point of the counters bench (time step too small at
   node clk), so that bench gives no figure there. At slow_fast_passives the counters take 16 clocks a feedback
   period at 3.8 GHz in place of 15.

Filter
   The 3 MHz code lands 36.5 % high at fast_hot_low and 29.4 % high at slow_fast_passives, against the 25 %
   bandwidth row. This is the open range bit case.

The detector, replica oscillator, divide-by-two, output buffer and both logic clock dividers work at every
crossing.
