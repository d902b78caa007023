# dividedsampleclock

dividedsampleclock is the sampling-clock PLL of a 3.1 to 3.2 GS/s data converter on IHP SG13G2. It is an
integer-N charge-pump PLL that multiplies a 200 MHz reference by N = 31 or 32 in an LC oscillator at 6.2 or
6.4 GHz, and a CML divide-by-two and output buffer hand 3.1 or 3.2 GHz to the converter. The loop filter is the
pole-zero scalable gm-C core of Kim, Akram and Hwang (A Stability-Secured Loop Bandwidth Controllable Frequency
Synthesizer for Multi-Band Mobile DTV Tuners, section 2) with a differential pump that shares its bias V_B. The
bandwidth follows V_B - V_T while the zero and the first pole move with it, so the phase margin holds when the
bandwidth code moves between 3, 6 and 9 MHz. A regulator feeds the oscillator, pump and filter at 1.0 V.

```
 ref 200 MHz ──┬─► pfd ─► cpfilter ─► vtune ─► vco ◄─► coil (pi model, outside the cells)
               │    ▲      ▲ vb, wcode        │ tank
               │    │ fb   │                  ├─► div2 ─► outbuf ─► clkp/clkn 3.2 GHz
               │    └─ counters ◄─ prescaler ◄┘
               │          │ fb
               ├► refdiv2 ├─► fbdiv4 ─► fbq ──┐
               │          gmcosc ─► zclk ─────┤
               └──────────── clk100 ─────────► pll_ctrl (band, vbcode, wcode, presets, lock)
 vdd 1.2 V ─► bias (beta multiplier, vref, V_B DAC) ─► ldo ─► vdda 1.0 V (vco, cpfilter, gmcosc)
```

Every analog cell exists as transistors, and the whole loop locks on them at every corner. The filter core and
pump (cpfilter) are drawn in Magic, clean in the kit's DRC deck and matched by LVS, and every bench that reads
cpfilter simulates its extraction. The control logic passes its own bench on real-number models and goes
through the kit's stock OpenROAD flow. The model bench measures the blocks at each corner, runs the logic's
calibration on them and makes the jitter estimate. `doc/datasheet.rst` is the IP's datasheet. On the
extraction the pump's static offset and linearity, the transistor loop's agreement with the model, the
early-feedback release's final error, the spur bench's settling and the Kvco spread at fast are still open.
Every row that is not met stands in `signoff/pending` with its reason and best figure.
The revision of the tuning window, the pump's bias and drive, the model's pulsed pump gain, the spur bench's
settling and the sign-off time (doc/design_review.rst, fourth round) is not yet in this tree. Its development
runs, each of which turned met rows into misses on its own, are in doc/failures.rst (fourth-round revision).
Figures below that name a ci-1221 run come from the cells before the oscillator core, the feedback divider and
the detector were rebuilt, and figures that name a ci-1222 run come from the schematic of cpfilter.

## Results

### Sign-off run ci-1225e

Run ci-1225e is the whole `.ci/run` on a clean clone of commit 6cd6dca, with an empty home folder and the shared
documents beside it. It took 61.4 minutes of wall time and 452.2 CPU minutes of its children on 8 cores of this
machine (spec stage 50.3 minutes, faults 7.3), inside the 75 of the sign-off time row and over the 30 minutes that
the specification aims at (ci_time in `signoff/pending`). It ended SIGNOFF OPEN, with every failing item on the
pending list, the faults 2 of 3 caught (the MN5 slip is pending) and the drawn filter's configuration passed; the
tests passed, 710 of them. A second clean-clone run, ci-1225f of commit bdfda15, whose changes are in documents alone, took 51.5 minutes and 382.4 CPU minutes (spec stage 42.4, faults 6.2) and ended the same way. The simulator pool (Sign-off time, below) took the run from 105.6 minutes in run
ci-1225a; the settling runs' 40 ps largest step and the KLU solver in the oscillator, pump, duty, regulator and
spur decks are in it too.

| Figure | Limit | typical | slow | fast |
|---|---|---|---|---|
| Start, worst and frequency error of the last 20 cycles of the settling run | at least 500 ps, at most 25 ps and 100 ppm | 674 ps, 8.84 ps, 5.8 ppm | 674 ps, 10.17 ps, 10.7 ppm | 674 ps, 8.90 ps, 10.0 ppm |
| Count error and correction sign over ten transistor cycles started in lock | 0 and 1 | 0, 1 | 0, 1 | 0, 1 |
| Power and vdda ripple over ten further transistor cycles (phase error within 12.1 ps) | at most 36 mW and 5 mV | 20.94 mW, 4.40 mV | | |
| Early-feedback release, settling run: start, worst and frequency error | at least 500 ps, at most 25 ps and 100 ppm | 726 ps, 8.57 ps, 3.0 ppm | | |
| Step agreement with the model, 75 ps step on the settling run | at most 20 % | 50.6 % (missed) | 32.0 % (missed) | 183.5 % (missed) |
| Gain that fits the first reach of the 10 / 75 ps step, over the static current | none | 1.94 / 0.93 | 1.93 / 0.99 | 0.67 / 0.28 |

The model's rows moved by under 0.4 % of their values from run ci-1225a (bandwidth error 170.5 / 101.7 / 249.7 %,
least phase margin 34.4 / 36.2 / 25.6 degrees, jitter estimate 0.304 ps at slow), and the settling runs' figures
by up to 1 ps and 6.3 ppm with the coarser step. All figures are from the extracted cpfilter and the other cells'
schematics, the agreement and gains from the model fitted to them.

### Sign-off run ci-1225a

Run ci-1225a is the whole `.ci/run` on a clean clone of commit 2f3cfd4, with an empty home folder and the shared
documents beside it. It took 105.6 minutes of wall time and 786.6 CPU minutes of its children on 8 cores of this
machine (spec stage 88.3 minutes, faults 12.8), under the 120 that CI allows and over the 75 aimed at (ci_time in
`signoff/pending`). It ended SIGNOFF OPEN, with every failing item on the pending list, the faults 2 of 3 caught
(the MN5 slip is pending) and the drawn filter's configuration passed. ngspice ran 1.7 to 2 times slower on this
machine than in run ci-1224e, so the loop bench takes the two-run form at every corner, as the specification
allows where the whole deck takes over 30 minutes a corner, and the oscillator bench is split so that the planted
bank fault reruns only its range part (doc/failures.rst, sign-off time, attempt 7).

| Figure | Limit | typical | slow | fast |
|---|---|---|---|---|
| Start, worst and frequency error of the last 20 cycles of the settling run | at least 500 ps, at most 25 ps and 100 ppm | 674 ps, 8.87 ps, 12.1 ppm | 674 ps, 9.19 ps, 10.0 ppm | 674 ps, 8.91 ps, 11.1 ppm |
| Count error and correction sign over ten transistor cycles started in lock | 0 and 1 | 0, 1 | 0, 1 | 0, 1 |
| Power and vdda ripple over ten further transistor cycles (phase error within 12.1 ps) | at most 36 mW and 5 mV | 20.94 mW, 4.40 mV | | |
| Early-feedback release, settling run: start, worst and frequency error | at least 500 ps, at most 25 ps and 100 ppm | 726 ps, 7.86 ps, 2.5 ppm | | |
| Step agreement with the model, 75 ps step on the settling run | at most 20 % | 48.2 % (missed) | 39.3 % (missed) | 202.1 % (missed) |
| Gain that fits the first reach of the 10 / 75 ps step, over the static current | none | 2.05 / 0.94 | 1.85 / 0.98 | 0.57 / 0.28 |
| Loop bench CPU minutes, model included | none | 81.2 | 73.3 | 90.5 |

The settling run reads the early-feedback release's final error as 7.86 ps, where the whole deck at preset codes
read 27.04 ps about the pump's static offset (run ci-1224e), so the whole-deck figure stays in the pending list
(lock_lead_whole_deck). The model's figures are those of run ci-1224f to the last digit. All figures are from the
extracted cpfilter and the other cells' schematics, the agreement and gains from the model fitted to them.

### Sign-off run ci-1224f

Run ci-1224f is the whole `.ci/run` on a clean clone of commit 3ebf809, with an empty home folder and the shared
documents beside it. It took 138.4 minutes of wall time and 957 CPU minutes of its children on 8 cores of this machine (spec stage
117.7 minutes, faults 15.0), against 70.9 and 473.6 in run ci-1224e, past both the 75 minutes aimed at and the
120 that CI allows (ci_time in `signoff/pending`). It ended SIGNOFF OPEN, with every failing item on the pending
list, the faults 2 of 3 caught (the MN5 slip is pending) and the drawn filter's configuration passed. The early-feedback release, whose deck did not
change, took about 80 CPU minutes against 45.7, and the typical release started 34 minutes into the run.

The model bench now measures the detector-and-pump gain near lock: after calibration, one deck a code holds vctl
at the lock vtune and sweeps the feedback's lag from -30 to +30 ps, and the gain is the slope of net charge per
cycle within 10 ps of the zero. The bandwidth and phase-margin rows are computed with that gain. The bandwidth and
phase-margin figures of the earlier runs below took the static current and do not describe the locked loop.

| Figure | Limit | typical | slow | fast |
|---|---|---|---|---|
| Near-lock gain over static current at the 3 / 6 / 9 MHz codes | within 10 % (project row) | 2.77 / 3.76 / 3.04 (missed) | 2.70 / 2.66 / 2.57 (missed) | 4.18 / 6.15 / 5.08 (missed) |
| Unity-gain frequency at the 3 / 6 / 9 MHz codes (MHz), near-lock gain | within 25 % of the code | 6.64 / 16.23 / 20.84 (missed) | 6.05 / 11.81 / 17.61 (missed) | 8.33 / 20.99 / 27.30 (missed) |
| The same with the static current (MHz) | none | 2.89 / 5.72 / 8.48 | 2.83 / 5.58 / 8.33 | 2.72 / 5.39 / 7.95 |
| Phase margin at the 3 / 6 / 9 MHz codes (degrees), near-lock gain | 50 to 70 | 44.6 / 34.4 / 36.7 (missed) | 39.5 / 36.1 / 36.5 (missed) | 37.5 / 25.6 / 26.2 (missed) |
| The same with the static current (degrees) | none | 58.6 / 56.8 / 56.0 | 56.4 / 54.5 / 54.7 | 58.1 / 56.6 / 56.2 |
| Gain that fits the transistors' first reach of a 10 / 75 ps step, over the static current | none | none / 0.58 (the 10 ps step's error crossed back 1.71 ns after the step, inside the first period, so no gain fits) | 1.85 / 0.98 | 0.57 / 0.28 |
| Step agreement with the model, 75 ps step | at most 20 % | 31.6 % (missed) | 39.3 % (missed) | 202.1 % (missed) |

The step figures come from the whole deck at typical and from the two-run form's settling run at slow and fast,
at the logic's 9 MHz codes; at slow and fast the 75 ps step's baseline is now fitted on the errors before the
10 ps step, which moved the fast agreement from 175.2 to 202.1 %. At typical the 10 ps step's residual enters the 75 ps step's
three-error baseline, and the agreement moved from 21.85 to 31.6 %. All figures are from the extracted cpfilter and
the other cells' schematics, the gains and loop figures from the model fitted to them.

### Sign-off run ci-1224e

