Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the specification and the plan
and who worked concrete cases by hand. Later changes to the plan were reviewed the same way before they were
built. Each row below gives the failing case, its severity, the fix, the test or run that covers it, and its
status in the present tree. A status of *pending* means that the covering test is not built yet and the row
stands in ``signoff/pending``.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - R1
     - The third-pole branch and the varactor gates (0.1 to 0.2 pF) load the small high-frequency capacitance
       of the core (0.22 pF). With C3 at four times the varactor load the loaded margin is 37 to 51 degrees and
       the bandwidth 12 to 23 % low.
     - fatal
     - The loop is sized on the whole vtune network: C3 + C_var at most 0.3 pF, C3 about C_var, R2 about
       5 kohm, C1 = 4.4 pF = 15.7 C2, Icp 150, 600 and 1350 uA.
     - phase_margin_low and phase_margin_high with the measured vtune load; the cpfilter bench prints the
       capacitance on vtune and vctl.
     - cpfilter sized to it; least and greatest margins 61.0 / 64.4, 57.5 / 60.3 and 60.5 / 63.2 degrees at
       typical, slow and fast with the measured vtune load (runs gain-1221, nohalf-slow, nohalf-fast, model
       bench, schematic)
   * - R2
     - Trimming V_B from Kvco alone holds the bandwidth but not its ratio to the zero, which goes as
       Kvco b C / beta. beta moves 0.57 to 1.84 times over temperature, so the margin falls to 42 degrees at
       the fast corner.
     - fatal
     - A zero trim: gmcosc runs at a frequency proportional to gm/C, the logic counts it and sets wcode, which
       scales the filter device, its replica and the pump units together.
     - phase_margin_low at every corner; logic bench cases with gm/C at both extremes.
     - wcode built in cpfilter and gmcosc, zero trim in the logic and the model; phase_margin_low met at every
       corner (as R1); at slow the trim sits at the top code 7 (wcode_range in signoff/pending)
   * - R3
     - Covering Kvco 130 to 320 MHz/V with V_B alone needs V_B - V_T from 0.075 to 0.55 V. The 3 MHz code then
       misses by 22 to 61 % in moderate inversion, and the sinks need vtune above 0.6 V.
     - serious
     - Kvco held within 160 to 240 MHz/V by design, calibration fails outside 150 to 260. V_B - V_T within
       0.10 to 0.45 V. Trim from a gain table taken from the transistor bench. Window 0.50 to 0.80 V.
     - bandwidth_error at every corner; crossings at slow-cold and fast-hot; the cpfilter bench at the 9 MHz
       code with vtune at both window ends.
     - window and Kvco in the vco bench; bandwidth error 8.7 / 15.2 / 11.0 % at typical, slow and fast (runs
       gain-1221, nohalf-slow, nohalf-fast, model bench, schematic)
   * - R4
     - At the slow corner the regulator has 140 mV of headroom. A pass device sized to drop all of it sits in
       triode and the rejection at 1 MHz is a few dB.
     - serious
     - Pass device saturated with at most 70 mV across it at the worst load (about 6 mA), loop gain at least
       32 dB at 1 MHz, vref within 2 %.
     - regulator_rejection at the slow corner at -40 and 105 C; the ldo bench prints the pass device's
       headroom.
     - ldo bench; rejection row pending (bench with oscillator load)
   * - R5
     - The reload path from the counters to mc takes 400 to 480 ps at the slow corner against a 272 ps budget,
       so the divider miscounts near the top band.
     - serious
     - Terminal count decoded one prescaler cycle early, mc retimed by a CML latch inside the prescaler, bank
       top near 6.85 GHz.
     - feedback_divider_headroom at every corner.
     - built; feedback bench
   * - R6
     - A release with 500 ps of phase error kicks vtune by 0.3 to 0.9 V, so the loop slews and cannot match a
       linear model's first peak.
     - serious
     - Lock rows keep the 500 ps release; agreement is judged on a 75 ps reference step after lock; the
       real-number models carry pump compliance and vtune clipping.
     - model_agreement at every corner.
     - the loop bench makes the step; agreement pending (model)
   * - R7
     - A lock detector accepting 1 count in 512 keeps lock asserted on a loop 10 MHz short.
     - serious
     - Lock judged on the cumulative count error over windows of 16384 cycles.
     - logic bench case with a slipping loop.
     - pending (logic)
   * - R8
     - Bandwidth read as the closed-loop -3 dB figure is 55 to 88 % above the crossover the codes are designed
       to.
     - minor
     - Bandwidth is the open-loop unity-gain frequency; the datasheet also gives -3 dB.
     - a unit test of the model's bandwidth on a loop with a known answer.
     - pending (model)

