Crossings
=========

The sign-off corners move process, supply and temperature together. The slow corner has slow transistors and
slow passives at 1.14 V and 105 °C, and the fast corner has fast ones at 1.26 V and −40 °C. The specification's
ranges also allow slow transistors when cold, fast transistors when hot at the low supply, and passives that sit
at the other end of their spread from the transistors. Each block's shortest sizing bench is run at these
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
     - vref within 2 % of 0.6 V before the vdda trim, currents within a factor of two of the 50 µA design
       value, a monotonic V_B DAC
   * - ldo
     - ldo_tb
     - vdda 0.98 to 1.02 V at 1 and 6 mA, rejection at 1 MHz at least 30 dB at 6 mA
     - vdda after the bench's own trim search, rejection row of the specification (resistive load here)
   * - vco
     - vco_tb
     - every band swings at least 0.1 V at vtune 0.8 V, lowest frequency at most 6.15 GHz, highest at least
       6.45 GHz
     - start-up of all 64 bands on the bias and regulator cells (trim at its reset code), oscillator range rows
       of the specification read at the top of the window only
   * - prescaler
     - prescaler_tb
     - three feedback periods of 31 input cycles at 7.38 GHz
     - N = 31 at 12 % above the slow corner's top frequency, from the operating point with the loop's reset
   * - counters
     - counters_tb
     - 7 clocks a feedback period at 1.94 GHz
     - N = 31 as 4 divisions by four and 3 by five
   * - pfd
     - pfd_tb
     - reset pulse up to 500 ps, up reaching 90 % of vdd with aligned inputs
     - a tenth of the reference period
   * - cpfilter
     - cpfilter_hot_tb
     - filter device gm at least 1 µS at each code, 3 MHz code at most 25 % high
     - bandwidth row of the specification, from I_D/gm
   * - vwindow
     - vwindow_tb
     - every trip of the low comparator 0.505 to 0.555 V and of the high one 0.745 to 0.795 V, hysteresis 5
       to 40 mV, at most 10 µA from vdda and from vdd (1 µA disabled), outputs above 1.0 V when set and below
       0.1 V when clear, through enable and while disabled, at most 20 fF on vtune
     - trips near 0.53 and 0.77 V inside the 0.50 to 0.80 V tuning window, read only on the bench's slow
       ramps, which span these ranges. At typical the cell draws 5 µA from vdda with 20 mV of hysteresis
       and loads vtune with 8 to 12 fF.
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

The tables below are from run crossings-1221, one pass of ``make crossings`` over the schematics of this
release with the turned-round varactor, the vdda trim and the window comparators. Figures are as the benches
print them, in volts, amperes, hertz, decibels or the unit that the name gives. A pattern that matches several
figures shows their least and greatest value. A check that misses is marked "missed", and a run with any missed
check is a miss. The prescaler and counters tables are from run w3-crossings, the same decks rerun one by one
on the prescaler with the replica-held swing, the 4/5 front end and the four-stage ring.

.. list-table:: bias (bias_tb), run crossings-1221
   :header-rows: 1
   :widths: 18 70 12

   * - Crossing
     - Figures
     - Result
   * - typical
     - ``vref`` 0.6011; ``ibias_min`` 5.022e-05; ``ibias_max`` 5.101e-05; ``step_min`` 0.005273
     - pass
   * - slow_cold
     - ``vref`` 0.6213 (missed); ``ibias_min`` 4.607e-05; ``ibias_max`` 4.69e-05; ``step_min`` 0.002118
     - miss
   * - fast_hot_low
     - ``vref`` 0.5626 (missed); ``ibias_min`` 5.174e-05; ``ibias_max`` 5.264e-05; ``step_min`` 0.005038
     - miss
   * - fast_slow_passives
     - ``vref`` 0.5578 (missed); ``ibias_min`` 4.43e-05; ``ibias_max`` 4.485e-05; ``step_min`` 0.005061
     - miss
   * - slow_fast_passives
     - ``vref`` 0.6315 (missed); ``ibias_min`` 5.498e-05; ``ibias_max`` 5.624e-05; ``step_min`` 0.005237
     - miss