Run ci-1224e is the whole `.ci/run` on a clean clone of commit 5be2c29, with an empty home folder and the shared
documents beside it. It took 70.9 minutes of wall time and 473.6 CPU minutes of its children on 8 cores of this
machine (the sign-off's spec stage 62.1 minutes, its faults 5.6 minutes), against 111.7 and 798.5 in run
ci-1224b, and ended SIGNOFF OPEN: every failing item stands in `signoff/pending`, the faults were 3 of 3 caught
(the doubled MN5 in 297 s, the bank bit in 332 s, the logic slip in 139 s), the tests passed (628), and the
drawn filter's configuration passed (SIGNOFF PASS, under a minute). The cuts behind it are the deck cache, the
self-probing releases, the model's measurement at nice 0, the pump bench's held step, the feedback bench's
coarser step and confirmed upsets, and the controller's serial arithmetic (doc/failures.rst, sign-off time,
attempt 6). The typical loop bench took 107.2 CPU minutes and 61.9 minutes of wall time (45.7 and 42.8 CPU
minutes for its two whole-deck releases, the typical release starting 22.4 minutes into the run), the two-run
form 44.5 at slow and at fast, the flow 15.3 CPU minutes in 43.0 minutes of wall time at nice 10, and the
regulator 12.4 and 9.5 at -40 and 105 C.

The block figures came out as in run ci-1224b except where a bench changed: the pump bench's offsets moved by at
most 0.02 ps (20.96 / 22.22 / 19.26 ps worst at typical / slow / fast) and its excursions by under 0.02 mV, and
the feedback bench's recovery by about 0.001 periods at typical, fast and slow at -40 C, but at slow and at slow
and 105 C it read 1.456 in place of 1.552 periods, because at 8 points a cycle the ring states 1100, 1110 and
1111 resolved another way. The ring upsets now take 25 points a cycle again (commit after this run, not run
whole), and `signoff sim` of the feedback bench at slow then gave 1.5524 periods at slow and at 105 C and 1.5478
at -40 C, as in run ci-1224b, in 17.9 CPU minutes for the three points (run feedback-upset25-slow, schematic). The whole deck now holds the reference low until it has
placed it, so the typical release reads 672.3 ps of start error, 15.46 ps and 82.1 ppm over its last 20 cycles,
a step peak at 69.7 ns with 12.0 ps of overshoot and 21.85 % agreement, 20.87 mW and 4.92 mV of vdda ripple
(673.2 ps, 15.53 ps, 73.6 ppm, 21.78 %, 20.87 mW and 4.92 mV before), and the early-feedback release 727.7 ps,
27.04 ps and 88.8 ppm (726.5 ps, 26.91 ps and 92.0 ppm before). The model's figures and the logic's codes are
unchanged at every corner. All figures are from the extracted cpfilter and the other cells' schematics.

### Sign-off run ci-1224b