The phase-margin spread stretch of 5 degrees was judged out of reach with a fixed third pole and a 200 MHz
reference, because a sampling delay of half a reference period moves the margin by 5.4 degrees between the 3
and 9 MHz codes. The model no longer carries that delay (review of the loop model's sampling delay, below).

Review of the changes made while building
-----------------------------------------

Four changes were reviewed before they were built: five bias lines in place of four (C1), a binary-weighted
V_B DAC in place of the 64-tap string (C2), the arrangement of the filter core and the third pole (C3), and
the vdd-level control inputs of the vdda cells (C4). C1 and C4 showed no fault. The core arrangement of C3
matches equation (1) of the reference paper (Kim, Akram and Hwang, section 2). The binary-weighted DAC was
kept because a 64-tap multiplexer adds about 260 devices and about 27 CPU minutes to every whole-loop run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - D1
     - The 3 MHz code runs out of range at the bottom of the DAC. Code 0 puts the filter device 0.10 V above
       its replica, where I_D/gm is 0.056 V at typical and 0.063 V at the slow corner, against the 0.049 V that
       the 3 MHz code needs with Kvco 240 MHz/V and N = 31. The trim lands 30 % high at slow and 51 % high at
       fast-hot.
     - serious
     - A range bit for the 3 MHz code: half the filter device and replica and a quarter of the pump units,
       which keeps the zero and Icp and moves the code to the 6 MHz code's current density.
     - bandwidth_error at every corner with Kvco at 160 and 240 MHz/V; the bias bench prints I_D/gm at codes 0
       and 63.
     - range bit built in cpfilter and gmcosc: at range high the pump current is 0.252 to 0.253 and gm 0.499
       to 0.500 of range low, and the 3 MHz code lands 3.8 / 6.0 / 2.5 % high at typical / slow / fast, 21.4 /
       31.0 / 15.4 % without it (cpfilter_hot_tb, schematic); the model measures range 1 and the bandwidth row
       covers the code at every corner (S1 is the same case)
   * - D2
     - The DAC's switches carry its current, so their on-resistance adds to V_ov. With 10 uA and 2 um lv
       switches, code 0 reads 6.7 LSB high at slow and one step goes backwards at slow-cold.
     - serious
     - Transmission-gate switches of about 20/0.13 um, DAC current of 1 uA or less, on-resistance drop under
       0.2 LSB, a MIM capacitor on vb.
     - the bias bench prints V_ov at all 64 codes with the largest error and the smallest step at slow, fast
       and slow-cold.
     - fixed in part: 2 uA and 12 um gates; the smallest step is 5.1 mV at slow and 2.3 mV at slow and -40 C,
       still monotonic (bias_tb)
   * - D3
     - The loaded margins leave out the capacitance on vctl. The pump switches alone put about 90 fF there,
       which takes the 9 MHz code to 50.8 degrees, and to 49.2 degrees with the trim 10 % high.
     - serious
     - C3 cut to about 0.05 pF so that C3 plus the varactor is about 0.2 pF, and the vctl capacitance counted
       when the loop is sized.
     - phase_margin_low at slow and fast at the 9 MHz code; the cpfilter bench prints the vctl capacitance.
     - C3 cut to 50 fF (third pole near 110 MHz with the varactors' 0.24 pF), and the model counts the
       capacitance on vctl; the 9 MHz code's margin is 61.0 / 57.5 / 60.5 degrees at typical, slow and fast
       (as R1)

Second review of the plan
-------------------------

Three more cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - S1
     - With Kvco at 240 MHz/V the 3 MHz code needs V_B - V_T near the bottom of its range, where I_D/gm at
       105 C is about 1.9 times smaller than at the 9 MHz code instead of 3 times, so the 3 MHz code lands
       about 55 % high.
     - serious
     - As D1: switch out units at the 3 MHz code so that V_B - V_T stays above about 0.15 V.
     - bandwidth_error at every corner, with all three codes checked at 105 C in the cpfilter bench.
     - fixed with D1's range bit
   * - S2
     - A part calibrated at 105 C and cooled to -40 C while locked keeps its wcode. The zero moves 3.2 times and
       the 9 MHz code falls to about 41 degrees. Heating from -40 C fails at about 44 degrees. Rows that
       calibrate afresh at each corner pass.
     - serious
     - While locked, the logic recounts zclk periodically and steps wcode by one code at a time, with hysteresis
       and without glitches on the filter.
     - model cases that calibrate at one temperature limit and are judged at the other.
     - not built yet (logic, model), listed
   * - S3
     - Jitter and reference spur are held at the slow corner after extraction, but both rows sit in the
       configuration of kind models, which simulates schematics, and no configuration checks the drawn
       cpfilter. A layout error would leave both rows green.
     - serious
     - A configuration of kind analog for cpfilter, with DRC, LVS and extraction. The spur and model benches
       use its extracted netlist for these rows and fail when it is missing.
     - jitter and reference_spur on the extracted cpfilter.
     - covered: signoff/cpfilter.toml (kind analog) holds DRC, LVS, extraction, one row on the filter and a
       planted layout slip caught by LVS; pll.toml names cpfilter's layout and its extraction, with fingers
       merged, so every loop bench simulates it; the spur bench exits with an error and the model bench
       prints no jitter_ps when cpfilter is the schematic's own

Review of the first loop
------------------------

The first whole-deck lock at typical, its tuning curves and its netlists were reviewed for faults that the
first cut left, and the revision of the plan that followed was reviewed once more by hand (V1 to V5). The rows
give the present status in this tree.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - L1
     - Kvco falls from about 650 MHz/V at vtune 0.50 V to under 50 MHz/V above 0.70 V, and reaches 716 MHz/V
       at fast and 105 C, because the varactor gates sit on the tank.
     - serious
     - Varactor turned round: vtune drives the gates of three rf nmos sections a side, each AC-coupled to the
       tank and held at its own tap from a varactor replica, taps 0.14 V apart, 8 % trim sections from band 16
       up; the detector's up drives the pump's dn.
     - vco bench: least and greatest Kvco over 0.50 to 0.80 V for the bands used, at every corner and at slow
       and -40 C.
     - built; vco bench 186 to 233, 193 to 243 and 180 to 218 MHz/V at typical, slow and fast (ratio 1.26,
       1.26, 1.21); the 240 MHz/V row is missed at slow by 3 MHz/V and slow at -40 C is not run on the bench,
       listed
   * - L2
     - The lock settles 45 ps off with the feedback early.
     - serious
     - Cause found on the pump bench: the up steering chains had one stage more than the dn chains, so vctl
       dipped by 210 mV in each cycle and the up source's drain node emptied into it. Every chain now has two
       stages with matched steering instants. The reset overlap is still 206 ps, and the up source has no
       replica amplifier yet.
     - pump bench: static_offset_ps, worst over vtune 0.55, 0.65 and 0.75 V; overlap_ps.
     - three attempts recorded; the third moved the enable devices of the steering gates to the rail, made
       every pair make before it breaks and took the reset from the detector's first stage: 8.3, 9.9 and
       10.9 ps at typical, slow and fast, overlap 104, 146 and 70 ps, vctl excursion 69, 85 and 59 mV (pump
       bench, runs k1-*); with the pump's own reservoirs and the dummy buffer's load pair at 64 um, 4.60 ps
       at typical and 12.83 ps at slow (runs dum64-typical, dum64-slow), so the typical row is met and slow
       stays listed; at fast the 70 ps overlap sits on the switches' turn-on knee, a dead zone in effect
       (doc/failures.rst, third attempt at model_agreement), so the overlap must grow again at fast
   * - L3
     - vdda moves 38 mV with the pump's state and the prescaler drops cycles at 1.16 ns of release error.
     - serious
     - Pump and drivers on an RC-isolated sub-rail with its own reservoir, dummy branch with constant draw,
       gate-dominant regulator kept.
     - loop bench prints vdda_ripple_mv in lock; regulator margin at 1 and 6 mA.
     - the pump's well, dummy buffer and drivers sit behind their own reservoirs (20, 60 and 80 pF); vdda's
       movement on the pump bench is 4.2 / 2.2 / 9.1 mV at typical / slow / fast (runs m1-typical, s1-slow,
       s1-fast), 13.7 / 9.3 / 24.7 mV before; the whole deck's vdda_ripple_mv with these cells has not yet
       been read to the end of a run
   * - L4
     - Bands 42 to 63 do not start at slow and -40 C.
     - serious
     - Every band starts at the three corners and both crossings, with the oscillator fed from the real bias
       and regulator.
     - vco bench on the bias and ldo cells; crossings run.
     - bench built; no dead band at typical, slow or fast; band 32 does not start at slow and -40 C on the
       trimmed 1.0 V rail, listed
   * - L5
     - The feedback divider has no margin over the top band at typical and no count at slow.
     - serious
     - Bank top toward 6.65 GHz, prescaler sped up, feedback bench driven with the tank's own swing.
     - feedback_divider_headroom at every corner.
     - bank top 6.57 GHz at typical; top_margin_pct 5 at typical and fast met, the prescaler still does not
       count at slow after three recorded attempts, listed
   * - L6
     - vref moves -4.3 % at fast and +11 % at slow and -40 C; the pass device has 127 mV across it at slow.
     - serious
     - Threshold and PTAT balance in bias, a 3-bit trim in the regulator's feedback leg driven by vref_trim
       from the register block.
     - ldo sizing bench prints headroom and vdsat at slow; vdda within 2 % at the corners and crossings.
     - built; vdda after trim +0.34, +0.84 and -0.95 % at typical, slow and fast, -0.26 and -0.24 % at the
       crossings (ldo_tb); headroom at slow 26.7 mV short of vdsat after three attempts, listed
   * - L7
     - The 3 MHz code lands 19 % high at typical and 29 % high at slow and 105 C.
     - serious
     - Range bit in cpfilter, gmcosc and bias.
     - bandwidth_error at every corner (model).
     - range bit built in cpfilter and gmcosc (bias needs none, since the replica and V_B string serve both
       ranges): the 3 MHz code lands 3.8 / 6.0 / 2.5 % high at typical / slow / fast on the cpfilter hot bench,
       and the model measures range 1, with bandwidth errors of 8.7 / 15.2 / 9.5 % over the three codes (runs
       m1-*, model)
   * - L8
     - The planted bank fault stops the vco bench at slow instead of failing the overlap row.
     - minor
     - A band that does not start is reported as missing and the overlap row fails.
     - [[fault]] on vco_band_overlap.
     - bench reports missing bands; with the bank top at 6.57 GHz the planted fault doubles bit 4, which
       gives an overlap of -426 % at slow (vco bench on the patched copy, schematic)
   * - L9
     - A release with the feedback edge leading left the twisted ring in an illegal orbit that divides by
       2N + 1.
     - serious
     - Stage 5 of the ring also takes q2 and q6, which leaves the 15 count states unchanged and brings all 241
       other states back within 11 clocks; the pump releases with the detector's pulses only.
     - feedback bench: recovery_periods from 8 illegal states started by .ic, at every corner.
     - counters built and run in the whole-deck lock (loop2-typical); row open at slow, where the prescaler
       does not count
   * - V1
     - A vdda tap cannot centre an AC-coupled varactor whose gate sits on the tank side.
     - serious
     - As L1, with the tap near 0.2 V following a threshold replica.
     - as L1.
     - built as L1
   * - V2
     - An output-pole regulator cannot reach 32 dB of loop gain at 1 MHz with a 6 mA load.
     - serious
     - Gate-dominant compensation kept, pump on its own sub-rail, vref within 2 %.
     - regulator margin at 1 and 6 mA; vdda ripple in lock; regulator_rejection.
     - compensation kept, margins 71 and 59 degrees at 6 and 1 mA at typical (ldo_tb); the pump's own
       reservoirs sit behind resistances the regulator does not see as output capacitance (see L3)
   * - V3
     - Calibrated cold and heated while locked, vtune walks past 0.80 V and lock is lost.
     - serious
     - Threshold-tracking tap; window comparators on vtune, read by the logic, which flags the drift and
       recalibrates when enabled.
     - logic bench cases heating, cooling and heating without recalibration.
     - comparators built as the cell vwindow beside cpfilter on vtune, enabled by pump_en, so the drawn
       filter block does not grow and their switching stays off the core's nodes: trips at 0.519 / 0.539 and
       0.759 / 0.779 V on a 1.0 V vdda at typical, slow, fast, slow -40 C and fast 105 C, 5 uA from vdda,
       8 to 13 fF on vtune (vwindow_tb, schematic); the model bench measures both thresholds at the corner for
       the parameter file; logic cases pass on the model
   * - V4
     - The trim's errors add to about 30 % against the 25 % row.
     - serious
     - Budget shared out, Kvco counts of 51200 cycles, gain-table error measured at each corner.
     - bandwidth_error at every corner; the model bench prints each budget term.
     - counts of 51200 cycles in the logic; bandwidth error 11.6, 8.1 and 15.6 % at typical, slow and fast
       (model bench, runs verify_model3 and verify_model_fast) on the pump's dc current
   * - V5
     - The whole-deck typical run needs 38 to 77 CPU minutes and the documents disagree on its cost.
     - serious
     - One cost figure named by its run; two-run form at slow and fast.
     - cpu_minutes printed by the loop bench.
     - typical run whole-deck without the step, stopped 275 ns after release, with the KLU solver: 34.5 CPU
       minutes for 320 ns (run klu-typ; 88.2 for 445 ns without KLU in run ci-1221); two-run form at slow and
       fast at nice 19, with the model's decks, the oscillator probes and the two settling runs side by side

Review of the loop model's sampling delay
-----------------------------------------

The linear loop carried half a reference period of delay for the detector's sampling, on top of the feedback
divider's delay. The change drops the half period: the pump's pulses (the phase error plus a reset overlap of
70 to 146 ps) are far narrower than the 5 ns period, so the detector acts as an impulse sampler, whose baseband
term carries no delay. At the slow corner's 9 MHz code the 75 ps step of the linear loop peaked 18.80 ps over
with the half period and 11.64 ps over without it, an event-driven run with the pump's charge as an impulse at
each reference edge gave 11.75 ps, and the transistor settling run 10.57 ps (run klu-slow). The review wrote
its own event-driven loop and the exact discrete-time loop gain (analysis review-sampling, model parameters
of runs klu-slow and model-klu-t) for the 3, 6 and 9 MHz codes at typical and slow: the sampled margin lies within 0.25 degrees of the loop without the half period, and the half period
understated it by 2.6 to 9.0 degrees. The loaded filter's third pole sits at 220 to 240 MHz, and its aliases
cost at most 0.24 degrees.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - M1
     - The logic's parameter writer took the divider delay as the zero table's loop delay less half a
       period. With the table renewed without the half period, every logic part would get -2.10 ns.
     - major
     - The writer takes the table's delay as the divider's and refuses one outside 0 to 2 ns.
     - test_logic_params: the divider delay equals the table's, and -2.1 and 2.9 ns are refused.
     - fixed
   * - M2
     - The plan's margin table and the spread argument rest on the half-period delay.
     - minor
     - Corrected here; the zclk target and the gain table are renewed from a typical model run without it.
     - model bench at every corner; test_model_loop compares the linear loop with an impulse-sampled loop.
     - fixed
   * - M3
     - The settling run timed the step's first peak from the step time, up to one period before the first
       moved reference edge (2.66 ns in run klu-slow), and read it at the edge nearest the top, which is
       nearly flat.
     - minor
     - The peak is timed from the first moved edge and read from a parabola through the three edges about it.
     - test_lock_corners: a known second-order step landing 2.6 ns before an edge with its peak between edges.
     - fixed
   * - M4
     - At slow the transistor divider counts no edge, so the settling run's stand-in takes a delay of one
       oscillator period (about 0.22 ns) against the model's 0.55 ns, and its slope at the lock point is 288
       against the model's 270 MHz/V.
     - minor
     - None here; the feedback divider was rebuilt in the third round.
     - loop bench at slow: the fit probe counts 3 feedback edges and the stand-in takes the divider's own
       delay (run loop-1222c-slow, schematic).
     - fixed
   * - M5
     - The 75 ps step kicks vctl by 210 to 280 mV, where the up source sags 8 to 20 %, so the first pulse
       carries 0.79 to 0.95 of its charge; the detector's reference-to-pump delay is not in the model
       (about 0.36 degrees per 100 ps at 10 MHz).
     - minor
     - None yet; the agreement note records the charge sag.
     - loop bench at slow and fast.
     - open

Third round
-----------

The third review worked the loop at slow, fast and the crossings, and changed the plan's oscillator core,
feedback divider, detector and pump bench and the logic's release order. The rows below give each item's status
in this tree. The detector's and pump's figures are from the pump bench in the loop's conditions (runs
pump-1222-typical, -slow and -fast, schematic) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - W1
     - At slow mc was a dynamic TSPC node that floated high while the counters' clock was stopped, so the
       prescaler stayed in divide-by-3 and no clock reached the counters (prescaler_tb: out peaked at 0.42 V).
     - fatal
     - mc is a static NOR of the ring and an enable that rstb clears, and the prescaler's swallow switch is held
       off while rstb is low, so the prescaler starts in divide-by-4.
     - feedback bench from the operating point with the loop bench's reset: 31 and 32 at every corner and at
       slow and -40 C (runs div-typical, div-slow, div-fast, div-slow-cold, schematic).
     - fixed
   * - W2
     - The AC-coupled single-ended converter gave about 0.26 V at an inverter threshold and failed at slow in
       divide-by-2 as well.
     - serious
     - A DC-coupled pair with a pmos mirror into an inverter held at its threshold by a feedback resistor, fed
       from the divide-by-two's master.
     - feedback bench at every corner, N = 31 and 32, up to the margin printed.
     - fixed
   * - W3
     - The latches had no tail and q1 swung only +-0.17 V in divide-by-2 at slow.
     - serious
     - Tailed latches (about 750 uA in the 2/3 core, 500 uA in the divide-by-two) whose tails take their gate
       bias from a swing replica, a half latch at 1/12 of a core latch whose drop an amplifier holds at 2/5 of
       vdd (0.456 V at 1.14 V). The clock gates are biased from a replica switch at 0.85 V for the core and
       0.75 V for the divide-by-two at slow and 105 C (0.90 and 0.81 V at -40 C). The swing is 0.45 V at slow
       rather than 0.3 V, because at 0.3 V the pairs' gain at slow stays near 1.2 and the core does not toggle
       above 5 GHz. At ss and 1.14 V with the tank's drive at 7.38 GHz the core's tail nodes sit at 0.17 to
       0.19 V at 105 C and 0.15 to 0.18 V at -40 C, at or under the model's vdss (0.26 and 0.17 V), which the
       replica's tail shares, and every pair keeps at least 0.25 V of vds (runs w3b-slow and w3b-slow_cold,
       schematic).
     - prescaler_tb prints q1's swing, the held swing and the core's tail node; feedback bench at slow, at -40
       and 105 C, up to 25 % over the band top.
     - fixed: the divider counts at 15 % over the band top at slow and 105 C and 25 % at -40 C (run
       w3-fb-slow), and the sizing deck counts 31 at 7.38 GHz at every crossing, slow transistors with bcs
       passives on a fixed 50 uA included (run w3-crossings), where the feedback bench counts to 20 % over
       the band top (run w3-fb-slow-bcs)
   * - W4
     - mc was retimed in the second master's phase with 68 ps to land, and the ring ran to 3.45 GHz at slow
       against 3.69 GHz needed.
     - serious
     - A 4/5 front end (X2) with the swallow taken in the second slave, gated by the divide-by-two's own state,
       and a four-stage ring below 2 GHz.
     - feedback bench: feedback_divider_headroom and feedback_divider_recovery at every corner.
     - fixed
   * - W5
     - The oscillator cannot start at slow and -40 C: at band 32 and vtune 0.8 V on the 1.0 V rail the start
       ratio is 0.22, because Vthn + abs(Vthp) is about 1.04 V; at slow and 105 C it is 1.08.
     - fatal
     - Both pairs cross-coupled through MIM, nmos gates at vbn from a replica (0.81 V at slow and -40 C), pmos
       gates at vbp, tail of 60 units (2.2 to 2.9 mA). The bank is retuned for the lighter gate load.
     - vco_start bench: start ratio over the bands used at every corner and at -40 and 105 C (project rows
       vco_start_ratio and vco_start_every_band); every-band start-up at slow and -40 C and at fast, 105 C and
       1.14 V.
     - fixed: least start ratio over the bands used 2.39 (slow, 105 C) to 3.26 (fast, -40 C), 3.00 at slow and
       -40 C; 2.87 at band 32 and 0.8 V there; no dead band at slow and -40 C or at fast, 105 C and 1.14 V
       (runs st-*, start-slow-m40, eb-slow-m40, eb-fast-105-v114, schematic), the same in sign-off run
       ci-1222; the retuned bank's top fell below 6.45 GHz at slow once the new prescaler loaded the tank in
       ci-1222 (open, doc/failures.rst)
   * - W6
     - At fast the reset overlap (70 ps) sits on the pump switches' turn-on knee (about 64 ps), so a few
       picoseconds of error add or remove a whole switch pulse, the settling run rings and the model
       agreement is 70.9 %.
     - serious
     - The reset runs through a quarter-scale copy of the pump's dn steering chain, so it waits until a copy
       of the switch has turned on. The copy's input inverters are skewed high, so they answer early on the
       first stage's slow falling edge. The overlap is 123.7 and 175.4 ps at typical and slow (runs
       pump-rst-typical, -slow), against switch turn-on delays of 69 to 80 and 91 to 99 ps, and 84.7 ps at
       fast (run pump-rst-fast) against 53 to 64 ps (detector bench, runs rst-1222-s1g-*).
     - pump bench: overlap_ps, and gain_error_pct over -30 to +30 ps at vtune 0.65 V (35.8 % at typical and
       28.2 % at slow, fast not rerun); model_agreement at fast is the loop bench's.
     - overlap near the plan at typical and slow, linearity open
   * - W7
     - The detector runs while the pump is held, so at release a feedback edge ahead of the reference pairs
       with the reference edge before it and drives the oscillator the wrong way until cycle slips end it.
     - serious
     - The reset is held while pump_en is low and released by a flip-flop on the falling edge of ref. The
       precharge devices were widened to 2 um after the first release at slow missed a feedback edge 0.65 ns
       after release.
     - pump bench: release_sign_ok, feedback 2 ns ahead and behind at the open-loop frequency of N = 31 and
       32; the loop bench's second whole-deck release is not run here.
     - met at every corner
   * - W7 (loop bench)
     - The detector runs while the pump is held, so a feedback edge ahead of the reference at release pairs
       with the reference edge before it and the pump drives the oscillator the wrong way; no bench released
       the loop with the feedback edge ahead.
     - serious
     - The loop bench at typical runs a second whole-deck release at preset codes with the feedback edge
       0.7 ns ahead, beside the model, and prints lead_start_error_ps, lead_final_error_ps and
       lead_freq_error_ppm, judged by project rows at the lock rows' limits. The detector's own fix (reset held
       until pump_en, released on the reference's falling edge) is the row above.
     - loop bench at typical, run lb-typ-1222 (whole deck, schematic): on the second landing's detector the
       early-feedback release starts 727 ps ahead, slips a cycle and ends 2073 ps and 11844 ppm off, as the case says.
       On the new detector (run lb-typ-1222b) it corrects the right way with no slip, overshoots to +199 ps
       and ends 199 ps and 1556 ppm off 275 ns after release. Run 445 ns in sign-off run ci-1222b it ends
       11.6 ps and 80.7 ppm off.
     - fixed; lock_lead_start, lock_lead_phase and lock_lead_frequency met in sign-off run ci-1222b
   * - W8
     - The whole deck at typical ran fixed codes and no step, so model_agreement had no typical figure.
     - serious
     - At typical the model and the logic's calibration run first, and the whole deck runs at the logic's
       9 MHz codes with the 75 ps step 275 ns after release.
     - loop bench at typical, run lb-typ-1222 (whole deck and model, schematic): agreement_pct 23.9 %, first
       peak 50.5 ns against 62.6 ns and overshoot 15.07 ps against 12.10 ps.
     - built; every corner has a figure in sign-off run ci-1222d and misses it: 80.8 / 52.2 / 48.2 %, the
       transistor step peaking about twice as late as the model's, because the up pump delivers 0.39 to 0.43
       of its dc current per picosecond of offset at slow (doc/failures.rst, up pump's pulsed charge below its
       dc current; open)
   * - W9
     - The correction sign read vtune's drift over ten cycles, which has no defined sign after a pure phase
       deviation and at fast lands in the pump's ringing.
     - minor
     - The sign is read from vtune's move across the first pump pulse, between the samples half a period
       either side of the first counted reference edge.
     - test_lock_corners: a first pulse of either sign against a ten-cycle drift of the other, on both sides
       of the deviation and on the falling tuning curve; loop bench at fast, run lc-fast-1222: vtune up
       84.2 mV across the first pulse against -77.8 ps, correction_sign_ok 1.
     - fixed at fast; slow not rerun
   * - W10
     - The damping read took a damping of 1 where the step had no undershoot and returned 76.3 degrees at
       every code.
     - minor
     - The damping comes from the first overshoot and the undershoot after it where both exist; otherwise no
       damping margin and no pm_step_error_deg are printed, and a note gives the reason.
     - test_model_loop: synthesised second-order steps at two dampings and scaled, a step settling from
       above, one that never overshoots, garbled input, and the core loop at 3 and 9 MHz crossover.
     - built; the row stays listed (``model`` in ``signoff/pending``)
   * - W11
     - The pump bench's static offset (4.6 ps at typical) does not predict the whole deck's mean error of
       -12.7 ps.
     - serious
     - The bench runs in the loop's conditions and reads the offset at the detector's pins from vtune's
       drift. The feedback edge from the counters' output stage was slower above mid-rail than the
       reference's, which delayed the detector's dn by 8.8 ps against its up (run asym-1222-now). The stage
       is now 12/6 um, and the dn delay is 1.1 ps at typical (run rst-1222-s1g-typical).
     - pump bench: loop_codes_offset_ps, -12.7 ps at typical with the new detector, beside the loop bench's
       mean_error_ps of the same sign-off run. The old detector in this bench gives -12.74 ps at the 0.65 V
       preset (run oldpfd-1222-typical), against the loop bench's -12.7 ps on the same detector in ci-1221d.
       In sign-off run ci-1222b, on the new detector and feedback stage, the pump bench gives -4.27 ps at
       vbcode 47 and the 0.65 V preset, against the loop bench's mean_error_ps of -10.16 ps for the release at
       vbcode 47 and -15.59 ps at the logic's codes (vbcode 37), whose last 20 cycles had not settled. In
       sign-off run ci-1222d the pump bench gives -4.26 ps, the release at vbcode 47 again -10.16 ps, and the
       release at the logic's codes (vbcode 38) +6.29 ps on the step's tail.
     - met at typical on the old detector; 5.9 ps apart on the new one (open)
   * - X1
     - With the gates AC-coupled and no centre tap, nothing sets the tank's common mode; the pmos pair pushes it
       into triode and clips the swing, which a small-signal start ratio cannot see.
     - serious
     - A common-mode loop senses the tank midpoint through two 11 kohm rhigh resistors and drives vbp against
       vdda/2. The coupling capacitors, Miller-multiplied through the pmos pair, set its dominant pole, and it
       crosses near 0.9 MHz against a coupling corner near 5.5 MHz.
     - vco_start bench prints tank_cm_v, tail_v and tank_swing_v while oscillating, at every corner and both
       temperature ends.
     - fixed: tank common mode 0.468 to 0.625 V and tail drain 0.133 to 0.260 V 2 to 4 ns after start, before
       the loop moves vbp, with 0.70 to 0.80 V of differential amplitude (runs st-*, schematic); settled after
       1.2 us at slow and -40 C it is 0.505 V on a vdda of 0.999 V (ldo_vco_tb, run ldo-vco-slow-m40); the
       amplifier's pair later took one shared tail, after a split tail gave up to 58 mV of offset under
       mismatch and lost the tank in 5 of 20 samples, and the duty bench's 20 samples all oscillate (run
       pv-1223, schematic); with it the Kvco spread at fast is 1.489 (open)
   * - X2
     - A bare 2/3 cell captures mc once an output period, inside the 400 to 480 ps that the mc loop takes at
       slow; the logic released rstb with vco_en, before the tank ran.
     - serious
     - The CML divide-by-two in the prescaler closes a 4/5 front end, N = 4 × 7 + 3 and 4 × 8 + 0. mc has four
       input periods less the divide-by-two's delay, which at slow and 7.75 GHz leaves about 420 ps, and the
       converter taps the divide-by-two's master, one input period ahead of its output. pll_ctrl releases rstb
       one ready wait after vco_en.
     - feedback bench at every corner and at slow and -40 C; logic bench check counters_after_tank in every
       cold start.
     - fixed; the logic bench passes with the change, 0 of 223 (run logic-fix, doc/failures.rst)
   * - X3
     - A longer overlap turns the up and dn current difference at the top of the window into static offset.
     - serious
     - Not fixed. With both switches on and vctl held, up and dn differ by +1.9, +0.9 and -1.0 % at 0.55,
       0.65 and 0.75 V (run idc-1222-typical), worth about 1.5 ps at 150 ps of overlap. With vtune held the
       offset at 0.75 V went from -4.6 to -14.0 ps as the overlap went from 104 to 150 ps (run
       held-1222-typical), so the larger part is not the static current difference. With the shorter overlap
       and the sharper feedback edge the offset is -4.5, -4.3 and -7.4 ps at typical and +16.1, +23.9 and
       +23.1 ps at slow and -8.3, -10.3 and -14.4 ps at fast (runs pump-rst-typical, -slow, -fast).
     - pump bench: offset_055_ps, offset_065_ps, offset_075_ps; pump_offset_typical and pump_offset.
     - open