.. list-table:: ldo (ldo_tb), run crossings-1221
   :header-rows: 1
   :widths: 18 70 12

   * - Crossing
     - Figures
     - Result
   * - typical
     - ``vdda_6ma`` 1.003; ``vdda_1ma`` 1.009; ``psrr_1mhz_6ma`` 34.81
     - pass
   * - slow_cold
     - ``vdda_6ma`` 0.9974; ``vdda_1ma`` 1.002; ``psrr_1mhz_6ma`` 33.46
     - pass
   * - fast_hot_low
     - ``vdda_6ma`` 0.9976; ``vdda_1ma`` 1.008; ``psrr_1mhz_6ma`` 32.12
     - pass
   * - fast_slow_passives
     - ``vdda_6ma`` 0.9824; ``vdda_1ma`` 0.9863; ``psrr_1mhz_6ma`` 36.36
     - pass
   * - slow_fast_passives
     - ``vdda_6ma`` 1.02; ``vdda_1ma`` 1.028 (missed); ``psrr_1mhz_6ma`` 30.53
     - miss

.. list-table:: vco (vco_tb), run crossings-1221
   :header-rows: 1
   :widths: 18 70 12

   * - Crossing
     - Figures
     - Result
   * - typical
     - ``amp_v_*`` 0.6851 to 0.8142; ``min:f_ghz_*`` 5.64; ``max:f_ghz_*`` 6.51
     - pass
   * - slow_cold
     - ``amp_v_*`` 0.384 to 0.769; ``min:f_ghz_*`` 5.536; ``max:f_ghz_*`` 6.533
     - pass
   * - fast_hot_low
     - ``amp_v_*`` 0.674 to 0.7669; ``min:f_ghz_*`` 5.697; ``max:f_ghz_*`` 6.47
     - pass
   * - fast_slow_passives
     - ``amp_v_*`` 0.5764 to 0.7184; ``min:f_ghz_*`` 5.457; ``max:f_ghz_*`` 6.358 (missed)
     - miss
   * - slow_fast_passives
     - ``amp_v_*`` 0.7209 to 0.8531; ``min:f_ghz_*`` 5.837; ``max:f_ghz_*`` 6.676
     - pass

.. list-table:: prescaler (prescaler_tb), run w3-crossings
   :header-rows: 1
   :widths: 18 70 12

   * - Crossing
     - Figures
     - Result
   * - typical
     - ``count_*`` 30.98 to 30.99, q1 0.80 V peak to peak, 0.486 V held, 6.34 mA
     - pass
   * - slow_cold
     - ``count_*`` 30.98 to 30.99, q1 0.73 V peak to peak, 0.453 V held, 5.44 mA
     - pass
   * - fast_hot_low
     - ``count_*`` 30.99 to 31.00, q1 0.70 V peak to peak, 0.473 V held, 6.77 mA
     - pass
   * - fast_slow_passives
     - ``count_*`` 30.98 to 30.99, q1 0.88 V peak to peak, 0.520 V held, 6.33 mA
     - pass
   * - slow_fast_passives
     - ``count_*`` 30.98 to 31.00, q1 0.68 V peak to peak, 0.450 V held, 6.57 mA
     - pass

.. list-table:: counters (counters_tb), run w3-crossings
   :header-rows: 1
   :widths: 18 70 12

   * - Crossing
     - Figures
     - Result
   * - typical
     - ``clocks_per_fb`` 7.00, every ring state outside the count back within 7.9 clocks
     - pass
   * - slow_cold
     - ``clocks_per_fb`` 7.00, every ring state outside the count back within 8.1 clocks
     - pass
   * - fast_hot_low
     - ``clocks_per_fb`` 7.00, every ring state outside the count back within 7.9 clocks
     - pass
   * - fast_slow_passives
     - ``clocks_per_fb`` 7.00, every ring state outside the count back within 7.8 clocks
     - pass
   * - slow_fast_passives
     - ``clocks_per_fb`` 7.00, every ring state outside the count back within 8.1 clocks
     - pass

.. list-table:: pfd (pfd_tb), run crossings-1221
   :header-rows: 1
   :widths: 18 70 12

   * - Crossing
     - Figures
     - Result
   * - typical
     - ``reset_ps`` 103.9; ``up_peak`` 0.8543 (missed)
     - miss
   * - slow_cold
     - ``reset_ps`` 134.4; ``up_peak`` 0.8541 (missed)
     - miss
   * - fast_hot_low
     - ``reset_ps`` 80.01; ``up_peak`` 0.8184 (missed)
     - miss
   * - fast_slow_passives
     - ``reset_ps`` 72.53; ``up_peak`` 0.8361 (missed)
     - miss
   * - slow_fast_passives
     - ``reset_ps`` 139.6; ``up_peak`` 0.8581 (missed)
     - miss