Run ci-1224b is the whole `.ci/run` on a clean clone of commit 5248c53, with an empty home folder and the shared
documents beside it, every bench point started at once under the nice levels of doc/failures.rst (sign-off time,
attempt 4). It took 111.7 minutes of wall time and 798.5 CPU minutes of its children on 8 cores of this machine
(the sign-off's spec stage 89.2 minutes, its faults 20.2 minutes), against 125.2 and 806 in run ci-1223, and
ended SIGNOFF OPEN: every failing item stands in `signoff/pending`, the faults were 3 of 3 caught, and the drawn
filter's configuration passed (SIGNOFF PASS, under a minute). It is inside CI's 120 minutes and not inside the
75 that the sign-off time row asks (`ci_time` in `signoff/pending`). Every figure of the table below came out
again to its printed digits, with two changes: the regulator's rejection at slow and -40 C now has its value,
33.84 dB (34.93 dB at 105 C), and the divider's margin over the top frequency reads 20 % at every corner and
temperature, the search's last step. In this run the typical loop bench took 132.9 CPU minutes and 68.0 minutes
of wall time (44.8 and 45.9 CPU minutes for its two whole-deck releases), the two-run form 49.5 at slow and 55.2
at fast, the regulator 12.3 and 9.4 at -40 and 105 C, each duty point 0.50 to 0.58, and the flow 52.0 CPU
minutes in 70.8 minutes of wall time at nice 10. The spec stage's last 10 minutes ran the pump bench at fast
alone, two decks at a time. Later commits run the pump bench four decks at a time at nice 15, the flow at nice 5
with a 150-minute time-out and the model bench six decks at a time, and the whole run has not been made on
them. `signoff sim` of the pump bench at typical with four decks at once and of the model bench at typical with
six gave the figures of run ci-1224b to their printed digits (runs pump4-1224-typical and model6-1224-typical,
extracted cpfilter).

### Sign-off run ci-1223

Run ci-1223 is the whole `.ci/run` on a clean clone of commit 6b1acdc, with an empty home folder and the shared
documents beside it, the first on the extracted cpfilter. It took 125.2 minutes of wall time and 806 CPU minutes of
its children on 8 cores of this machine (the sign-off's spec stage 102.9 minutes, its faults 19.0 minutes), and
ended SIGNOFF FAIL. The drawn filter's configuration passed (SIGNOFF PASS, the planted slip caught), and in
pll's every failing item was on the pending list but one: the regulator bench at slow and -40 C ran at nice 19
behind the lock runs and was stopped by its own 90-minute time-out before it finished, so regulator_rejection had
no value there (34.93 dB at 105 C). Its faults were 3 of 3 caught. Later commits give the block benches
150-minute time-outs, correct five project rows' descriptions to the extracted cpfilter and let the datasheet's
table generator name the extracted cell (with its test); none changes a figure, and the whole run has not been
made on them. Every bench that lists cpfilter simulates its extraction, the
other cells are schematics, and the model rows come from the model fitted to those benches, at typical / slow /
fast. The logic's calibration chose band 8, vbcode 38 and wcode 4 for the 9 MHz code at typical, band 5, vbcode 37
and wcode 7 at slow, and band 12, vbcode 38 and wcode 1 at fast.

| Figure | Limit | typical | slow | fast |
|---|---|---|---|---|
| Lowest and highest oscillator frequency in the window (GHz) | at most 6.15, at least 6.45 | 5.612, 6.539 | 5.513, 6.497 | 5.779, 6.685 |
| Least band overlap (%) | at least 50 | 67.3 | 66.2 | 65.2 |
| Local Kvco (MHz/V) and its ratio | 160 to 240, at most 1.3 (project rows) | 182 to 215, 1.179 | 169 to 211, 1.245 | 161 to 240, 1.489 (missed) |
| Least start ratio over the bands used, at -40 / 105 C | at least 2 (project row) | 3.12 / 2.50 | 3.03 / 2.38 | 3.26 / 2.64 |
| Tank common mode and tail drain while oscillating, at -40 / 105 C (V) | none | 0.416, 0.107 / 0.566, 0.215 | 0.493, 0.152 / 0.583, 0.228 | 0.430, 0.113 / 0.653, 0.285 |
| Divider margin over the top frequency (%), recovery (periods) | at least 5, at most 2 | 40, 1.46 | 20, 1.55 (20 and 1.55 at -40 and at 105 C) | 40, 1.44 |
| Static offset, worst of 0.55, 0.65, 0.75 V (ps), extraction | 5 at typical, 10 (project rows) | 20.96 (missed) | 22.21 (missed) | 19.26 (missed) |
| Pump bench offset at vbcode 47 and the 0.65 V preset, beside the loop bench's mean error (ps) | within 3 ps of each other (review W11) | -18.06 against -23.07 (early-feedback release, vbcode 47) and -13.15 (release at vbcode 38) (missed) | | |
| Departure of the charge per ps from a line over -30 to +30 ps at 0.65 V (%), extraction | at most 10 (project row) | not read (missed) | 18.6 (missed) | not read (missed) |
| First detector pulse after release, feedback 2 ns ahead and behind, N = 31 and 32 | all four right (project row) | right | right | right |
| Settled tank after its 10 to 14 ns read (ppm), fitted time constant (ns) | none | 5072, 259 | 4302, 203 | -2261, 250 |
| Bandwidth error (%), phase margin (degrees) | at most 25, 50 to 70 | 5.76, 56.0 to 58.6 | 7.50, 54.5 to 56.4 | 11.65, 56.2 to 58.1 |
| Release: start error, worst error and frequency error of the last 20 cycles | at least 500 ps, at most 25 ps and 100 ppm | 673 ps, 15.5 ps, 73.6 ppm | 674 ps, 9.23 ps, 9.6 ppm | 674 ps, 8.94 ps, 10.8 ppm |
| Early-feedback release, feedback 727 ps ahead | the same rows (project rows) | 727 ps, 26.9 ps (missed), 92.0 ppm | | |
| Power and vdda ripple in lock | at most 36 mW, at most 5 mV (project row) | 20.9 mW, 4.92 mV | | |
| Count error and correction sign, ten transistor cycles started in lock | 0 and right (project rows) | | 0, right | 0, right |
| Step agreement with the model (first peak, transistors against model) | at most 20 % | 21.8 % (69.7 against 55.4 ns, missed) | 40.2 % (48.8 against 54.6 ns, missed) | 175.2 % (116.8 against 59.3 ns, missed) |

The typical column of the release rows is the whole deck, and the slow and fast columns the two-run form's
settling run on fitted stand-ins of the oscillator and dividers. On the extraction the pump's static offset is
-16 to -22 ps with one sign at every corner, against -7 to +24 ps on the schematic, and the early-feedback release
settles about a mean error of -23.1 ps, just over the 25 ps row over its last 20 cycles (doc/failures.rst, pump
offset and linearity on the extraction). The typical whole deck took 62.5 minutes of wall time in this run.

The plots in doc/plots come from this tree. tuning_typical.png is `make tuning` at typical (run
tune-1223-typical, schematic), lock_transient.png shows vtune and the phase error of the release and the
early-feedback release of run ci-1223 at typical (extracted cpfilter), drawn by `scripts/plot_lock.py` from that
run's loop folder, vtune thinned to one point a nanosecond, and phase_noise_slow.png is the jitter estimate's
phase noise by source from that run's model bench at slow (extracted cpfilter, estimate).

### Sign-off time

Every ngspice run of the benches and the model waits for a slot of one simulator pool for the machine
(sim/cores.py): at most as many runs as the machine has cores, and 4 more for runs below nice 5, the lock chains,
served in the order of their nice level and then of their arrival. A slot is an exclusive lock on a file in
`$TMPDIR/pll-cores-UID` (`PLL_CORES_DIR` and `PLL_CORES` set another folder and count), so the kernel frees it
when its holder ends. Sign-off still starts every bench point at once (56 slots), since it starts points in the
order of the locked rows; the pool, not the scheduler, then decides which simulation runs. Without it about
ninety simulations shared the 8 cores and each took up to about twice its CPU time alone (doc/failures.rst,
sign-off time, attempt 8).

The table gives the CPU minutes of each bench's processes in run ci-1225e, read from the process table every 3
seconds during the run (the loop bench's own cpu_minutes figure agrees within a minute). The model and loop
benches share the model's decks through the deck cache (below), so they are counted together.

| Bench | Points in a sign-off (faults) | CPU minutes in run ci-1225e, typical / slow / fast |
|---|---|---|
| model and loop | 3 and 3 (3) | 69.7 / 68.0 / 60.4, the jitter estimate at slow included; settling runs 7.8 / 7.2 / 8.4 and transistor runs 14.1 (twenty cycles) / 8.6 / 9.3 of them; the planted MN5 slip 31.4 for its three corners |
| pump | 3 | 9.3 / 9.0 / 10.7 |
| feedback | 4 | 6.4 / 13.2 (105 and -40 C) / 7.4 |
| vco | 3 (3) | 4.1 / 3.1 / 5.3; the planted bank fault 9.7 for its three corners |
| vco_tuning | 3 | 11.0 / 9.5 / 13.9 |
| vco_start | 6 | 4.3 / 3.8 / 4.7, both temperature ends |
| ldo | 2 | 22.2 at slow, both temperature ends |
| duty | 23 | 9.2 for typical and its 20 samples / 0.4 / 0.4 |
| spur | 1 | 10.5 at slow |
| logic | 1 (1) | 2.7, and 2.2 with the planted logic fault |
| flow and the rest | 1 | 34.9: the flow on two threads, netlists, tests, layout, extraction and the benches' own Python |

Run ci-1225e took 61.4 minutes of wall time and 452.2 CPU minutes. The lock chains of model, calibration, fit,
settling run and transistor run end about 37 minutes into the spec stage, at typical last; the block benches at
nice 19 then fill the cores for 13 minutes more, the feedback bench the last of them. The cpfilter configuration
takes under a minute.

The model's decks go through a deck cache in build/deck-cache (model/deck_cache.py). A deck's key is a digest
of its text, the content of every file it includes other than the netlist, the size and date of the kit
libraries that those files name, the ngspice version, and, from the netlist, only the subcircuits that the deck
reaches and the lines outside any subcircuit. The first run of a deck holds a lock on its key, and a second run
of the same deck waits for it and then takes its log and output files. So the loop bench at each corner reuses
the model bench's measurement instead of running it again, and a planted fault, whose copy of the tree carries
the spec stage's build folder, reruns only the decks that reach the cell it changes or whose text follows a
changed figure (for the doubled MN5 in cpfilter, the filter decks, the replica oscillator's decks, whose run
length follows the pump current, and at slow the jitter estimate's decks on the filter). A run that failed is
never kept, and an entry with a file missing or of the wrong size counts as absent, so a copy of the tree that
left out large files reruns those decks. A subcircuit that an included file defines as well (the loop bench
appends the coil and the top level to its netlist) enters by that file's content, and comments outside the
subcircuits do not count. `make clean` empties it.

### Sign-off run ci-1222d, schematic cpfilter

Run ci-1222d is the whole `.ci/run` on a clean clone of commit 299bf29, with an empty home folder and the
shared documents beside it. Later commits change documents, pending rows, the priority of the two-run form and
the number of the model bench's decks at once, none of which moves a figure. It took 90.5 minutes of wall time and
587 CPU minutes of its children on 8 cores of this machine (the sign-off's spec stage 73.1 minutes, its faults
16.1 minutes), against 113.5 and 765 for run ci-1222b on the tree before the settle fit and the bench time
cuts. Its verdict was SIGNOFF FAIL on two pending rows whose items it found met, lock_typical_phase and
lock_phase; those rows are gone from `signoff/pending`, and every other failing item stands there with the
figure below. Run ci-1222e, the same `.ci/run` on a clean clone of commit 877abd6 (those rows removed, the
two-run form at nice 10, the model bench at four decks), gave every figure below again and the verdict SIGNOFF
OPEN, every failing item on the pending list and the faults 3 of 3 caught, in 88.4 minutes of wall time and 660
CPU minutes (spec stage 70.1 minutes, faults 17.0). Every figure is from the schematics (the model rows from the
model), at typical / slow / fast.

| Figure | Limit | typical | slow | fast |
|---|---|---|---|---|
| Lowest and highest oscillator frequency in the window (GHz) | at most 6.15, at least 6.45 | 5.622, 6.558 | 5.521, 6.517 | 5.755, 6.642 |
| Least band overlap (%) | at least 50 | 66.9 | 64.6 | 67.0 |
| Local Kvco (MHz/V) and its ratio | 160 to 240, at most 1.3 (project rows) | 182 to 224, 1.23 | 173 to 213, 1.23 | 179 to 232, 1.2999 |
| Least start ratio over the bands used, at -40 / 105 C | at least 2 (project row) | 3.12 / 2.50 | 3.03 / 2.38 | 3.26 / 2.64 |
| Tank common mode and tail drain while oscillating, at -40 / 105 C (V) | none | 0.468, 0.133 / 0.555, 0.207 | 0.478, 0.143 / 0.549, 0.203 | 0.489, 0.145 / 0.625, 0.261 |
| Divider margin over the top frequency (%), recovery (periods) | at least 5, at most 2 | 40, 1.46 | 20, 1.55 (20 and 1.55 at -40 and at 105 C) | 40, 1.44 |
| Static offset, worst of 0.55, 0.65, 0.75 V (ps) | 5 at typical, 10 (project rows) | 7.43 (missed) | 23.95 (missed) | 14.40 (missed) |
| Pump bench offset at vbcode 47 and the 0.65 V preset, beside the loop bench's mean error (ps) | within 3 ps of each other (review W11) | -4.26 against -10.16 (early-feedback release, vbcode 47) and +6.29 (release at vbcode 38, on the step's tail) (missed) | | |
| Departure of the charge per ps from a line over -30 to +30 ps at 0.65 V (%) | at most 10 (project row) | 17.9 (missed) | 9.7 | 33.3 (missed) |
| First detector pulse after release, feedback 2 ns ahead and behind, N = 31 and 32 | all four right (project row) | right | right | right |
| Settled tank over its 10 to 14 ns read (ppm), fitted time constant (ns) | none | 3065, 301 | 2421, 137 | 220, 319 |
| Bandwidth error (%), phase margin (degrees) | at most 25, 50 to 70 | 4.61, 60.5 to 64.4 | 3.25, 60.0 to 63.6 | 7.40, 60.3 to 63.5 |
| Release: start error, worst error and frequency error of the last 20 cycles | at least 500 ps, at most 25 ps and 100 ppm | 673 ps, 12.0 ps, 212 ppm (missed) | 674 ps, 23.97 ps, 47.7 ppm | 674 ps, 8.79 ps, 45.4 ppm |
| Early-feedback release, feedback 700 ps ahead | the same rows (project rows) | 727 ps, 11.6 ps, 80.7 ppm | | |
| Power and vdda ripple in lock | at most 36 mW, at most 5 mV (project row) | 20.8 mW, 2.86 mV | | |
| Count error and correction sign, ten transistor cycles started in lock | 0 and right (project rows) | | 0, wrong (missed) | 0, right |
| Step agreement with the model (first peak, transistors against model) | at most 20 % | 80.8 % (110.5 against 59.1 ns, missed) | 52.2 % (116.8 against 55.9 ns, missed) | 48.2 % (117.3 against 60.7 ns, missed) |

The settled tank's figures are the model bench's of the same run. With the settled tank fitted rather than
read at 600 ns, the
model's tuning table at typical rose by about 320 ppm and the logic chose band 8, vbcode 38 and wcode 4 for
the 9 MHz code there (band 7, vbcode 37 before); it chose band 5, vbcode 37 and wcode 7 at slow, and band 12,
vbcode 39 and wcode 1 at fast, as before. The typical and slow/fast columns of the release rows come from
different forms: the whole deck at typical, and at slow and fast the two-run form's settling run on fitted
stand-ins of the oscillator and dividers. At typical the release undershot to -91 ps and was still 48 ps off
when the step came, and over the last 20 cycles it was on the step's tail, within 12 ps but moving by about 1
ps a cycle. The transistor loop's step peaks about twice as late as the model's at every corner, because the
up pump delivers well under its dc current per picosecond of offset (doc/failures.rst, up pump's pulsed charge
below its dc current).

The plots in doc/plots come from this tree. tuning_typical.png is `make tuning` at typical (run
tune-1222b-typical, schematic), and lock_transient.png shows vtune and the phase error of the release and the
early-feedback release of run ci-1222d at typical (schematic), drawn by `scripts/plot_lock.py` from that run's
loop folder, vtune thinned to one point a nanosecond.

### Drawn filter

cpfilter is drawn by `layout/cpfilter.tcl`, a Magic script that places the kit's generated devices from the
schematic's netlist in rows and wires every terminal through a via stack to one Metal3 track a net in its row's
channel and one Metal4 line a net, placed at the median of its terminals. The pump's up and dn units and the
dummy branch are interleaved, the filter device, its replica and the gmcosc copy sit side by side with their
switches, C1 is 41 units of C2's size in one array of 7 by 6 round C2 above the core, the pump and the core have
p+ guard rings, and the reservoirs lie at the top edge. C1's bottom plates are on vctl, so x carries only top
plates. Every port and inner net is labelled in the top cell. signoff/cpfilter.toml (kind analog) holds it:
SIGNOFF PASS with DRC clean in the kit's KLayout deck, LVS matched by netgen, the extraction, the row and the
planted slip caught (run layout2-v8, 2.2 CPU minutes).

| Figure | Limit | typical | slow | fast |
|---|---|---|---|---|
| DRC errors, LVS | 0, match | 0, match | | |
| Area, wiring capacitance | none | 416,194 um2, 8640 fF | | |
| Icp times R_eff at the 9 MHz code, extraction (schematic) | 7.9 to 9.7 V (project row) | 9.00 (8.79) V | 9.09 (8.88) V | 8.99 (8.77) V |
| Core's first pole at the 9 MHz code, extraction (schematic) | none | 44.0 (86.8) MHz | 25.1 (49.5) MHz | 71.1 (142.5) MHz |
| Wiring on x and vctl | about 40 and 100 fF planned | 134.5 and 291.9 fF, of which about 80 and 101 fF inside the MIM units | | |

Magic extracts every finger as a transistor of its own, 2755 against the schematic's 204, so
`layout/merge_parallel.py` folds the fingers of each device back into one instance with m fingers and keeps
every wire capacitance, and pll.toml names that netlist as cpfilter's extraction (doc/failures.rst, extraction
simulated finger by finger). The wiring on x lowers the core's first pole by about half, which costs the model
about 6 degrees of phase margin at slow (54.5 to 56.6 degrees on the first layout pass, run main-model-slow-x).
doc/plots/cpfilter_layout.png is the drawn cell (`make layout-plot`, KLayout).

### Logic flow

The flow bench takes pll_ctrl through the stock OpenROAD flow of the kit's platform in run flow-bench
(`make flow`, routed layout with OpenRCX parasitics, 10.0 minutes of wall time and 17.4 CPU minutes on two
threads). The controller works out its gain, zero and tracking products one bit a cycle and divides the
tracking limits out when the target or wcode changes, since it has thousands of clk100 cycles for each step,
and synthesis maps for area; this took it from 11,826 to 6,934 cells with the calibration's codes unchanged at
every corner and bandwidth and the logic bench's 223 checks passing. The serial arithmetic alone took the flow to
28.2 CPU minutes (run flow-bench-run1, 6,921 cells), and padding each cell by a site on either side in
placement took it to 17.4 (run flow-bench). The constraints time clk100 at 10 ns, fbq at 16 ns and zclk at 20 ns, bound the Gray counts into
their synchronisers by one clk100 period, and cut the counters' reset release, win_lo, win_hi and rst_n, each of
which passes a two-flop synchroniser. The 5 % derate sits in the constraints, so every repair sees it.

| Figure | Limit | Value |
|---|---|---|
| Routing markers and antenna nets | 0 | 0 (the router repaired the 2 antenna violations of global routing) |
| Worst slack, setup and hold at the slow and fast libraries, 5 % derate | at least 0 | +0.105 ns (hold at fast); setup +1.730 ns and hold +0.247 ns at slow, setup +5.594 ns at fast |
| Cells, cell area, die | none | 6,934 cells, 95,835 um2, 497 by 497 um at 40 % utilisation |

### Extraction preview run pv-1223

Run pv-1223 is a set of `signoff sim` runs of the loop, pump, model, spur, vco, vco_start, feedback, duty and
ldo benches on a clean clone of commit 96774fa, on 8 cores of this machine with the benches side by side, every
bench that lists cpfilter on its extraction. The model and spur benches at slow were run again with the impulse
sensitivity window of commit 13d91f9, after the first model run at slow stopped on it (doc/failures.rst, impulse
sensitivity window one crossing short). Run ci-1223 gave the same figures, which stand in its table above, and
the pending rows name this run.

The typical whole deck took 78.4 minutes of wall time, and the bench 139 CPU minutes with its two whole-deck
releases side by side. On the extraction the pump's static offset is -16 to -22 ps with one sign at every corner,
and the early-feedback release settles about a mean error of -23.1 ps (doc/failures.rst, pump offset and
linearity on the extraction). With the wiring on pu and pd, or on vwp and vdrv, removed from the extraction,
the offset at typical stays within 3 ps of these figures (pump bench, runs pw-pupd and pw-wells), while with
every wiring capacitor removed it comes back to -4.7, -7.0 and -14.5 ps (run pw-nowire), so the wiring as a whole
carries most of it, spread over many nets (doc/failures.rst, pump offset carried by the wiring as a whole).

### Regulator rejection, duty cycle, spur and jitter

| Figure | Limit | typical | slow | fast | Run, source |
|---|---|---|---|---|---|
| Regulator rejection at 1 MHz, oscillator as load | at least 30 dB at slow, -40 and 105 C | | 33.84 dB at -40 C, 34.93 dB at 105 C | | ldo bench, run pv-1223, schematic |
| Output duty cycle | 48 to 52 % | 50.005 % | 49.996 % | 49.996 % | duty bench, run pv-1223, schematic |
| Output duty cycle, 20 mismatch samples | 48 to 52 % | 49.29 to 50.36 % over 20 | | | the same run, schematic |
| Reference spur on the 3.2 GHz output, 200 MHz ripple on vtune | at most -42 dBc at slow, extraction | | -68.68 dBc, 1.457 mV over the last 10 cycles (-67.70 dBc, 1.631 mV over the 10 before; the bench's settling check fails) | | spur bench, run pv-1223, extraction |
| Integrated jitter, 10 kHz to 100 MHz, 6 MHz code (oscillator, pump, filter, reference) | at most 1.5 ps at slow, extraction | | 0.525 ps (0.469, 0.197, 0.103, 0.075) | | model bench, run pv-1223, extraction, estimate |

Sign-off holds the mismatch samples at typical. The oscillator's common-mode amplifier now shares one tail
between its pair (cells, vco), and every sample oscillates; with the earlier split tail 5 of 20 samples lost the
tank (doc/failures.rst, common-mode loop offset under mismatch). The spur bench loads vtune with the pump bench's
0.24 pF MIM in place of the varactors (slow's 0.229 pF gave -69.00 dBc on the schematic, run spur-slow-var). The
jitter is an estimate from simulated impulse sensitivity and device noise, described in doc/jitter.rst;
doc/plots/phase_noise_slow.png shows its phase noise by source (run ci-1223, extracted cpfilter).

### Earlier runs

The figures below come from single benches and earlier sign-off runs, each named in its row. "signoff" is `signoff run signoff/pll.toml` (the bench named), and
"sizing bench" is the cell's own deck in `benches/`, run with `scripts/sim` at the corner named. Run ci-1221d is
the whole `.ci/run` on a clean clone of this tree before its last documentation changes, ci-1221c the same on
the tree before the dummy buffer's load pair went from 48 to 64 um (64.7 minutes on 8 cores), and ci-1221 one
on an earlier tree (before the window comparators, the range bit and the pump's reservoirs). The verify_*, k1-*, s1-*, s2-*, m1-*, klu-*, typ-1221, gain-1221 (`make gain-table`) and nohalf-*
runs are single benches of `signoff sim` at the corners named: s1-* and s2-* before the range bit, m1-* and
klu-slow with the model's half-period sampling delay, and typ-1221, gain-1221 and nohalf-* on this tree. window5-modeltry is the model's window deck run alone. div-typical, div-slow and div-fast are `make feedback` on
this tree's divider, div-slow-cold the same at slow and -40 C, logic-div and logic-fix are `make logic` on this tree before and after the wcode check was mended, heat-oldrelease and heat-trackfree the case heating_no_recalibration alone with the earlier release order and with a tracker left running out of lock, mdl-div
the model bench's divider decks run alone at typical and slow, op-div a transient of the prescaler alone at slow
for its bias and tail nodes, div-slow-bcs the feedback bench at slow with bcs passives, bcs55-div a
prototype of the two cells there with 54.9 uA of bias, and crossings-div and sfp-div the divider's
sizing decks at the crossings (doc/crossings.rst). fb2-typical, fb2-slow and fb2-slow-bcs are the feedback bench on the bias cell and regulator with the detector and fbdiv4 on fb, run as `make feedback` runs it (with PASSIVES=bcs for the last), while its count decks still held the regulator and had no node shunt. fb3-typical, fb3-slow, fb3-fast, fb3-slow-cold and fb3-slow-bcs are the bench in its present form, at slow and -40 C and at slow with bcs passives for the last two. fb3-typical, fb3-slow and fb3-slow-bcs give every figure of the fb2 runs to five significant digits. diag-bcs is one ring-upset deck of fb2-slow-bcs rerun with the prescaler's nodes saved, and diag-op the operating points of the two decks that failed there, rerun with the node shunt. The whole-deck, model and sign-off runs above predate the new
divider. The pump-1222-* runs are the pump bench (`make pump`) on this tree
before the detector's precharge devices went from 1 to 2 um, which changes only its release, and release-1222-*
rerun the four release cases on that tree. pump-rst-typical, -slow and -fast are the pump bench after the reset
copy's inverters were skewed and the counters' feedback stage went to 12/6 um (at fast only its six static runs
were finished), rel-rst-fast its four release cases alone at fast, cnt-rst-slow the counters' bench at slow, and
rst-1222-* the detector bench with the loop's input edges, used to size both changes. held-1222-typical is the former pump bench, with vtune
held, on the new detector, and oldpfd-1222-typical the present bench on the old detector. pump-lv-typical (`signoff sim`) and pump-lv-slow (`make pump`) are the pump bench with the linearity sweep read at 0.65 V, both stopped in their release runs, and pump-lv-fast its static and sweep runs alone at fast, pumpq-1222-fast the bench's static pair at the 0.65 V preset alone at fast, and pump-c-typical an earlier form of the sweep, stopped after it. steer-1222-* are the bench's deck at zero offset with the switch currents saved, cpf-1222-* the cpfilter sizing bench at the corner named, and steer-1222-i8-*, steer-1222-g3-* and cpf-1222-w2-* the same on driver and mirror variants kept out of the tree. char-1222-*, proto-1222-*, asym-1222-* and idc-1222-typical are analysis decks at the
corners named, kept out of the tree.
The w3-* runs are on the prescaler with the replica-held swing: w3-fb-slow is `signoff sim` of the feedback
bench at slow at 105 and -40 C, w3-fb-typical and w3-fb-fast the same bench at typical and fast,
w3-fb-slow-bcs the feedback bench by `make feedback` at slow with bcs passives, w3-crossings the prescaler and
counters sizing decks at the crossings, and w3b-* the prescaler's sizing deck with the headroom nodes printed.
Runs op-div, crossings-div, sfp-div, bcs55-div, div-slow-bcs and the div-* runs predate it.
core2-typical, -slow and -fast are `make vco` on this tree, st-* the vco_start bench at the corner and temperature named, and eb-* its every-band start-up mode (`benches/vco.py --every-band`) at the crossings. Run lb-typ-1222 is the loop bench at typical run alone with `--jobs 2`, lb-typ-1222b the same on the tree with the new divider, detector and oscillator core but without the model (early-feedback release and release at the preset codes),
lc-fast-1222 the loop bench at fast with at most two ngspice runs at once, and m-typ-1222 the model bench at typical with its decks one at a time, all three on the cells before the new divider, detector and oscillator core.
m-typ-1222d, fb-typ-1222d and pump-typ-1222d are `signoff sim` of the model, feedback and pump benches at typical, and ls-slow-1222d of the loop bench at slow, on the circuits of sign-off run ci-1222c; pump4-typ-1222d is the pump bench there with its time step raised from 2 to 4 ps, which moved no figure by more than 0.02 ps or 0.06 % at typical (slow and fast were not rerun at 2 ps on this tree; against run ci-1222b their offsets moved by at most 0.05 ps and their gain errors by at most 0.2 points in run ci-1222d), and fb25-typ-1222d the feedback bench with 25 points a cycle against 50 in fb-typ-1222d, which gave the same margins and recovery periods within 0.0001 at typical and at -40 and 105 C (slow and fast compared only against run ci-1222b, recovery within 0.01 periods).
The factor-* runs are short decks at slow (schematic, vbcode 37, wcode 7) on a bench copy of cpfilter with the pump's switch currents sensed through 0 V sources: factor-pumpq the net charge per cycle at fixed offsets with vctl free, factor-closed detector, pump and filter in a closed loop around a linear oscillator, factor-linear the model's linear loop at scaled pump currents, cascode-pulse the same charge decks on up-path variants and cascode-dc their up source's headroom with vctl held, kept out of the tree.

| Figure | Limit | Value | Run | Source |
|---|---|---|---|---|
| Lowest oscillator frequency in the window | at most 6.15 GHz | 5.59 / 5.49 / 5.73 GHz (typical / slow / fast) | vco bench on the bias and ldo cells, vdda trimmed, core2-typical, -slow, -fast (`make vco`) | schematic |
| Highest oscillator frequency in the window | at least 6.45 GHz | 6.51 / 6.46 / 6.60 GHz | vco bench, core2-* | schematic |
| Least band overlap over 6.15 to 6.45 GHz | at least 50 % | 66.9 / 64.8 / 67.2 % | vco bench, core2-* | schematic |
| Local Kvco over 0.50 to 0.80 V, bands reaching 6.15 to 6.45 GHz (magnitude, the frequency falls with vtune) | 160 to 240 MHz/V, ratio at most 1.3 (project rows) | 178 to 217 (1.22) / 175 to 211 (1.21) / 178 to 230 (1.29) MHz/V over 23 / 19 / 25 bands; 190 to 242 (1.27) over 20 bands at slow and -40 C, a crossing outside CI | vco bench, core2-*, core2-slow-m40 | schematic |
| Least start ratio over the bands used, -Re Y of the cell and its next stages over the coil's conductance | at least 2 at every corner and at -40 and 105 C (project row); 2.5 planned at slow and -40 C | 2.87 / 2.39 / 3.26 at the corners' own temperature, 3.11 and 2.49 at typical -40 and 105 C, 3.00 at slow -40 C, 2.65 at fast 105 C | vco_start bench (`benches/vco.py --start`), runs st-typical-27, st-slow-105, st-fast-m40, st-typical-m40, st-typical-105, st-slow-m40, st-fast-105 | schematic, small-signal |
| Least start ratio over all 64 bands | above 1 (project row) | 2.46 / 1.94 / 2.91, and 2.66, 2.14, 2.45, 2.39 at the other temperatures in the same order | vco_start bench, st-* | schematic, small-signal |
| Band 32 at vtune 0.8 V, slow and -40 C, start ratio | the failing case of review W5 (0.22 before) | 2.87 | vco_start bench, start-slow-m40 (before the bank retune) | schematic, small-signal |
| Tank common mode, tail drain and differential swing amplitude, worst band used, 2 to 4 ns after start | vdda/2 once the loop settles | 0.539 / 0.550 / 0.491 V, 0.188 / 0.203 / 0.145 V, 0.77 / 0.70 / 0.80 V; 0.478 V, 0.143 V and 0.73 V at slow and -40 C; 0.625 V, 0.260 V and 0.77 V at fast and 105 C | vco_start bench, st-* (vbp still at its quiescent value) | schematic |
| Bands that do not oscillate at a window end, all 64 bands | 0 | 0 at slow and -40 C, 0 at fast, 105 C and 1.14 V | every-band start-up (`benches/vco.py --every-band`), eb-slow-m40, eb-fast-105-v114 | schematic |
| Common-mode loop crossing and margin | below the coupling corner (about 5.5 MHz) | 0.9 MHz, about 80 degrees at typical | prototype deck opened at the amplifier's gate, cmloop-typical | schematic |
| Varactor load on vtune, tank running | none | 0.239 / 0.229 / 0.255 pF | model bench's varactor step against a run without it, m1-typical, -slow, -fast | schematic |
| Divider margin over the top frequency, tank drive, N = 31 and 32 | at least 5 % | 40 / 15 / 40 % over 6.626 / 6.573 / 6.688 GHz (40 % is the bench's last step) | feedback bench with a fixed 50 uA bias, runs w3-fb-typical, w3-fb-slow, w3-fb-fast | schematic |
| Divider margin at slow and -40 C | at least 5 % (project row) | 25 % over 6.546 GHz, recovery within 1.55 periods | feedback bench, run w3-fb-slow | schematic |
| Feedback divider delay, input edge to fb | none | 496 / 647 ps at typical / slow (397 ps at typical with the old divider, in the logic's parameter files), about 0.3 degrees of phase at 9 MHz | the model bench's divider decks run alone, run mdl-div | schematic |
| Divider recovery from the ring's states outside its count | at most 2 periods (project row) | 1.46 / 1.45 / 1.44 periods over 9 states | feedback bench with a fixed 50 uA bias, runs w3-fb-typical, w3-fb-slow, w3-fb-fast | schematic |
| Divider margin over the top frequency on the bias cell and regulator | at least 5 % | 40 / 15 / 40 % over 6.495 / 6.459 / 6.571 GHz (40 % is the bench's last step); at slow 7.427 GHz counts and 7.750 GHz gives no count for N = 31 | feedback bench on the bias cell and regulator, core before the swing replica, runs fb3-typical, fb3-slow, fb3-fast | schematic |
| Divider margin at slow and -40 C on the bias cell and regulator | at least 5 % (project row) | 25 % over 6.451 GHz (8.064 GHz counts, 8.386 GHz counts 30 for N = 31), recovery within 1.48 periods | feedback bench on the bias cell and regulator, core before the swing replica, run fb3-slow-cold | schematic |
| Divider at slow transistors with bcs passives, a crossing outside CI | margin at least 5 %, recovery at most 2 periods (project rows) | 10 % over 6.641 GHz on 55.9 uA from the bias cell; 5 of 9 ring states, those starting with mc high, give no fb edge in 6 periods (missed) | feedback bench on the bias cell, core before the swing replica, run fb3-slow-bcs | schematic |
| Phase error at release | at least 500 ps | 673 ps | loop bench, whole deck at the logic's 9 MHz codes (band 10, vbcode 35, wcode 4), run lb-typ-1222 (490 ns) | schematic |
| Worst phase error, last 20 cycles | at most 25 ps | 8.25 ps after the step (mean -5.96 ps), 13.3 ps in the 20 cycles before it | loop bench, lb-typ-1222 | schematic |
| Frequency error, last 20 cycles | at most 100 ppm | 63.6 ppm | loop bench, lb-typ-1222 | schematic |
| Supply power in lock | at most 36 mW | 18.3 mW | loop bench, lb-typ-1222 | schematic |
| Early-feedback release at typical: start, worst phase error and frequency error of the last 20 cycles | at least 500 ps, at most 25 ps and 100 ppm (project rows) | 727 ps, 199 ps and 1556 ppm on the new detector, corrected the right way and still settling from a +199 ps overshoot (727 ps, 2073 ps and 11844 ppm with a cycle slip on the old detector, lb-typ-1222) | loop bench, whole deck at vbcode 47, wcode 4 and the searched band (320 ns), lb-typ-1222b | schematic |
| Step agreement with the model, typical | at most 20 % | 23.9 % (first peak 50.5 ns against the model's 62.6 ns, overshoot 15.07 ps against 12.10 ps) | whole deck against the model at the same codes, lb-typ-1222 | schematic and model |
| Phase error at release, slow / fast | at least 500 ps | 674 / 674 ps | loop bench, two-run form, settling runs, sign-off run ci-1221d | schematic with fitted oscillator and dividers |
| Worst phase error, last 20 cycles, slow / fast | at most 25 ps | 9.2 / 1.1 ps | settling runs, ci-1221d | schematic with fitted oscillator and dividers |
| Frequency error, last 20 cycles, slow / fast | at most 100 ppm | 7.5 / 4.3 ppm | settling runs, ci-1221d | schematic with fitted oscillator and dividers |
| Step agreement with the model, slow / fast | at most 20 % | 12.1 / 70.9 % (first peak 40.5 / 36.5 ns against 45.4 / 62.4 ns, overshoot 10.64 / 8.86 ps against 11.64 / 12.33 ps; 70.96 % at fast in run lc-fast-1222) | settling runs against the model, ci-1221d and lc-fast-1222 | schematic with fitted oscillator and dividers, and model |
| Count error and correction sign over ten cycles in lock, slow / fast | 0 and right (project rows) | 11 and wrong (divider does not count, ci-1221d) / 0 and right: vtune up 84.2 mV across the first pump pulse against a -77.8 ps deviation, while over the ten cycles it fell 34.9 mV and the error went from -79.3 to -5.8 ps | ten cycles on transistors, ci-1221d at slow, run lc-fast-1222 at fast | schematic |
| vdda ripple in lock | at most 5 mV (project row) | 3.79 mV (3.4 mV in ci-1221d at vbcode 47, 6.8 mV in ci-1221 before the pump's own reservoirs, 22.9 mV before the third pump attempt, verify_A) | loop bench, lb-typ-1222 | schematic |
| Static offset of detector and pump in the loop's conditions, worst of the presets 0.55, 0.65, 0.75 V, detector's up on the pump's dn | 5 ps at typical, 10 ps at slow and fast (project rows) | 7.43 / 23.92 / 22.8 ps (-4.5, -4.3, -7.4 ps at typical; -15.8, -18.9, -22.8 ps at fast with vtune at 0.50, 0.58 and 0.67 V; 14.35 ps at fast in run pump-rst-fast; 16.86 / 21.08 / 24.90 ps before the shorter reset and the 12/6 um feedback stage, runs pump-1222-*) | pump bench, runs pump-lv-typical, -slow, -fast (fast: static and sweep runs only) | schematic |
| Offset at the loop's codes (vbcode 47, wcode 4) and the 0.65 V preset | beside the loop bench's mean_error_ps | -4.3 / +23.9 / -18.9 ps (-10.3 ps at fast in run pump-rst-fast, -12.7 / +20.7 / -19.5 ps in runs pump-1222-*) | pump bench, runs pump-lv-typical, -slow, -fast | schematic |
| Departure of the charge per ps from a line over -30 to +30 ps at 0.65 V | at most 10 % (project row) | 17.9 / 9.8 % at typical / slow with each point interpolated to 0.65 V; no figure at fast, where the +15 ps point reads at 0.49 and 0.58 V from its two presets (71.3 % read at the preset; 35.8 / 28.2 / 44.5 % read at the preset in runs pump-rst-*) | pump bench, runs pump-lv-typical, -slow, -fast | schematic |
| Detector's first pulse after release, feedback 2 ns ahead and behind, N = 31 and 32 | right sign in all four (project row) | 1 / 1 / 1 with the skewed reset copy (runs pump-rst-typical, -slow, and rel-rst-fast, the bench's four release cases alone at fast) | release runs of the pump bench | schematic |
| vctl excursion over one cycle at the static offset, worst preset | at most 30 mV (project stretch row) | 52.8 / 166.8 mV at typical / slow, fast not rerun (53.4 / 212.3 / 82.9 mV in runs pump-1222-*) | pump bench, runs pump-rst-typical, -slow | schematic |
| vdda movement on the pump bench | none | 3.0 / 2.8 mV at typical / slow (3.1 / 2.8 / 3.6 mV in runs pump-1222-*, 4.2 / 2.2 / 9.1 mV with vtune held in ci-1221d) | pump bench, runs pump-rst-typical, -slow | schematic |
| Detector reset overlap | chain delay plus about 30 ps (95 / 125 / 165 ps) | 123.7 / 175.4 / 84.7 ps (157 / 222 / 108 ps before, runs pump-1222-*) | pump bench, runs pump-rst-typical, -slow, -fast | schematic |
| Up source headroom at the 0.75 V preset | none | 72.9 / 53.5 mV at typical / slow (74.7 / 54.9 / 91.3 mV in runs pump-1222-*) | pump bench, runs pump-rst-typical, -slow | schematic |
| Phase margin read from the step's damping | within 5 degrees of the open-loop figure (stretch) | no figure: the step settles from above with no undershoot at the 3, 6 and 9 MHz codes | model bench, m-typ-1222 | model |
| Bandwidth error after trim | at most 25 % | 8.7 / 15.2 / 11.0 % (8.22 / 10.01 / 8.14 MHz at the 9 MHz code) | model bench, gain-1221 (typical), nohalf-slow, nohalf-fast | model |
| Phase margin after trim | 50 to 70 degrees | 61.0 to 64.4 / 57.5 to 60.3 / 60.5 to 63.2 degrees (spread 3.4 / 2.8 / 2.7 degrees) | model bench, gain-1221, nohalf-slow, nohalf-fast, loop delay of the divider alone | model |
| 3 MHz code with the range bit, Icp over gm against the 9 MHz code | toward 0 | 3.8 / 6.0 / 2.5 % high (21.4 / 31.0 / 15.4 % without it) | sizing bench cpfilter_hot_tb, runs hot-1221-typical, -slow, -fast | schematic |
| Logic bench failures and checks | 0 failures, at least 100 checks | 0 of 223, with rstb released one ready wait after vco_en | make logic, run logic-fix | model |
| Outputs unknown after reset | 0 | 0 | signoff sim, logic (Icarus) | RTL |
| vtune window thresholds, flag / clear, vdda 1.0 V | about 0.53 and 0.77 V | 0.519 / 0.539 V and 0.779 / 0.759 V at typical, slow, fast, slow -40 C and fast 105 C (0.781 V at slow -40 C) | sizing bench vwindow_tb | schematic |
| vtune window thresholds on the trimmed regulator at 6 mA | about 0.53 and 0.77 V | 0.521 / 0.541 and 0.782 / 0.762 V at typical, 0.524 / 0.544 and 0.786 / 0.766 V at slow, 0.514 / 0.534 and 0.772 / 0.752 V at fast | the model's window deck, window5-modeltry | schematic |
| Window comparator current, on | none | 5.1 / 4.5 / 5.7 uA from vdda, 3.6 / 2.1 / 5.9 uA from vdd | sizing bench vwindow_tb | schematic |
| Icp R_eff at the 3, 6 and 9 MHz codes | 3, 6, 9 V | 3.40, 5.91, 8.82 V | sizing bench cpfilter_tb, typical, first cut | schematic |
| vdda before trim, code 4, 6 mA | none | +0.34 / +4.23 / -6.23 % | sizing bench ldo_tb | schematic |
| vdda after trim, 6 mA | 1.0 V within 2 % | +0.34 / +0.84 / -0.95 % at codes 4 / 7 / 0; -0.26 % at slow and -40 C, -0.24 % at fast, 105 C and 1.14 V | sizing bench ldo_tb | schematic |
| vdda trim step | below about 1.5 % | 1.07 to 1.45 / 1.04 to 1.35 / 1.09 to 1.47 % | sizing bench ldo_tb | schematic |
| Pass device drop less vdsat, slow, 6 mA | at least 70 mV | -26.7 mV (131.6 less 158.3 mV) | sizing bench ldo_tb | schematic |
| Regulator phase margin at 6 / 1 mA | none | 71.3 / 58.6 degrees at typical | sizing bench ldo_tb | schematic |
| Regulator loop gain at 1 MHz, 6 mA | at least 32 dB | 32.6 dB at slow | sizing bench ldo_tb | schematic |
| Regulator rejection at 1 MHz, oscillator load | at least 30 dB | 35.9 dB at slow, 105 C (36.7 typical, 34.9 fast) on the earlier core; 35.3 dB at slow and -40 C on the coupled core | sizing bench ldo_vco_tb, the last in run ldo-vco-slow-m40 | schematic |
| Tank common mode after the common-mode loop has settled, 1.1 to 1.2 us, band 32 at vtune 0.65 V, slow and -40 C | vdda/2 | 0.505 V on a vdda of 0.999 V (vbp 0.472 V against 0.433 V at rest, tail drain 0.149 V, 0.79 V peak to peak a side) | sizing bench ldo_vco_tb, ldo-vco-slow-m40 | schematic |
| Output duty cycle, 20 seeds | 48 to 52 % | 49.23 to 50.87 % at slow | sizing bench div2_tb | schematic |

The model's bandwidth rests on the pump's dc current. Pulsed by the detector in lock at slow, the pump as
it stood before its third attempt gave only 0.24 fC per ps of phase offset against its 670 uA, because vctl
swung by 300 mV at each reset (doc/failures.rst), so the transistor loop ran slower than the model. The third
attempt cuts that swing to 60 to 85 mV.

The typical whole deck runs on ngspice's KLU solver. In run lb-typ-1222 (`benches/loop.py --jobs 2` with sign-off's
variables, typical, on the tree before the release was timed from a reference edge) the release with the step
took 33.1 CPU minutes of ngspice's own time for 490 ns and the early-feedback release 21.3 for 320 ns, and the bench 76.5
CPU minutes and 50.2 minutes of wall time: 1.8 for the band search, 11.6 more for the model with its decks one at
a time, 3.6 for the phase placement and 33.1 for the release, while the early-feedback release ran beside them. The model's
decks take 20.7 CPU minutes (run model-t), so with four at once in sign-off the bench is estimated at 40 to 45
minutes of wall time, about 10 more than in sign-off run ci-1221d (32.2), and the whole `.ci/run` at about 70
minutes on 8 cores against 57.6 before. Neither sign-off nor CI was run on this tree. The slow and fast corners
take the specification's two-run form. On the tree with the new divider, detector and oscillator core the bench ran without the model in 48.0 minutes of wall time (run lb-typ-1222b, 41.2 CPU minutes for the release and 26.5 for the early-feedback release), and at the preset codes the release had not settled by the step (doc/failures.rst).

## Use

Two commands set the project up and check it:

    make loop     # the typical lock run on transistors and its plot, doc/plots/lock_transient.png
    make check    # the measurement tests and `signoff run` on every configuration in signoff/

`make loop LOOP_ARGS="--jobs 2"` holds the loop bench to two ngspice runs at once. `make netlist` writes the cell netlists from the xschem sources into `build/xschem`. `make sim B=benches/vco_tb.sp
CORNER=slow` runs one sizing bench at one corner, `make vco` and `make feedback` run those benches outside
signoff, `make pump` and `make model` run the pump and model benches at one corner, `make logic` and `make lint`
run the logic's bench and its lint, `make crossings` runs each block's shortest sizing bench at the crossings of the ranges (doc/crossings.rst), `make tuning` plots the tuning curves, and `make loop-behavioural` closes the loop on the behavioural
stand-ins of `benches/behavioural`, which no signoff row reads. `make layout` draws cpfilter in Magic into
`build/layout` and writes its merged extraction, and `make layout-plot` renews doc/plots/cpfilter_layout.png.
`make flow` takes pll_ctrl through the stock OpenROAD flow into `build/flow`. `make spur` and
`make model MODEL_ARGS=--jitter-schematic` run the spur bench and the jitter estimate on the schematic's
cpfilter, outside signoff, whose own runs refuse it; their figures carry a `schematic_` prefix, and
`make phase-noise-plot` draws the phase noise by source from such a run. The Makefile's command benches
simulate the schematics, and only `signoff` simulates the extraction.

The project needs these tools on the machine: ngspice 45 with the OSDI models of the kit, xschem, Verilator, Icarus
Verilog, yosys with read_slang, Magic, netgen, KLayout with its Python module, OpenROAD with the OpenROAD flow
scripts in `/opt/orfs`, the IHP SG13G2
PDK under `$PDK_ROOT`, Python 3.11 with numpy (pytest and matplotlib are installed by `make deps`), and `signoff`,
the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is a sign-off. While rows
stand in `signoff/pending` the verdict is `SIGNOFF OPEN`, which is not a sign-off.

## Benches

| Bench | Kind | What it runs | Figures |
|---|---|---|---|
| vco | signoff command, every corner | the bank run from the bias and regulator cells at both window ends, a survey of four codes and then every band from one above to one below 6.15 to 6.45 GHz, with the coil, prescaler and div2 on the tank | fmin_ghz, fmax_ghz, overlap_min_pct, bands_dead |
| vco_tuning | signoff command, every corner | the same survey and band decks, simulated again in its own folder, and 0.05 V steps inside the window for the bands that reach 6.15 to 6.45 GHz | kvco_mhz_per_v, kvco_bands, kvco_min_mhz_per_v, kvco_max_mhz_per_v, kvco_ratio (magnitudes, the frequency falls with vtune), bands_stopped |
| vco_start | signoff command, every corner and at -40 and 105 C | the same circuit as vco, every band at both window ends: an .ac probe current into the tank and a lone copy of the coil, giving the start ratio at the tank's resonance; then the worst band used runs 4 ns and is read from 2 ns, before the common-mode loop has moved vbp. `benches/vco.py --start`, about 1.5 CPU minutes a run against 7 to 11 for the vco bench, so its rows carry `at`; outside signoff, `--every-band` runs both window ends of all 64 bands in transient (about 7 CPU minutes) | start_ratio_min (bands that resonate within 6.15 to 6.45 GHz), start_ratio_band, start_ratio_all_min (all 64 bands), start_bands, tank_swing_v, tank_cm_v, tail_v, vbn_v, vbp_v |
| feedback | signoff command, every corner | the oscillator at band 0 and vtune 0.8 V on the bias cell and the regulator at the corner's trim, with prescaler, counters, detector, fbdiv4, div2 and output buffer on the tank, for the tank's swing and the top frequency; then the prescaler and counters on the bias cell's current, with the detector (on a 200 MHz reference through 100 ohm) and fbdiv4 on fb, driven through 100 ohm with that swing at 1.00, 1.05, 1.10 and 1.20 times the top frequency for N = 31 and 32 (20 % is the search's last step), each started from its operating point with the loop bench's reset, and the ring's nine states outside its count at N = 31 started by .ic, at most two runs at once; the count runs take 8 points a cycle, and each upset, at 25 points a cycle, runs in ngspice's pipe mode, pausing every quarter period from its third and ending once three right periods in a row confirm its recovery (a ring that never recovers runs its six periods) | ftop_ghz, tank_amplitude_v, tank_common_v, vdda_v, prescaler_bias_ua, top_margin_pct, recovery_periods |
| loop | signoff command, every corner | the model and the logic's calibration (six decks at once, shared with the model bench through the deck cache), then the two-run form at the logic's codes: the oscillator fitted on eight transistor probes (all at once), a settling run on fitted stand-ins of the oscillator and dividers with transistor detector, pump, filter, bias and regulator, released with the reference 0.7 ns ahead, a 10 ps step 690 ns and the 75 ps step 800 ns after release, then ten cycles of the whole deck in lock, started from the settling run's state 650 ns after release, before its step, and twenty at typical, their reference placed on the feedback edges of a probe of the transistor oscillator and dividers run beside the settling run at the vtune where the fit gives 6.4 GHz; at typical also the early-feedback release, a settling run of 800 ns with the feedback edge 0.7 ns ahead of the reference and no step. The whole-deck releases at typical are `make loop` (`benches/loop.py --whole-deck`), outside sign-off | start_error_ps, final_error_ps, freq_error_ppm and settled_error_ps of the settling run; step_peak_ns, step_overshoot_ps, agreement_pct, step10_cross_ns, step10_peak_ns, model_step10_cross_ns, step10_gain_ratio, step75_cross_ns and step75_gain_ratio (the pump gain, in units of the static current, at which the linear loop first reaches each step when the transistors do); presettle_error_ps, probe_vtune_v and oscillator_at_vtune_ppm (the probe's frequency against 6.4 GHz), count_error, correction_sign_ok (vtune's move across the first pump pulse), lock_first_correction_mv; at typical supply_window_error_ps, and power_mw and vdda_ripple_mv only while it stays within 25 ps, over ten further cycles of the transistor run, lead_start_error_ps (negative when the feedback edge lags), lead_final_error_ps, lead_freq_error_ppm and lead_mean_error_ps; cpu_minutes |
| pump | signoff command, every corner | detector, pump and filter on the bias and regulator cells in the loop's conditions: the reference through 100 ohm loaded by refdiv2, the feedback through a copy of the counters' output stage loaded by fbdiv4, vtune free on C3, a 0.24 pF MIM for the varactor and the window comparators. Each run, with its step held to 4 ps from 0.3 ns before each rising reference edge and the release to 0.7 ns after and left to the truncation error at trtol=1 between, starts from a preset (0.55, 0.65 or 0.75 V), releases pump and detector as the logic does, and reads vtune's drift over three pairs of cycles from 27 to 57 ns, which is proportional to the net charge. Offsets are read at the detector's pins. Each offset of the linearity sweep runs from the 0.65 V preset and from the preset on the far side of 0.65 V, and its drift is interpolated in the read window's mean vtune to 0.65 V. Four short runs release the detector with the feedback 2 ns ahead and behind at the open-loop frequency of N = 31 and 32 | offset_*_ps, static_offset_ps, loop_codes_offset_ps, sweep_*_drift_uv (at 0.65 V), sweep_*_preset_drift_uv, sweep_*_vtune_v, gain_error_pct, gain_error_preset_pct (read at the preset), overlap_ps, release_*_sign, release_sign_ok, vtune_*_v, up_vsd_*_mv (the up source's source-drain voltage, read on nets), vdda_ripple_mv, subrail_ripple_mv |
| model | signoff command, every corner | at slow, on the extracted cpfilter only, the jitter estimate of doc/jitter.rst as well; pump, filter, tuning, replica oscillator and divider measured on the corner's cells (every tuning point scaled to the settled tank, whose frequency is fitted as one exponential to 150 to 300 ns of a 300 ns run at band 21 and 0.65 V, which runs beside the first decks), the parameter file, calibration in the logic's Verilator harness; after calibration, one deck a code of detector, pump and filter with vctl held at the lock vtune through 20 ohm and the feedback lagging by -30 to +30 ps in 5 ps steps, a cycle each after ten settling cycles, whose net charge per cycle gives the lock offset and the near-lock gain (the slope within 10 ps of that offset); the linear loop at the chosen codes with that gain, and beside it with the static current; the jitter estimate's noise decks run beside the near-lock decks; six decks at once, each kept in the deck cache (below) | osc_settle_ppm, osc_settle_tau_ns, bw_error_pct, pm_min_deg, pm_max_deg, pm_spread_deg, pm_step_error_deg (only where every code's step has an undershoot), budget terms, closed-loop -3 dB, pump_gain_ua_*, pump_static_ua_*, pump_gain_ratio_*, pump_lock_offset_ps_*, pump_gain_near_lock_error_pct, static_bw_mhz_*, static_pm_deg_*, static_bw_error_pct, static_pm_min_deg |
| logic | signoff command, no corners | pll_ctrl around the real-number models in Verilator, and the reset test in Icarus | failures, checks, unknown_outputs |
| flow | signoff command, no corners | pll_ctrl through the kit's stock OpenROAD flow (`flow/run.sh`) into build/flow: placed, clock tree, routed, OpenRCX extraction, then OpenSTA at the slow and fast libraries one at a time with a 5 % derate | violations (routing markers and antenna nets), worst_slack_ns, cells, area_um2 |
| ldo | signoff command, slow at -40 and 105 C | the bias cell, regulator and oscillator (band 32, vtune held at 0.65 of vdda by the filter's preset divider) with an nmos load mirrored from vb for the pump and filter at the 9 MHz code's current, 10 mV of ripple at 1 MHz on vdd through 0.1 ohm, the trim code nearest 1.0 V picked from operating points; a 1 MHz sine with offset and drift fitted to vdd and vdda over one ripple period | psrr_db, trim code, vdda, tank swing |
| duty | signoff command, every corner and 20 mismatch samples | the oscillator on band 8 from the bias cell and regulator, with the prescaler in reset on the tank, driving div2 and outbuf into 0.25 pF of MIM a side; 7 ns at 2 ps steps, 8 output periods read from 3 ns | duty_pct (the worse of the two edges' figures), period, swing |
| spur | signoff command, slow | detector, extracted cpfilter, bias and regulator in the pump bench's conditions: the static offset found in its own run, then 30 reference cycles in lock at that offset, the 200 MHz component of vtune over the last 10, and Kvco from two short oscillator runs at the locked vtune on the band that the logic's search picks; exits with an error on the schematic's cpfilter | spur_dbc on the 3.2 GHz output, vtune ripple, Kvco, the 100 MHz sideband |
| CELL_tb | sizing deck | one cell with a real source impedance and its next stage as load | cell figures |

The loop bench holds the counters in reset for the first 28 ns and releases the pump and the detector's pump_en
0.5 ns after the first reference edge at or after 45 ns, as the logic's clk100 flop does, so the detector takes
it cleanly on the next falling edge. The preset codes of the early-feedback release are vbcode 47 with wcode 4. Phase error is the feedback
edge minus the nearest reference edge at the detector's inputs, and the final figure is the worst over the last
20 reference cycles, which at typical follow the step. `--jobs 2` caps the bench at two ngspice runs at once and
runs the model's decks one at a time, for runs outside sign-off.

Four planted slips are sign-off's [[fault]] entries. Each is a patch under tests/faults that sign-off applies
to a copy of the tree, and each must fail an item that passes without it. The filter's schematic slip redraws
the layout from the patched schematic, because the model bench simulates the extraction.

| Patch | Slip | Row that fails |
|---|---|---|
| vco_bank_bit4_doubled.patch | bank bit 4 drawn with 32 units in place of 16 (overlap -444.6 % at slow on the coupled core, `make vco` on a patched copy, run fault-bit4-slow) | vco_band_overlap |
| model_mn5_doubled.patch | the core's vctl sink MN5 placed with twice its units, so a rises from 2.0 to 3.1 and the bandwidth falls by a third (37.3 % error at typical, run fault-mn5-t, model bench, schematic) | bandwidth_error |
| logic_lock_per_window.patch | the lock detector judges each window alone and forgets the carried count error | logic_failures |
| cpfilter_up_drain_open.patch | the up steering device MP8 drawn with no via stacks on its drains, so the up pump never reaches vctl (signoff/cpfilter.toml) | lvs |

## Cells

Leaf cells are xschem schematics in `design/`, netlisted by the build. `spice/pll_top.spice` connects them with the
coil model of `spice/coil.spice` (0.9 nH differential, Q of 10 at 6.3 GHz, 40 fF through 500 ohm to ground at each
end). Junction areas come from the kit's pre-layout estimate from w and ng, and estimated wire loads are kit
`cparasitic` capacitors.

| Cell | Supply | Ports |
|---|---|---|
| bias | vdd | en, vbcode[5:0], vb, vref, ibias[4:0] |
| ldo | vdd | en, vref, ibias, vref_trim[2:0], vdda |
| vco | vdda | en, vtune, band[5:0], tankp, tankn, ibias |
| prescaler | vdd | inp, inn, mc, out, rstb, ibias |
| counters | vdd | clk, nsel, mc, fb, rstb |
| pfd | vdd | ref, fb, pump_en, up, upb, dn, dnb |
| cpfilter | vdda | vb, wcode[2:0], range, up, upb, dn, dnb, pump_en, preset_en, preset_sel[1:0], vtune |
| vwindow | vdda (ladder), vdd | en, vtune, win_lo, win_hi |
| gmcosc | vdda | en, vb, wcode[2:0], range, zclk |
| div2 | vdd | inp, inn, outp, outn, ibias |
| outbuf | vdd | inp, inn, clkp, clkn, ibias |
| refdiv2 | vdd | ref, clk100 |
| fbdiv4 | vdd | fb, fbq |

Control inputs are CMOS levels of the vdd domain. Each ibias line sources 50 uA into a diode-connected nmos of its
consumer (0 ldo, 1 vco, 2 prescaler, 3 div2, 4 outbuf).

**bias.** A beta-multiplier reference with start-up sets 10 uA through vref over an rppd resistor, and pmos
mirrors give the five 50 uA lines. vref is the drop of a pmos diode plus a PTAT term whose resistor (57 um rppd)
cancels the diode's temperature slope, scaled to 0.601 V at typical by a 410 um rppd to ground. It still follows
the diode's threshold with process (+4.2 % at slow, -6.2 % at fast), which the regulator's trim takes out. V_B sits
on a replica of the filter unit at 2 uA and adds V_ov from a DAC of six binary-weighted rppd segments, each
bypassed by a 12 um transmission gate, carrying 2 uA. Codes 3, 24 and 46 give V_ov of 0.12, 0.24 and 0.36 V at
typical (steps of 5.6 mV from 0.10 to 0.45 V).

**ldo.** A five-transistor error amplifier (400 uA tail) drives a 6000/0.13 um pmos pass device, with an rppd
divider and 5.4 pF of MIM at the output. The lower leg of the divider holds three binary rppd segments (940, 1880
and 3760 ohm), each bypassed by a 20/0.13 um nmos switch, so vref_trim moves vdda in steps of 1.0 to 1.5 % over
+5.6 to -3.3 % (a higher code lowers vdda, code 4 is the untrimmed point). The reference is filtered by 100 kohm
and 20 pF. At 6 mA the loop gain at 1 MHz is 36.8 dB at typical and 32.6 dB at slow, with 71 and 75 degrees of
margin. The benches run the part trimmed at each corner, codes 4, 7 and 0 at typical, slow and fast
(`model/trim.py`, picked by the ldo sizing bench at 6 mA).

**vco.** A complementary cross-coupled gm cell (180 um pmos, 80 um nmos) on vdda with an nmos tail of 60 times the
50 uA line (2.2 mA at slow, 2.9 mA at fast). Each gate is coupled to the opposite tank node through a MIM (1.0 pF
for the pmos, 0.6 pF for the nmos) and held through 22 kohm at its bias, so the stack needs one VGS and the tail's
drop rather than both thresholds. The nmos gates sit at vbn from a replica of a pair device at the pair's current
density on 6.2 kohm (0.81 V at slow and -40 C). The pmos gates sit at vbp from a common-mode loop that senses the
tank midpoint through two 11 kohm resistors and compares it with vdda/2. Its 8/2 um input pair shares one
tail, with 31 kohm of degeneration from each source to the tail node, so the tail's mismatch splits evenly between
the sides and the cell's offset stays within 4 mV over 20 mismatch samples at every corner (operating point on
an ideal rail and bias, runs vcocm-offset, schematic; doc/failures.rst, common-mode loop offset under mismatch).
The coupling capacitors, Miller-multiplied through the pmos pair, set the loop's dominant pole, so it crosses near 0.9 MHz, below the coupling corners near
5.5 and 10 MHz. The bank is a 6-bit set of MIM pairs with lv nmos switches built from identical units, and a 14 um
square MIM from each tank node to ground sets its top. vtune drives the gates of three rf nmos varactor sections a
side (10, 4.8 and 9.6 um, 0.5 um long). Each couples to the tank through a 6.7 um square MIM and is held through
55 kohm at its own tap. A varactor replica with its gate at 0.86 of vdda sets the highest tap, and a resistor
string places the others 0.14 and 0.28 V lower, so the transitions spread over the window and follow the
threshold. Sections of 8 % of each join from band 16 up. The frequency falls as vtune rises, so the top level
drives the pump's dn from the detector's up. Bands step by 13 to 17 MHz.

**prescaler and counters.** The prescaler holds a CML 2/3 core, a CML divide-by-two that closes a 4/5 front
end with it, a swallow gate and a converter to CMOS. The core's four latches have their own tails of about
750 uA and their clock gates sit on the tank through MIM, biased from a replica clock switch. Every tail with an
rppd load takes its gate bias from a swing replica, a half latch at 1/12 of a core latch whose drop an
amplifier holds at 2/5 of vdd, so the core swings 0.45 V at slow (0.49 V at typical, 0.52 V at fast) whatever
the sheet resistance or the bias current. The two
merged gates, nor(q1, q2) in the first master and a2 m in the second slave, take the complement of their fast
input on the other side of the pair and a second input device of twice the width. The divide-by-two is clocked
from q1 through a 0.6 V buffer and toggles as q1 falls. The swallow gate gives m = mc and not qd, so a high mc
turns one 2/3 cycle in two into a divide-by-3 and the front end divides by 5; mc then has four input periods
less the divide-by-two's delay to land. The converter is a DC-coupled pair with a pmos mirror on the
divide-by-two's master, which leads qd by one input period, into an inverter held at its threshold by a
feedback resistor, and out runs at fin/4 or fin/5. The counters are a four-stage TSPC ring closed at 7
(nsel low) or 8 states. mc is a NOR of the ring's q2 and an enable that is low only with nsel low and rstb
high, so it is high for 3 of the 7 counts and N = 4 × 7 + 3 = 31 or 4 × 8 + 0 = 32. Every state outside the count returns within five clocks. rstb low holds
mc low, so the prescaler divides by 4, and flushes the ring while the prescaler's clock runs. fb leaves through
a 12/6 um inverter, so that its edge at the detector is as fast as the reference's. At slow this adds 31 ps to
fb's delay and 0.12 mA, and the counters still give 7.00 clocks per fb, mc 2.98 clocks wide and recovery within
8.07 clocks (counters_tb, run cnt-rst-slow, schematic). The schematics are
written by `scripts/draw_divider.py` from its device lists. The two cells draw 5.39 / 6.34 / 7.47 mA at slow /
typical / fast at 7.38 GHz (prescaler_tb, run w3-crossings, schematic), against about 5 mA planned.

**pfd.** A precharge three-state detector of its own transistors. The reset runs through a quarter-scale copy
of the pump's dn steering chain: a NAND with its rail device at four times the signal width, fed from the first
stage of each half through its own inverter, skewed high so that it answers early on the first stage's slow falling
edge, then a switch driver with a strong pull-up into a quarter of the nmos
switch's gate. The reset therefore waits until a copy of the switch has turned on, and the overlap follows the
switches' turn-on over process and temperature. While pump_en is low the reset is held. A flip-flop clocked on
the falling edge of ref lets it go, half a period from either rising edge, so the first feedback edge after
release pairs with its nearest reference edge. Its clock inverter on ref is matched by a dummy inverter on fb, to
avoid a static offset.

**cpfilter.** The gm-C core has C1 (4.4 pF MIM) from the pump node vctl to x, C2 from x to ground, the filter
device diode-connected at x and twice that device sinking from vctl (a = 2), which gives a zero at gm/(C1+C2) and
a pole at (1+a)gm/C2. The filter unit is 0.15/2 um, three base units and 1, 2 and 4 switched by wcode. The pump
steers b = 172 units of the replica current between vctl and a dummy node held by a unity-gain buffer. R2
(4.95 kohm) and C3 (50 fF) form the third pole in front of vtune, near 110 MHz with the varactors' 0.24 pF. The range bit, set at
the 3 MHz code, turns off half of each filter and replica unit group (odd halves are two units in series), half
of the up source and three quarters of each dn sink group, so the pump current falls to 0.25 and gm to 0.50 of
range low at the same V_B, at the 6 MHz code's current density. C2 is 0.10 pF. Presets of
0.549, 0.648 and 0.746 V come from an rppd divider on vdda that is on only during preset. The steering drivers run from
their own node behind 200 ohm with 80 pF of MIM, the up source and steering pmos sit in a well fed through
1.9 kohm with 20 pF, the dummy buffer runs from a 150 ohm, 60 pF sub-rail, and vb carries 10 pF of MIM, so that
switching edges stay off vdda and vb.

**vwindow.** A 200 kohm rppd ladder on vdda, switched at its top, sets taps at 0.52, 0.54, 0.76 and 0.78 of vdda
at 5 uA. Each comparator is a two-stage amplifier on vdd with a 1 um square nmos pair and vtune on the diode side
of its mirror, and it selects its own tap through transmission gates. win_lo rises at 0.52 V and clears at
0.54 V, and win_hi rises at 0.78 V and clears at 0.76 V. The cell runs on pump_en, because the logic reads the
window only in closed loop. While pump_en is low the ladder and bias are off and both outputs are held low. It
loads vtune with 8 to 13 fF.

**gmcosc.** A replica of the filter device at V_B and wcode charges (C1+C2)/6 through a pmos mirror, and a reset
fires at an inverter threshold, so the frequency follows I_D/C (2.3, 9.4 and 21.7 MHz at the three codes at
typical). The range bit halves the replica the same way.

**div2 and outbuf.** A CML master-slave divider with 300 fF coupling capacitors and identical latches, and a
single-stage buffer into 0.25 pF a side, 6.1 mA together at typical.

## Control logic

pll_ctrl (`rtl/`) runs on clk100 from refdiv2. Its asynchronous active-low reset is released through two flops
on clk100. fbq and zclk are counted by 16-bit Gray counters in their own clock domains and read through two-flop
synchronisers. A write of 1 to CONTROL bit 0 starts the sequence:

1. Power-up. bias_en, ldo_en, vco_en and gmc_en rise in turn, each READY_WAIT cycles after
   the one before. rstb rises with gmc_en, one ready wait after vco_en, so the counters are flushed by the
   running tank before they count.
2. Band search. The pump is off and vtune is held at the 0.65 V preset. A binary search runs over band[5:0],
   counting fbq for 4096 cycles a step against 2048 counts (fbq is a quarter of the reference in lock, for
   N = 31 and 32 alike). The nearer of the last band kept and the last one rejected is chosen. Calibration
   fails when no band brackets the target.
3. Bandwidth trim. fbq is counted for 51200 cycles at the 0.55 and 0.75 V presets, so Kvco is the count
   difference times N times 39062.5 Hz/V. Calibration fails outside 150 to 260 MHz/V. vbcode is the code whose
   gain-table entry is nearest 2 pi N f_target / Kvco. The 3 MHz code uses the range-1 table and sets the range
   bit.
4. Zero trim. zclk is counted for 16384 cycles at wcode 4, and the wcode whose predicted count,
   count (3 + wcode) / 7, is nearest the target is taken. The target is ZCLK_TARGET at 6 MHz, and 506/1024 and
   2106/1024 of it at 3 and 9 MHz. The reset value and both fractions are in `rtl/zclk_target.svh`, written by
   `model/zero_target.py` from the typical model bench (`model/zero_typical.csv`). At each code the width with
   the greatest phase margin of the linear loop is found, with the zero near a fifth of the crossover, and its
   zclk count is taken.
5. Release. The preset returns to 0.65 V, the counters are held in reset for 8 cycles, and the pump is enabled
   4 cycles after they restart.

In closed loop each 16384-cycle window's fbq count is compared with 8192. Lock is declared after 4 windows in a
row with the cumulative error within 1 count, and loss of lock is raised when it passes 2, so a slow slip is
caught too. While locked, the same windows recount zclk and wcode steps by one code when the neighbouring code is
nearer the target by a quarter code. win_lo or win_hi sets a sticky flag and, with CONTROL bit 4 set, restarts
calibration from the band search. A failed calibration leaves the pump off, the preset at 0.65 V and band 32.
On the real-number models a cold start reaches closed loop after about 1.52 ms at the default READY_WAIT, and
lock 0.82 ms later (logic bench, model, before the trim's products were worked out one bit a cycle; by the RTL
the vbcode search now takes 17 cycles a code, about 11 us more, which was not timed on the bench).

| Port | Direction | Width | Reset | Meaning |
|---|---|---|---|---|
| clk100 | in | 1 | | 100 MHz from refdiv2 |
| rst_n | in | 1 | | asynchronous reset, active low, released on clk100 |
| fbq | in | 1 | | feedback clock after fbdiv4 |
| zclk | in | 1 | | gmcosc clock |
| win_lo, win_hi | in | 1 each | | vtune below about 0.53 V, above about 0.77 V |
| reg_addr | in | 4 | | register address |
| reg_write | in | 1 | | write strobe, taken on clk100 |
| reg_wdata | in | 16 | | write data |
| reg_rdata | out | 16 | 0 | registered data of the address of the cycle before |
| bias_en, ldo_en, vco_en, gmc_en | out | 1 each | 0 | block enables, raised in this order |
| pump_en | out | 1 | 0 | pump on, closed loop |
| preset_en | out | 1 | 1 | vtune and core capacitors held at the preset |
| preset_sel | out | 2 | 1 | 0: 0.55 V, 1: 0.65 V, 2: 0.75 V |
| band | out | 6 | 32 | oscillator bank code |
| vbcode | out | 6 | 32 | V_B DAC code |
| wcode | out | 3 | 4 | width of filter device, replica and pump |
| range | out | 1 | 0 | 3 MHz range |
| nsel | out | 1 | 1 | N = 32 when high, 31 when low |
| rstb | out | 1 | 0 | feedback counter reset, active low |
| vref_trim | out | 3 | 4 | reference trim |
| lock | out | 1 | 0 | lock |

| Address | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x0 | CONTROL | 0 | W, reads 0 | 0 | 1 starts power-up and calibration |
| | | 2:1 | RW | 1 | bandwidth: 0 = 3 MHz, 1 = 6 MHz, 2 = 9 MHz, 3 runs as 6 MHz |
| | | 3 | RW | 1 | N = 32 when set |
| | | 4 | RW | 0 | recalibrate on a window flag |
| | | 5 | RW | 1 | wcode tracking while locked |
| 0x1 | STATUS | 0 | R | 0 | lock |
| | | 1 | R, W1C | 0 | loss of lock |
| | | 2, 3 | R, W1C | 0 | vtune low, vtune high seen in closed loop |
| | | 5:4 | R | 0 | failure: 0 none, 1 no band brackets the target, 2 Kvco below 150 MHz/V, 3 Kvco above 260 MHz/V |
| | | 6 | R | 0 | calibration failed, safe state |
| | | 7 | R | 0 | loop closed after calibration |
| | | 12:8 | R | 0 | sequencer state (22 closed loop, 23 failed) |
| 0x2 | CODES | 15, 14:12, 11:6, 5:0 | R | 0x4820 | range, wcode, vbcode, band |
| 0x3 | BAND_COUNT | 15:0 | R | 0 | last band-search count (2048 on target) |
| 0x4 | KVCO_LOW_COUNT | 15:0 | R | 0 | fbq count over 51200 cycles at 0.55 V |
| 0x5 | KVCO_HIGH_COUNT | 15:0 | R | 0 | fbq count over 51200 cycles at 0.75 V |
| 0x6 | KVCO | 15:0 | R | 0 | measured Kvco in 1/16 MHz/V |
| 0x7 | ZCLK_COUNT | 15:0 | R | 0 | zclk count over 16384 cycles |
| 0x8 | LOCK_ERROR | 15:0 | R | 0 | cumulative fbq count error, signed |
| 0x9 | VREF_TRIM | 2:0 | RW | 4 | vref_trim output |
| 0xA | ZCLK_TARGET | 15:0 | RW | 1551 | zclk count over 16384 cycles wanted at the 6 MHz code (the 3 and 9 MHz codes take 506/1024 and 2106/1024 of it) |
| 0xB | READY_WAIT | 15:0 | RW | 1000 | wait after each enable and after a vbcode change, in cycles |
| 0xC | EVENTS | 15:8, 7:0 | R | 0 | wcode steps in lock, recalibrations (both saturating) |
| 0xD to 0xF | | | R | 0 | reserved |

A start also clears the sticky flags. The logic bench (`benches/logic.py`, `make logic`) closes the loop around
pll_ctrl in Verilator on real-number models of the oscillator, dividers, detector and pump with compliance, the
gm-C core, the third pole with the varactor load and gmcosc, stepped at 250 ps. Its cases cover cold start at
N = 31 and 32 at every bandwidth code, Kvco out of range, a bank that misses the target, a slipping loop, heating
and cooling between -40 and 105 C while locked, register access and a reset in the middle of calibration. An
Icarus test counts outputs still unknown after reset. `make lint` runs Verilator -Wall and checks that the
generic yosys synthesis holds no latch. The typical part of the bench's parameter files (`tests/cases/logic_*.params`, written by
`tb/write_params.py`) takes its pump current, filter core, replica frequency, divider delay and Kvco from the
typical model bench. The bank, the third pole, the limits, the cold and hot parts and the fault files are round
figures of the plan.

## Documents

`doc/datasheet.rst` is the datasheet: pins, registers, the start-up sequence and the characteristics of the last
sign-off run, its table written by `scripts/datasheet_table.py` from that run. `doc/jitter.rst` describes the
jitter estimate. `doc/design_review.rst` holds the review of the plan and of the changes made while building, with the status of
each case. `doc/failures.rst` holds each design failure with its cause and fix, and each recorded attempt at a row
that is still open. `doc/crossings.rst` records the sizing benches at the crossings of the ranges. `doc/plots/`
holds the plots named in the Results section.

## Packages

No package named in the specification has been replaced. The logic bench uses Verilator and Icarus Verilog, and
its lint uses yosys with read_slang. The drawn filter uses Magic, netgen and KLayout, and the logic's layout the
OpenROAD flow scripts of the machine image (`/opt/orfs`) with its ihp-sg13g2 platform.