Fourth round
------------

The fourth round read the first sign-off run on the extracted filter (run ci-1223) bench by bench, with the
cells' netlists, the extraction's coupling capacitances and the loop model evaluated on that run's parameter
files. It found that the transistor loop is not the loop that the model describes. The revision moves the tuning
window down, gives the up current its own bias and the two pulses mirror-image drive, has the model take the
pump's pulsed gain, and places cpfilter by hand. A second reading of the revision against the cells added Z1 to
Z3. The rows give each item's status in this tree.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - Y1
     - The model took the pump's gain as its dc current with vctl held at 0.65 V, while pulsed at slow the pump
       gave 0.39 to 0.43 of it per picosecond. The model's loop peaks at 55.3 ns with the dc current, 70.4 ns
       at 0.8 of it and 109 ns at 0.5, against 69.7, 48.8 and 116.8 ns measured at typical, slow and fast.
     - fatal
     - The model bench reads the detector-and-pump gain as the slope of net charge against input offset within
       10 ps of the lock offset, pulsing at the chosen codes and the lock vtune, and the model, the gain table
       and the real-number models take it.
     - model bench: pump_gain_ua beside the dc current at every corner; model_agreement
     - open: built on a development tree and run by the model bench (runs model-typ-2, model-slow-1, model-
       fast-1, schematic cpfilter); the pulsed gain is 749 / 988 / 1282 uA against 1034 / 1818 / 1512 uA dc at
       typical / slow / fast (ratio 0.72 / 0.54 / 0.85), and with the typical gain table bandwidth_error at slow
       reads 26.8 % against 25 %, so it is not in this tree
   * - Y2
     - The two-run form's stand-in oscillator was fitted to probes read 12 to 21 ns after start, so at fast it
       locked at 0.773 V where the model locked at 0.625 V, with the up source about 10 mV above saturation.
     - serious
     - The stand-in is fitted to the settled tank, and every deck starts its tank about its own operating
       midpoint.
     - loop bench: lock_vtune_error_mv, at most 20 mV at every corner (project row lock_vtune_error)
     - open: the settled stand-in and lock_vtune_error_mv are built on a development tree and not run; a tank
       started from its operating point with a current kick still reads 6469 ppm under the settled tank at fast
       (run settle-fast, time constant about 200 ns), because vbp must climb from 0.48 to 0.57 V, and an .ic
       that holds vbp there stops the tank (run vbp-fast)
   * - Y3
     - The up source took its gate from the core's diode node ib, and pu and pd carried about 4 pF of devices
       and 1700 unit drains, so each switch edge shared about 200 fC and kicked the sources' gates.
     - fatal
     - The up current has its own replica-and-amplifier bias off ib, the devices on pu and pd are sized for
       their margin and no wider, and no capacitor is added on vctl.
     - pump bench on the extraction: static offset, gain_error_pct, charge per pulse against current times width
     - open: on a development tree the up source has its own loop (replica into a 20 kohm sense node, amplifier,
       10 pF gate pole) and the dn sink is a wide mirror; offset -4.2 / -4.0 / -0.5 ps at typical, -1.0 / +2.6 /
       +15.7 ps at slow, -3.0 / -4.0 / -3.1 ps at fast, gain error 13.1 / 9.5 / 27.2 %, charge per pulse 0.84 /
       1.02 / 0.85 of current times width (runs pump18c-*, schematic); pd wiring 172 fF against 763, pu 491 fF
       against 597 (run cpf18-signoff, extraction); not in this tree, since its presets belong to the moved
       window
   * - Y4
     - The up switch turned off through a NOR's pull-down and a weak pmos, dn on an nmos-led path, and the
       reset replica ran on vdd while the chains ran on vdrv, so the up pulse stretched by 51 to 112 ps against
       91 ps for dn.
     - serious
     - Mirror-image up and dn chains on one rail, with the reset replica on that rail.
     - pump bench: pump_edge_skew_ps at every corner; the offset rows
     - open: the chains keep their NOR and NAND form and the reset replica stays on vdd; switch edge skew 16.0 /
       32.8 / 9.1 ps (runs pump18c-*, schematic)
   * - Y5
     - The 0.50 to 0.80 V window left the up source 9 to 26 mV above saturation at its top, so its current fell
       3.4 to 5.1 % across the window and collapsed within a pulse.
     - fatal
     - Window 0.40 to 0.68 V, presets 0.45, 0.54 and 0.63 V, comparators near its ends, the logic's Kvco counts
       at the outer presets, varactor taps near 0.25, 0.10 and 0 V.
     - pump bench: pump_headroom_mv at both window ends (project row, at least 50 mV); the range, overlap and
       Kvco rows over the new window
     - open: on a development tree range and overlap hold (5.601 to 6.529 GHz at typical, 64.3 to 68.4 %
       overlap) but Kvco reads 183 to 271 MHz/V at typical (ratio 1.479), 185 to 244 at slow (1.319) and 189 to
       241 at fast (1.280) (runs c-typical, c-slow, c-fast, schematic), and the logic bench fails 4 of 223
       checks in its heating case with Kvco counted over 0.18 V (run logic2); not in this tree
   * - Y6
     - The layout script is a general router over the netlist, and its extraction loads vctl with 292 fF and x
       with 134 fF against 100 and 40 fF, halving the core's first pole.
     - serious
     - cpfilter placed and wired by hand around the capacitor array.
     - cpfilter drawn bench: wiring of x, vctl, pu and pd and the core's first pole against the schematic's
     - open: the hand-drawn cell follows this revision
   * - Y7
     - Run ci-1223 took 125.2 minutes of wall time and 806 CPU minutes on 8 cores, over CI's 120 minutes.
     - serious
     - Sign-off's jobs at the core count, releases as long as their settling needs, and the duplicated or
       over-long decks cut.
     - the clean-clone .ci/run's wall and CPU time, at most 75 minutes of wall time on 8 cores
     - met on this machine: run ci-1225e took 61.4 minutes of wall time and 452.2 CPU minutes (spec stage 50.3,
       faults 7.3), with every ngspice run in a simulator pool of the machine's core count and 4 more slots for
       the lock chains, served by nice level (sim/cores.py, tests/test_sim_cores.py; doc/failures.rst, sign-off
       time, attempt 8), against 105.6 minutes and 786.6 CPU minutes in run ci-1225a; the specification's aim
       of 30 minutes is not met (ci_time)
   * - Y8
     - At slow the spur bench's two windows read -67.70 and -68.68 dBc, 0.98 dB apart against its 0.5 dB,
       with vtune still drifting by 0.07 mV/ns.
     - minor
     - The bench starts at the lock vtune and runs until two successive windows agree within 0.5 dB, within a
       bounded count of cycles.
     - reference_spur at slow with its settling check
     - open: three attempts on a development tree (runs spur-settle-slow, spur-lock-slow, spur-secant-slow,
       extraction) never brought two windows within 0.5 dB, because the ripple moves by about 0.3 mV for each
       picosecond of feedback offset
   * - Z1
     - A cascoded stack needs 0.36 to 0.42 V on the up side at 0.65 V and misses by up to 133 mV on the dn side
       at the 9 MHz codes, and the cascodes add about 1.2 pF on pu.
     - fatal
     - No cascode on vdda, the dn sink a wide, low-overdrive mirror of a V_B-gated unit, and the V_B trim capped
       where the filter device would lose its margin.
     - pump_headroom_mv at both window ends, the 9 MHz and preset codes, every corner
     - open: at the 9 MHz and preset codes the development tree's pump keeps 85.7 / 80.5 / 83.1 mV (runs
       pump18c-*) and the sizing bench 96 mV on the up source, 144 mV on the dn sink and 107 mV on the filter
       device (runs cpf18-*, schematic); not at every code the logic can set (A2)
   * - Z2
     - A capacitor on vctl trades phase margin for ripple one for one (0.25 pF costs about 4 degrees).
     - serious
     - None added. vctl keeps at most about 0.4 pF, and its excursion is held by a small offset and skew.
     - pump_vctl_excursion_mv beside the offset at every corner
     - held: no capacitor added; on the development tree's extraction vctl carries 336 fF of wiring (run
       cpf18-signoff) and swings 80 / 136 / 61 mV (runs pump18c-*)
   * - Z3
     - An up-bias loop sensing the dummy buffer's node has no error signal, and a free cascoded sense node of
       about 1.6 Mohm beside a 31 pF gate crosses near 30 MHz with about 2 degrees of margin.
     - serious
     - The gate is the loop's one dominant pole and the sense node resistive, at most about 30 kohm.
     - cpfilter sizing bench: the up-bias loop's gain opened at the amplifier's input, at least 60 degrees at
       every corner and both window ends
     - open: the development tree's loop has 94 to 108 degrees at every corner and both window ends with vctl
       held (run ub-loop, schematic), and its own bench with vctl held has not been run