.. list-table:: cpfilter (cpfilter_hot_tb), run crossings-1221
   :header-rows: 1
   :widths: 18 70 12

   * - Crossing
     - Figures
     - Result
   * - typical
     - ``gm_*`` 1.333e-05 to 5.436e-05; ``code3_bandwidth_high_pct`` 3.828
     - pass
   * - slow_cold
     - ``gm_*`` 1.917e-05 to 7.443e-05; ``code3_bandwidth_high_pct`` 3.719
     - pass
   * - fast_hot_low
     - ``gm_*`` 1.057e-05 to 3.91e-05; ``code3_bandwidth_high_pct`` 13.4
     - pass
   * - fast_slow_passives
     - ``gm_*`` 2.112e-05 to 8.42e-05; ``code3_bandwidth_high_pct`` 2.457
     - pass
   * - slow_fast_passives
     - ``gm_*`` 8.163e-06 to 3.32e-05; ``code3_bandwidth_high_pct`` 5.963
     - pass

.. list-table:: vwindow (vwindow_tb), run crossings-1221
   :header-rows: 1
   :widths: 18 70 12

   * - Crossing
     - Figures
     - Result
   * - typical
     - ``lo_threshold_*`` 0.5192 to 0.5392; ``hi_threshold_*`` 0.7592 to 0.7793; ``*_hysteresis_mv`` 19.98 to 20.1;
       ``vdda_ua`` 5.054; ``vdd_ua`` 3.552; ``vdda_ua_off`` 1.086e-06; ``vdd_ua_off`` 0.002104; ``win_*_high_v``
       1.2 to 1.2; ``win_*_low_v`` 1.374e-07 to 2.412e-07; ``win_*_start_max_v`` 8.209e-05 to 0.0001612;
       ``win_*_off_v`` 3.098e-08 to 3.098e-08; ``vtune_load_ff_*`` 8.423 to 12.14
     - pass
   * - slow_cold
     - ``lo_threshold_*`` 0.5193 to 0.5393; ``hi_threshold_*`` 0.7593 to 0.7814; ``*_hysteresis_mv`` 19.99 to
       22.07; ``vdda_ua`` 4.639; ``vdd_ua`` 3.071; ``vdda_ua_off`` -3.639e-09; ``vdd_ua_off`` 4.667e-05;
       ``win_*_high_v`` 1.14 to 1.14; ``win_*_low_v`` 5.143e-09 to 5.731e-09; ``win_*_start_max_v`` 6.258e-05 to
       0.0001272; ``win_*_off_v`` 2.735e-09 to 2.735e-09; ``vtune_load_ff_*`` 8.672 to 12.53
     - pass
   * - fast_hot_low
     - ``lo_threshold_*`` 0.5193 to 0.5393; ``hi_threshold_*`` 0.7595 to 0.7795; ``*_hysteresis_mv`` 19.99 to
       20.01; ``vdda_ua`` 5.531; ``vdd_ua`` 3.255; ``vdda_ua_off`` 0.001521; ``vdd_ua_off`` 0.1252;
       ``win_*_high_v`` 1.14 to 1.14; ``win_*_low_v`` 2.083e-05 to 4.006e-05; ``win_*_start_max_v`` 9.418e-05 to
       0.0001677; ``win_*_off_v`` 3.367e-06 to 3.377e-06; ``vtune_load_ff_*`` 8.354 to 11.67
     - pass
   * - fast_slow_passives
     - ``lo_threshold_*`` 0.5197 to 0.5396; ``hi_threshold_*`` 0.7598 to 0.7798; ``*_hysteresis_mv`` 19.95 to
       20.02; ``vdda_ua`` 4.644; ``vdd_ua`` 5.857; ``vdda_ua_off`` -3.531e-07; ``vdd_ua_off`` 0.0007468;
       ``win_*_high_v`` 1.26 to 1.26; ``win_*_low_v`` 9.12e-08 to 1.442e-07; ``win_*_start_max_v`` 7.063e-05 to
       0.0001405; ``win_*_off_v`` 3.827e-08 to 3.827e-08; ``vtune_load_ff_*`` 8.734 to 13.5
     - pass
   * - slow_fast_passives
     - ``lo_threshold_*`` 0.5187 to 0.5386; ``hi_threshold_*`` 0.7586 to 0.7787; ``*_hysteresis_mv`` 19.99 to
       20.15; ``vdda_ua`` 5.522; ``vdd_ua`` 2.13; ``vdda_ua_off`` 0.0001152; ``vdd_ua_off`` 0.01293;
       ``win_*_high_v`` 1.14 to 1.14; ``win_*_low_v`` 5.434e-07 to 8.518e-07; ``win_*_start_max_v`` 9.336e-05 to
       0.0001924; ``win_*_off_v`` 1.206e-07 to 1.207e-07; ``vtune_load_ff_*`` 8.386 to 10.64
     - pass