A reading of the revision's first build against the cells, with single-cell operating points, .dc, .ac and
short transients on the kit's models (schematic), found five more faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 20 14

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - A1
     - Taps near 0.25, 0.10 and 0 V lower the upper two taps by 0.15 to 0.16 V while the window moves by
       0.11 V, so the top section's transition sits near the window's middle. On the oscillator cell and coil
       alone at band 21 Kvco reads 223 to 252 MHz/V (ratio 1.09 to 1.13) with the old taps and 208 to 275
       (1.21 to 1.24) with the lowered ones (run tank-b21).
     - serious
     - Lower the old taps by the window's own 0.11 V (about 0.30, 0.14 and 0 V), which gives a ratio of 1.14
       to 1.15 there, then set the lowest tap and the section widths on the vco bench.
     - vco bench over 0.40 to 0.68 V at every corner
     - open
   * - A2
     - The 50 mV margin is read only at the 9 MHz and preset codes. On the development tree's cell the up
       source at 0.68 V keeps 39 to 47 mV at vbcode 47 and wcode 7 and 8 to 15 mV at vbcode 55 and wcode 7,
       and the filter device at 0.40 V 26 to 52 mV at vbcode 63 and wcode 4 (run hr-f39d402), while the
       logic's search runs over every vbcode.
     - serious
     - The gain search skips every vbcode whose current at the present wcode leaves the up source under
       50 mV at 0.68 V, or the up source is widened at the cost of pu's capacitance.
     - pump_headroom_mv at the highest current the logic can set; a logic bench case with a pulsed gain of 0.8
     - open
   * - A3
     - Run ci-1223's 806 CPU minutes are 101 minutes on 8 busy cores before the faults (19.0 minutes) and the set-up
       (3.3 minutes), so 75 minutes leave the spec stage about 420 CPU minutes against at least 650 today,
       and the revision adds pulsed decks, pump points and a longer spur run.
     - serious
     - A CPU budget for each bench that sums to about 420 minutes for the spec stage, taken first from the
       typical loop (100), the two-run forms (48 and 52), the flow (42) and the model's nine runs.
     - README table of CPU minutes for each bench; `.ci/run` on a clean clone
     - open
   * - A4
     - The up-bias amplifier's tail leaves saturation at slow and -40 C at the window's bottom (drain 37 to
       42 mV against 136 to 149 mV of vdsat), and the replica error grows to 0.62 to 0.65 % (run
       ub-slow-cold).
     - minor
     - A longer or wider input pair, or a low-voltage tail mirror.
     - cpfilter sizing bench at slow and -40 C, both window ends
     - open
   * - A5
     - With the tank kicked from its operating point the typical tank still rises 4549 ppm with a 235 ns time
       constant (run settle-kick), about 38 to 48 mV of vtune at 200 ns, and a release check on the phase
       error alone passes a vtune drift of 0.1 to 0.2 mV/ns.
     - serious
     - Start the tank's common-mode nodes (vbp, midpoint, coupling nodes) at settled values from a settled run
       of the bench's own, and require a small vtune slope as well before a release counts as settled.
     - lock_vtune_error_mv at typical with the vtune slope printed
     - open
   * - A6
     - Near lock the pump's gain is 3.0 to 3.7 times its static current, so the trimmed loop crosses 2.4 to
       2.8 times its code.
     - fatal
     - Measure the near-lock gain and mend the pump.
     - pump_gain_near_lock, bandwidth_error, phase_margin_low
     - open
   * - A7
     - Power and vdda ripple read over the ten transistor cycles that follow a 50 ps deviation: vdda's ripple
       follows the phase error, and every ten-cycle window of the typical whole deck that starts at 40 ps or more
       reads 5.31 to 6.88 mV against 4.92 mV in lock (run ci-1224f).
     - fatal
     - At typical the transistor run goes on ten more cycles, over which power, ripple and the worst phase
       error are read.
     - test_lock_corners (supply window); loop bench at typical, supply_window_error_ps
     - fixed: 4.40 mV and 20.94 mW with the phase error within 12.1 ps over the window (run
       loop-2run-typical, extracted cpfilter)
   * - A8
     - The typical lock rows, named for transistors, are read on the settling run's fitted oscillator and
       dividers once sign-off takes the two-run form there.
     - serious
     - Listed in signoff/pending (lock_typical_form); the whole-deck releases stay as `make loop`.
     - signoff/pending
     - open
   * - A9
     - Sharing the survey and band decks between the two oscillator benches through the deck cache goes
       against the rule that benches share no results.
     - minor
     - Each oscillator bench simulates its own decks; the model's deck cache is listed in signoff/pending
       (deck_cache).
     - vco and vco_tuning run folders
     - fixed for the oscillator benches, open for the model
   * - A10
     - The range bench reads only the window ends, so a band that stops inside the window no longer lowers the
       overlap.
     - minor
     - vco_tuning prints bands_stopped, held at 0 by a project row.
     - vco_bands_stopped; test_vco_bench
     - fixed