.. list-table:: gmcosc (gmcosc_tb), run crossings-1221
   :header-rows: 1
   :widths: 18 70 12

   * - Crossing
     - Figures
     - Result
   * - typical
     - ``f_zclk_*`` 2.343e+06 to 2.168e+07; ``zclk_max_disabled`` 1.023e-07
     - pass
   * - slow_cold
     - ``f_zclk_*`` 2.78e+06 to 2.504e+07; ``zclk_max_disabled`` 7.101e-09
     - pass
   * - fast_hot_low
     - ``f_zclk_*`` 2.651e+06 to 1.921e+07; ``zclk_max_disabled`` 1.177e-05
     - pass
   * - fast_slow_passives
     - ``f_zclk_*`` 3.286e+06 to 3.101e+07; ``zclk_max_disabled`` 1.004e-07
     - pass
   * - slow_fast_passives
     - ``f_zclk_*`` 1.687e+06 to 1.454e+07; ``zclk_max_disabled`` 3.444e-07
     - pass

.. list-table:: div2 (div2_tb), run crossings-1221
   :header-rows: 1
   :widths: 18 70 12

   * - Crossing
     - Figures
     - Result
   * - typical
     - ``ratio_*`` 2 to 2; ``duty_pct`` 50; ``failed_meas`` 0
     - pass
   * - slow_cold
     - ``ratio_*`` 2 to 2; ``duty_pct`` 50; ``failed_meas`` 0
     - pass
   * - fast_hot_low
     - ``ratio_*`` 2 to 2; ``duty_pct`` 50; ``failed_meas`` 0
     - pass
   * - fast_slow_passives
     - ``ratio_*`` 2 to 2; ``duty_pct`` 50; ``failed_meas`` 0
     - pass
   * - slow_fast_passives
     - ``ratio_*`` 2 to 2; ``duty_pct`` 50; ``failed_meas`` 0
     - pass

.. list-table:: outbuf (outbuf_tb), run crossings-1221
   :header-rows: 1
   :widths: 18 70 12

   * - Crossing
     - Figures
     - Result
   * - typical
     - ``fout_ghz`` 3.2; ``duty_pct`` 50; ``failed_meas`` 0
     - pass
   * - slow_cold
     - ``fout_ghz`` 3.2; ``duty_pct`` 50; ``failed_meas`` 0
     - pass
   * - fast_hot_low
     - ``fout_ghz`` 3.2; ``duty_pct`` 50; ``failed_meas`` 0
     - pass
   * - fast_slow_passives
     - ``fout_ghz`` 3.2; ``duty_pct`` 50; ``failed_meas`` 0
     - pass
   * - slow_fast_passives
     - ``fout_ghz`` 3.2; ``duty_pct`` 50; ``failed_meas`` 0
     - pass

.. list-table:: refdiv2 (refdiv2_tb), run crossings-1221
   :header-rows: 1
   :widths: 18 70 12

   * - Crossing
     - Figures
     - Result
   * - typical
     - ``ratio`` 2; ``duty_pct`` 48.94
     - pass
   * - slow_cold
     - ``ratio`` 2; ``duty_pct`` 48.82
     - pass
   * - fast_hot_low
     - ``ratio`` 2; ``duty_pct`` 48.85
     - pass
   * - fast_slow_passives
     - ``ratio`` 2; ``duty_pct`` 49.23
     - pass
   * - slow_fast_passives
     - ``ratio`` 2; ``duty_pct`` 48.57
     - pass

.. list-table:: fbdiv4 (fbdiv4_tb), run crossings-1221
   :header-rows: 1
   :widths: 18 70 12

   * - Crossing
     - Figures
     - Result
   * - typical
     - ``ratio`` 4; ``ratio_pulse`` 4
     - pass
   * - slow_cold
     - ``ratio`` 4; ``ratio_pulse`` 4
     - pass
   * - fast_hot_low
     - ``ratio`` 4; ``ratio_pulse`` 4
     - pass
   * - fast_slow_passives
     - ``ratio`` 4; ``ratio_pulse`` 4
     - pass
   * - slow_fast_passives
     - ``ratio`` 4; ``ratio_pulse`` 4
     - pass

Misses
------

Of the 65 runs of crossings-1221, 17 miss a check, and with the prescaler and counters decks of run
w3-crossings in their place 11 do. No block was changed for this page, and every miss stands as found.

Reference
   vref is 0.6213 V (+3.6 %) at slow_cold, 0.5626 V (−6.2 %) at fast_hot_low, 0.5578 V (−7.0 %) at
   fast_slow_passives and 0.6315 V (+5.3 %) at slow_fast_passives. It follows the threshold of the pmos diode,
   and the vdda trim in the regulator takes the error out (Design failures, Bias and regulator, flat reference at
   0.72 V). The ibias lines stay between 44.3 and 56.2 µA.

Regulator at slow_fast_passives
   The trim search ends at code 7, the end of its reach, and vdda is 1.020 V at 6 mA and 1.028 V at 1 mA. The
   reference diode's current follows the absolute rppd value, which the open sign-off row vdda_trim_passives
   records. The regulator meets its checks at the other four crossings.

Oscillator at fast_slow_passives
   Every band starts, but the top band runs at only 6.358 GHz at vtune 0.8 V, against 6.45 GHz. The bench holds
   the trim at its reset code, so vdda is 0.921 to 0.924 V there with vref 7 % low. The miss holds on the trimmed
   vdda too. The bank then stays below 6.4 GHz across the window, so no band brackets 6.4 GHz at the 0.65 V
   preset and calibration at N = 32 ends in failure 1, while N = 31 calibrates and locks. Every band
   starts at every crossing with at least 0.38 V of amplitude, slow_cold included, where the untrimmed vdda is
   1.02 to 1.04 V.

Prescaler
   The 4/5 front end counts 31 at 7.38 GHz at every crossing. Its tails are held by a swing replica at 2/5 of
   vdd, so the core's swing no longer follows the rppd sheet resistance or the deck's fixed 50 uA. At
   slow_fast_passives, where the old core swung 0.41 V peak to peak on q1 and gave no feedback edge (run
   crossings-div), the replica holds 0.450 V and q1 swings 0.68 V (run w3-crossings). The feedback bench at
   this crossing, which counted 36 for N = 32 at 6.4 GHz on the old core (run div-slow-bcs), now counts 31 and
   32 up to 20 % over the band top of 6.84 GHz and recovers within 1.67 periods (run w3-fb-slow-bcs). The
   supply current follows the held swing over the load, from 5.44 mA at slow_cold to 6.77 mA at fast_hot_low.
   On the core before the swing replica, five of the nine ring states outside the count, those that
   start the prescaler with mc high, gave no feedback edge on the feedback bench fed from the bias cell,
   because the divide-by-two after the 2/3 core stayed at its balanced point (run fb3-slow-bcs, Design
   failures, Feedback divider). They have not been rerun on the held core.

Counters
   The four-stage ring counts 7 clocks a feedback period at 1.94 GHz and every ring state outside the count
   returns within 8.1 clocks at every crossing (run w3-crossings, the two sizing decks run one by one rather
   than by ``make crossings``).

Detector
   With aligned inputs up peaks at 0.818 to 0.858 of vdd at every crossing, typical included, against the 0.9
   of the check. up is then a pulse of the reset overlap alone, which the reset taken from the detector's
   first stage cut to 73 to 140 ps (Design failures, Loop and benches, third attempt at the pump offset rows).
   The check was set before that change, and this bench does not show whether the pump still turns fully on in
   such a pulse.

The filter, window comparators, replica oscillator, divide-by-two, output buffer and both logic clock dividers
pass at every crossing. The 3 MHz code lands 2.5 to 13.4 % high, and the window trips stay within 0.519 to
0.540 V and 0.759 to 0.781 V with 20 to 22 mV of hysteresis.
