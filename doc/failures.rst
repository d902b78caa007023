Design failures
===============

Each entry gives what failed, its cause and the fix. Entries that are still open say so.

Loop and benches
----------------

Stand-in loop ran away at release
   The behavioural counters ignored rstb, so feedback edges reached the detector before any reference edge and
   the detector paired each reference edge with the feedback edge 3.8 ns before it. The pump pulled vtune to
   the rail. Fix: the counters are held in reset until shortly before release, so the detector holds up and the
   first pairing is reference first. The transistor counters behave the same way.

Stand-in pump stalled the simulator
   A hard compliance switch on the behavioural pump made the time step collapse near 113 ns. Fix: a linear
   compliance ramp over the last 0.1 V at each rail.

Repeated time stamps in waveform files
   wrdata prints six digits by default, so a microsecond transient repeats time stamps and the reader rejects
   the file. Fix: ``set numdgt=12`` in every deck that writes data.

Band search on the whole deck was too slow
   Seven 10 ns runs of the whole deck took 84 s each. Fix: the band search and the placement of the reference
   phase run on an open-loop probe of the bias, regulator, oscillator, prescaler, counters and output path, with
   vtune held at the preset level.

Oscillator bench stopped on a misplaced bank
   With the top bit of the bank doubled (the planted fault), the fit of 1/f^2 against code mispredicted the bands
   and the search for bands enclosing 6.15 to 6.45 GHz gave up after four steps of two codes, so the bench crashed
   instead of printing the gap. Fix: the search stride doubles at each step, and the bench prints an overlap of
   -1167 % for that fault. With the bank run from the regulator, a band that does not start is now reported as
   dead and the overlap row fails at slow (-1459 %, run vcobench/fault-slow) instead of the bench stopping.

First transistor loop did not lock
   The first whole-deck run at typical used the prescaler and counters as they stood part way through their
   design. The divider counted 34 to 41 in place of 32, the loop drove vtune to the rail, and the run ended with
   a 40 % frequency error. Fix: the finished divider counts 32 (feedback periods of 5.00 ns in the open-loop
   probe) and the run was repeated.

Divider miscounted as soon as the pump started
   The second whole-deck run at typical (run loop-typical, schematic) released with 1157 ps of phase error and
   never locked: feedback periods of 5.3 to 9 ns and vtune pinned at the rail. In the open-loop probe the same
   divider counted 32 at vtune 0.65, 0.9 and 1.0 V and with 1.7 mA more load on vdda. A 75 ns run with the
   inner nets saved showed the cause: the pump's switch drivers ran from vdda, whose only reservoir was the
   regulator's 5.4 pF, so every edge moved vdda by up to 45 mV and the tank common mode by 90 mV, and the
   prescaler dropped input cycles (divide by 5 in place of 2 or 3). The gate kick of the 172 pump sinks also
   pulled vb down by 90 mV. Fix: the drivers run from their own node behind 200 ohm with 20 pF of MIM, and vb
   has 10 pF of MIM inside the filter cell. vb now moves by 8 mV, but vdda still moves from 0.97 to 1.04 V
   while a pump pulse lasts, and with 1.16 ns of phase error at release the divider still counted 34. With
   0.72 ns at release it counted 32 in every cycle of a 75 ns run, so the loop bench releases with 0.7 ns,
   within the specification's 0.5 ns or more.

Lock not settled within the run (first attempt at lock_typical_phase)
   The sign-off run of the loop bench at typical (schematic) released with 683 ps, locked in frequency (10 ppm)
   and drew 18.8 mW, but the worst phase error over the last 20 cycles was 50.6 ps against 25 ps. The loop
   settles after the 75 ps step to a static offset of about -45 ps (feedback early), so the miss is an offset
   and not slow settling. The run took 77 CPU minutes. The cause was found on the pump bench (next entry).

Static phase offset of the pump
   The pump bench (run pump-typical, schematic, vtune held at 0.65 V) put the zero of the pump's net charge at
   an input offset of -38 ps, with the feedback early, as in the lock run. The DC figures ruled out the
   obvious causes: with both switches on, up and dn differ by 6.8 uA (1 ps over the 198 ps overlap) and the
   core leaks 0.5 uA (2 ps). The cause was timing. The up steering chains had three stages and the dn chains
   two, so the dn switch turned on 72 ps before the up switch, and vctl, whose high-frequency capacitance is
   only about 0.3 pF, dipped by 210 mV in every cycle. The up source's drain node (4 pF of drain area) then
   emptied its charge into vctl as the up switch opened, which gave 26 fC of net up charge a cycle. Fix: every
   steering chain has two stages (NOR or NAND, then the switch driver), and the NOR pull-ups were sized so
   that the up and dn steering instants coincide: 16 um pull-ups gave +34 ps, 32 um gave -13 ps, 28 um -8 ps
   and 24 um -1 ps at 0.65 V (runs l2/A to A6, 60 ns each). With 24 um the pump bench gives -1.7, -1.5 and
   +9.3 ps at vtune 0.55, 0.65 and 0.75 V (run pump-typical). The offset at the top of the window, where the
   up source runs short of headroom, is still over the 5 ps that the plan asks at typical, so that row is
   open. The whole-deck lock run with the repaired pump (run loop-typical, schematic, 68.7 CPU minutes)
   released with 994 ps, slipped one cycle while vtune swung up to 0.98 V, locked near 150 ns, and settled to
   -12.5 ps on average after the 75 ps step, with a worst error of 13.6 ps over the last 20 cycles, 5.0 ppm
   and 18.8 mW. The same run with the self-correcting counters (run loop2-typical, 63.4 CPU minutes) released
   with 683 ps and ended at 13.8 ps worst, -12.7 ps mean, 7.1 ppm and 18.8 mW. The loop's offset is larger than the pump bench's -1.5 ps at 0.65 V because vtune and the
   supply move with the oscillator running, which the pump bench leaves out.

Open: static offset at the slow corner (first attempt at the pump offset rows)
   The matched steering instants hold only where they were tuned. At slow the pump bench gives -53, -71 and
   -61 ps at vtune 0.55, 0.65 and 0.75 V (run pump-slow, schematic), with a reset overlap of 288 ps and a pump
   gain 2.4 times lower than at typical, and at fast +101, +80 and +65 ps with 146 ps of overlap (run
   pump-fast). The NOR pull-ups and the NAND pull-downs that set the up and dn
   instants scale differently with process and temperature, and about 25 fC of charge a cycle moves with them.
   Sizing cannot match a pmos switch driven through a NOR to an nmos switch driven through a NAND at every
   corner. A fix must remove the cause rather than balance it: keep vctl still while the switches move (more
   capacitance at vctl, counted in the loop's margin), shrink the up source's drain capacitance, or drive both
   steering pairs from one complementary edge with make-before-break overlap on both sides. It is not built.

Open: static offset at slow and fast (second attempt at the pump offset rows)
   The up source was set by a replica of the steering branch with an amplifier comparing the replica node
   with vctl, the pump and its drivers moved to a sub-rail of 18 ohm and 40 pF, every steering pair was driven
   make-before-break from matched chains, and the detector's reset was taken one stage earlier (overlap 164,
   231 and 115 ps). The pump bench with the detector's up driving the pump's dn (the wiring of the turned-round
   varactor) gave 19.3, 32.1 and 16.7 ps at typical, slow and fast (runs final-typical, -slow, -fast,
   schematic), against 10.5 ps at typical for the cells kept, so the cells were not kept. The sub-rail alone
   brought vdda's movement on the pump bench from 27.6 to 4.6 mV at typical. Partial steps on the way, each
   at typical in short runs: an amplifier referenced to the dummy node latched with the dummy at 19 to 45 mV;
   a replica shunt to the dummy node took 1.1 uA; a reset taken from the switch drivers gave 90 ps of overlap
   but a dead zone (the up gate moved 50 mV); identical chains with both switches off at the crossing let the
   switch nodes store charge and gave -70 to -86 ps; holding the dummy by the replica loop gave -12.3 ps but
   rails the amplifier in a long one-sided state; cross-coupled inverters on the detector's outputs gave
   -22.5 ps. Causes not yet confirmed: the dummy buffer's 8 to 21 mV offset against vctl moves the charge of
   several pF of switch-node capacitance at each switching, and the up and dn gate pulses differ by about
   10 ps at half rail. Next: a dummy buffer of higher gain, and smaller drain capacitance at the up source and
   dn sink.

Open: static offset at typical and fast (third attempt at the pump offset rows)
   In lock at slow, vctl and x moved by +70 and -270 mV at every detector reset. Pump runs with the steering
   nets saved showed why: MN8 turning on pushed its channel and overlap charge into vctl 86 ps before MP8
   turned on and pulled its own out (slow, 0.65 V), because the NOR on MP8's gate had its enable pmos between
   the signal device and the output. The up dummy switch also let go about 70 ps before MP8 took over, so pu
   rose 85 mV and emptied into vctl in a 2.2 mA spike. Fix: the enable devices sit at the rail at four times
   the signal width, the last inverter of every steering chain turns its switch on fast and off slowly, so
   both pairs make before they break, and the detector's reset is taken from its first stage (overlap 104,
   146 and 70 ps). The pump bench gives a static offset of 8.3, 9.9 and 10.9 ps, a vctl excursion of 69, 85
   and 59 mV and a vdda movement of 13.7, 9.3 and 24.7 mV at typical, slow and fast (runs k1-typical, -slow,
   -fast, schematic). A wider nmos switch, a slower fall on the nmos gates, a stronger pull-up on MP8's gate
   and weaker reset pull-ups each moved every corner the same way: the net charge a cycle shifts by about
   40 fC from slow to fast in every variant. Open: the typical row (5 ps) and fast (10.9 against 10 ps); the
   up source has only 11 to 26 mV of headroom at vctl 0.8 V, and the switch timing still follows the
   pmos-to-nmos strength ratio.

Planted bank fault stopped the bench instead of failing the row
   With the top bit of the bank doubled, code 63 does not oscillate at slow, so the vco bench exits there and
   signoff sees an error, not a failed overlap row. The fault is listed in signoff/pending until the bench
   reports a band that does not start as a missing band.

vdda moved with the pump's pulses
   The regulator's output moved by up to 38 mV while the pump was on for more than a few hundred picoseconds in
   the first cut, and a 40 pF reservoir behind 50 ohm on vdda cut the droop of a 5 mA step by less than 1 mV.
   After the third pump attempt a copy of the pump bench with the cell's supply branches metered apart (typical,
   feedback 30 ps early, vtune 0.55 and 0.75 V) split vdda's 12.8 mV movement into three parts. The drain
   junctions on pu (about 4 pF of MP7 and those of the steering pmos) sat in a well tied to vdda, so each swing
   of pu moved up to 100 fC through vdda within 200 ps. The dummy buffer followed vctl's 0.2 V excursion after
   each one-sided pulse and drew 130 fC from vdda at 0.55 V. The drivers refilled 20 pF through 200 ohm with a
   4 ns time constant, close to the reference period, so about 90 fC a cycle reached vdda. Fix: the well of the
   up source and steering pmos is fed through 1.9 kohm with 20 pF, which costs the up source no headroom
   because the well carries no dc current (49.7 mV above vdsat at vctl 0.75 V before and after). The dummy
   buffer runs from a 150 ohm, 60 pF sub-rail with 48 um pmos, and the driver reservoir is 80 pF. The pump
   bench's vdda movement fell from 13.7, 9.3 and 24.7 mV to 4.2, 2.2 and 9.1 mV at typical, slow and fast
   (runs s1-typical, -slow, -fast, schematic, before the range bit). The rest at fast (about 9 mV with the
   feedback early) is not traced.

Open: dummy node level moves the static offset
   On its sub-rail the dummy buffer's width sets how near vdum sits to vctl, and that shifts the static offset
   the same way at every corner. With 48 um the pump bench gives 5.0, 12.2 and 9.5 ps at typical, slow and
   fast, and with 16 um 10.8, 9.4 and 12.9 ps (runs s1-*, s2-*, schematic). No width holds typical and slow
   together. The 48 um pair was kept, and the offset at slow rose from 9.9 to 12.2 ps. A fourth attempt
   widened the pair to 56 and 64 um: 64 um gives 4.60 ps at typical and 12.83 ps at slow (runs dum64-typical,
   dum64-slow, pump bench, schematic; 56 um gives 12.62 ps at slow in run dum56-slow), so the typical row is
   met while slow, already over its 10 ps, rises by 0.5 ps. The 64 um pair is kept.

CPU time of the whole-deck lock run
   The closed-loop part of the typical lock run takes 63.4 CPU minutes (ngspice analysis time of run
   loop2-typical, 3 ps steps over 745 ns; 68.7 in run loop-typical), more than the 30 minutes a corner that the specification allows for
   the whole-deck form. The slow and fast corners therefore take the two-run form: a settling run with
   behavioural oscillator and dividers fitted at the corner, and ten reference cycles on transistors started in
   lock.

Sign-off passed its time limit
   The tree that passed CI in 6085 s then ran past the 7200 s limit with no change to a bench, so the run
   stood too near the limit. With the turned-round varactor the typical whole deck (615 ns) reached only
   335 ns of simulated time in 54 minutes under CI load, and each two-run corner took over 70 minutes with the
   model, the eight oscillator probes, the settling run and the ten transistor cycles one after another. Fix:
   the whole deck at typical releases and settles without the 75 ps step; the two-run form runs the model's
   decks four at once in two stages and the probes four at once, and its transistor run starts from a 650 ns
   settling run beside the long one.

Open: model step three times faster than the transistor loop
   On the 75 ps step the model's first peak came at 54 and 57 ns against 178 and 168 ns in the settling runs at
   slow and fast (agreement 857 and 909 %). An ac sweep of cpfilter alone at the slow codes matches the model's
   transimpedance within 5 % from 100 kHz to 1 GHz, and the stand-in oscillator moves by its table's slope
   within a cycle, so neither is the cause. The pump is: pulsed by the detector in lock at slow it gives
   0.24 fC per ps of offset (236 uA) against the 670 uA that the model takes from its dc measurement, because
   vctl and x swing by +70 and -300 mV within each pulse at the detector's reset and the up branch's tail after
   reset grows as a longer down pulse pulls vctl lower. A model that measures the pump's charge against phase
   offset with detector, pump and filter pulsing at the chosen codes brought the agreement to 20.1 % at slow
   and 285 % at fast. It is not in the tree, because its three pulsed decks add about 20 CPU minutes to each of
   the five model runs of sign-off, and the pump's swing at reset is the fault to mend.

Settling overshoot read against a record that had not settled
   The step's final value was the mean of the last 20 cycles of a 300 ns record that still carried the slow
   tail and the lock's creep, so the overshoot at slow read 2.3 ps in place of 13.1 ps. Fix: the overshoot is
   taken past the step itself, and the creep before the step is carried on and taken off.

Open: settled tuning curve is steeper at the lock point at slow
   Read once the varactor's coupling nodes have settled, the tuning curve at slow is steeper near the window
   middle than the early read showed: 270 MHz/V locally at 0.633 V against a chord of 227.5 MHz/V between the
   presets (243 and 248 in the early read). The trim, which counts the chord, then sets the 9 MHz code 11 %
   wide and its margin falls to 48.5 degrees (run m1-slow, model bench, schematic; 50.3 degrees in run
   zero5-slow with the early read). The chord term of the bandwidth budget is 13.8 % against the 10 % allotted.
   The vco bench, which reads the tank 1 to 2 ns after start-up, has not been moved to the settled read.
   With the sampling delay dropped from the model (entry "Model took half a reference period of sampling
   delay") the least margin at slow is 57.5 degrees (run nohalf-slow); the chord term stays.

Zero trim placed the zero by a round target
   The zclk target reset to 1000 counts, a round figure of the plan, and the 3 and 9 MHz codes took 1/2 and
   3/2 of it. The replica's frequency follows I_D/C while the zero follows gm/(C1+C2), so the count for a given
   zero rises with V_B - V_T, and the 9 MHz code at vbcode 33 needs about twice the 6 MHz target. At typical
   the trim put the zero at 0.84 MHz at the 6 MHz code and 0.94 MHz at the 9 MHz code, against about 1.25 and
   1.8 MHz for the greatest margin, and the least margin was 45.5 / 45.0 / 48.6 degrees at typical / slow /
   fast. Fix: `model/zero_target.py` finds the best-margin width of the linear loop at each code from the
   typical model bench and writes the reset value (1441 counts) and the 3 and 9 MHz fractions (525/1024 and
   2101/1024) into `rtl/zclk_target.svh`. With C3 at 50 fF the least margin is 51.97 / 50.29 / 52.38 degrees
   (runs zero5-typical, zero5-slow, zero5-fast, model bench, schematic). At slow the width stays at code 7,
   where about 12 is wanted.
   The target was renewed (reset 1365, fractions 509/1024 and 2160/1024) from the typical model bench once
   the model read the settled tuning curve and dropped the half-period sampling delay (run gain-1221, make
   gain-table, schematic).

Model's tuning runs read the oscillator before it settled (second attempt at model_agreement)
   The tank frequency still rose by about 20 MHz at fast between 3 to 5 ns and 10 to 14 ns after start-up,
   because the varactor's coupling nodes follow their taps through 55 kohm with about 4 ns, and the model read
   it at 3 to 5 ns. Its fit picked band 8 at fast and locked there at 0.644 V, where the settling run on that
   band locked at 0.771 V, so the 75 ps step drove vtune to 0.85 V and vctl to 0.91 V, into the pump's
   compliance, and the transistor loop slewed at a constant 8.8 ps a cycle. Fix: the model reads the tank from
   10 to 14 ns, surveys four bands at the window middle only and measures every point on the bands near the
   targets, so the tuning runs cost about a fifth more. At fast the model now picks band 10 and locks at
   0.601 V, which matches the settling run's 0.771 V on band 8 less two band steps (run t-fast, model bench
   alone, schematic). In the sign-off run on a clean clone of this tree, stopped before its end
   (run ci-1221b), the settling run at fast took band 10 and peaked 37.6 ns after the step with 8.5 ps of
   overshoot (62.6 ns and 5.7 ps on band 8), and at slow 42.7 ns with 10.6 ps, read from its records by the
   bench's own step measurement; the model's step figures of that run were not read.
   The loop bench run to its end at slow with the settled read (run klu-slow, band 9, vbcode 31, wcode 7)
   gave a first peak 42.66 ns after the step against the model's 42.96 ns, but an overshoot of 10.57 ps
   against the model's 18.80 ps, so agreement_pct is 77.8. The model's peak time now holds within 1 %, while
   the transistor loop is better damped than the linear loop predicts.

Model's tuning table below the settled tank
   In the whole deck at typical the logic took band 6, where the model placed lock at 0.674 V, and the deck
   went to 0.85 V and had not locked 440 ns after release (232.3 ps, 1547 ppm, run loop-1222c-typical,
   schematic). The model reads each tuning point from 10 to 14 ns. One oscillator deck at band 6 and 0.674 V,
   run for 300 ns, read 6.4024 GHz at 12 ns, 6.4108 GHz at 100 ns and 6.4178 GHz at 290 ns, still rising
   (run mdl, schematic). The common-mode loop on the pmos gates crosses near 1 MHz, so the tank settles over
   about a microsecond, while the logic's ready wait of 10 us lets the part settle before the band search. The
   loop bench's probe deck, started from another initial state, joins the same curve by 100 ns (run pl). Fix:
   the model runs one deck for 600 ns at band 21 and 0.65 V and scales every tuning point by its settled over
   early frequency (osc_settle_ppm).

Settle run read before the tank had settled
   The 600 ns settle deck took 14.5 CPU minutes on the critical path of every model run, nine in a sign-off,
   and its read at 580 to 600 ns still missed the end of the drift. Its tank frequency in 10 ns windows
   (runs m-typ-1222d and ls-slow-1222d, schematic) follows a fast part of about 28 ns and a slow one of 301 ns
   at typical and 137 ns at slow. One exponential fitted to 150 to 600 ns ends 3116 ppm above the 10 to 14 ns
   read at typical and 2407 ppm at slow, where the 580 to 600 ns read gave 2745 and 2392 ppm. The same fit on
   150 to 300 ns ends at 3065 and 2421 ppm. Fix: the settle deck runs for 300 ns, and its end is the fitted
   one (osc_settle_ppm, osc_settle_tau_ns). A tail with no bend fails the model bench.

Early-feedback release read on its frequency tail
   The early-feedback release ran 275 ns after release, the time of the other release's step. In run
   loop-1222c-typical (schematic) it started 727 ps ahead, corrected the right way with no slip, overshot to
   +208 ps and crossed 3.7 ps at the end of the run, so its last 20 cycles still held 180 ps and 1829 ppm.
   The band at the preset left vtune 0.18 V from its lock point, and the frequency error takes the zero's
   slow tail to settle. Fix: the early-feedback release runs as long as the release with its step (445 ns).

Feedback bench without its bias cell in sign-off
   Once the feedback bench fed the oscillator and prescaler from the bias cell and regulator, its first deck
   stopped in sign-off on an unknown subckt bias, because the bench's cell list in the sign-off
   configuration still named only the oscillator and the divider cells, and sign-off hands a bench the
   netlists of its listed cells alone (a clean-clone run stopped 35 minutes in). `make feedback` joins every
   netlist, so the bench's own runs had passed. Fix: the list holds bias, ldo, div2 and outbuf as well.

Release at the logic's 9 MHz codes not settled by the step
   In sign-off run ci-1222b (whole deck at typical, schematic) the logic chose band 7, vbcode 37 and wcode 4.
   Released 673 ps off, the loop crossed zero about 100 ns after release, overshot to -158 ps at 200 ns and
   came back by only about 0.6 ps/ns, so the 75 ps step 275 ns after release landed on -122 ps and the error
   went back through zero only 125 ns after the step. The last 20 cycles held 72.6 ps and 946 ppm. In the same
   run the early-feedback release at the preset codes (vbcode 47, the band the probe search found) settled to
   11.6 ps and 80.7 ppm. Open: the release's slow tail is the transistor loop's own (next entry).

Transistor loop slower than the model after the third-round repairs
   With the repaired oscillator core, divider and detector, the transistor step's first peak comes 160.8 /
   116.8 / 117.3 ns after the step at typical / slow / fast against the model's 57.3 / 56.0 / 59.6 ns at the
   same codes (sign-off run ci-1222b; typical from the whole deck, slow and fast from the two-run form's
   settling runs, which had settled before the step), so model_agreement is 90.8 / 52.0 / 49.2 %. Before the
   repairs the two agreed within 1 % on peak time at slow (run klu-slow). The slow and fast settling runs
   replace the oscillator and dividers with stand-ins fitted to transistor probes, so there the factor of about
   two comes from the detector, pump and filter on transistors or from the model's reading of them; the model
   takes them as linear with their dc currents (not yet separated by a run), while the pump's charge
   per picosecond departs from a line by 17.9 / 9.8 / 33.5 % (pll:spec:pump_gain_error_pct) and its offset is
   +24 ps at slow. Open: the model measures the pump's pulsed charge, not its dc current, or the pump's
   delivered charge is brought to its dc figure.

Up pump's pulsed charge below its dc current (cause of the factor of two)
   At slow and the logic's codes (vbcode 37, wcode 7) the model takes 1164 uA of pump current from its filter
   deck with vctl held. Pulsed by the detector with vctl free, the pump delivered 0.46 to 0.51 fC per
   picosecond of offset from -33 to +87 ps, 0.39 to 0.43 of that current (runs factor-pumpq, schematic, switch
   currents read in a bench copy of cpfilter). The up side's current does not follow its pulse width: around
   the reset overlap vctl swings from 0.72 to 0.43 V within about 100 ps and the up switch carries up to 1.8 mA
   against the 1.16 mA dc current (run factor-pumpq, offset 0). From the 0.57 V preset (vctl 0.53 to 0.59 V)
   the factor is 0.70. The filter core, driven by the measured charge, accounts for at most 10 % (x 12 % and
   vtune's slope 5 % below the model). A closed loop of the transistor detector, pump and filter with a linear
   oscillator of 205 MHz/V, the gain that gives the model's 56.0 ns (run factor-linear), peaked 133.3 ns after
   the step, where the model gives 56.0 ns at its dc current and 138.1 ns at 0.40 of it, and with 512 MHz/V
   (205 / 0.40) it peaked at 50.4 ns (runs factor-closed). Two changes were tried on the pump alone: 0.5 pF of
   MIM on vctl raised the factor only to 0.50, and up steering devices of 40 um in place of 120 um raised it to
   0.57 but moved the zero of the net charge below -15 ps (runs factor-pumpq). Open: the up path must act as a
   current source for sub-nanosecond pulses, for example with a cascode between the up source and its steering
   pair, and the model must read the pump's gain as its pulsed charge per picosecond at the chosen codes. A
   model reading alone would put the 9 MHz code's crossover near 3.8 MHz (linear loop at 205 MHz/V and 0.40 of
   the current, run factor-linear).

Cascode on the up path (attempt at the pump's pulsed charge)
   With vctl held at 0.80 V the up source has only 9.0 mV of headroom at slow and 8.9 mV at typical (vdsat
   about 157 mV at slow), so any cascode in its stack takes it below zero toward the top of the window. With
   the up switches made the cascode, their drivers' nmos on a raised rail, the rail rose with every gate
   discharge and the up charge collapsed (factor 0.25 or none, headroom -33 to -70 mV). As limits with ideal
   gate levels, outside the product, the switches held at 0.211 V gave 0.63 and a separate 240 um cascode at
   0.20 V gave 0.78 from the 0.55 V preset at slow, against 0.73 / 0.54 / 0.35 of the present pump from the
   0.55 / 0.65 / 0.75 V presets (runs cascode-pulse and cascode-dc, schematic, vbcode 37, wcode 7, trim
   code 7). Even with
   the cascode the up charge moves by 9 to 10 fC over a 40 ps offset step, and 400 to 900 uA flows back out of
   vctl through the up switch for about 50 ps at its turn-on. Not adopted. Open: more headroom for the up
   source or a mirror of lower vdsat, and the switch edges.

Stand-in oscillator loaded vtune with 35 fF
   The two-run form's stand-in took 35 fF of varactor on vtune, a figure of the first plan, while the model's
   varactor run reads 0.23 pF at slow and 0.25 pF at fast. Fix: the stand-in takes the model's figure at the
   corner.

Whole deck slower with the window comparators, range bit and pump reservoirs
   With these cells the typical whole deck took about 0.25 CPU minutes a nanosecond where the cells before them
   took 0.19 (runs m1-typical, stopped at 263 ns, and c3, 59.7 CPU minutes for 320 ns). In the sign-off run on
   a clean clone of that tree (ci-1221b) the whole deck ran at 70 % of a core beside the two-run form's
   settling runs at equal priority and reached only 88 ns in 46 minutes, and the landed tree's sign-off then
   ran past its 120 minutes. Four 60 ns decks from reset, run side by side (runs prof/base, klu, base_nowin,
   klu_nowin), took 534, 408, 462 and 376 s with the same 20,225 time points and 3.2 Newton iterations a
   point, so the 3 ps step alone sets the time points, vwindow costs 8 to 13 %, and the KLU solver takes a
   quarter off. Without KLU these decks take about 0.15 CPU minutes a nanosecond, so most of the rise to 0.25
   came from sign-off's load. Fix: the whole deck and its probes run with `.option klu`, the block benches and
   the two-run form run at nice 19, and sign-off gives each of the sixteen bench points its own slot. The typical whole deck then took 34.5 CPU minutes for
   320 ns and its bench 37.7 minutes of wall time beside the slow two-run form and two model runs (run
   klu-typ, schematic). The model's decks gained nothing from KLU (20.7 and 20.8 CPU minutes, runs model-t and
   model-klu-t), so they keep the default solver.

Model took half a reference period of sampling delay (third attempt at model_agreement)
   The linear loop carried half a reference period of delay for the detector on top of the divider's, a
   zero-order-hold picture of a pump that delivers narrow pulses. At the slow 9 MHz code its 75 ps step
   overshot by 18.80 ps where the transistor settling run overshot by 10.57 ps (run klu-slow), and its least
   margin at slow read 48.5 degrees. An event-driven loop with the pump's charge as an impulse at each
   reference edge gave 11.75 ps, and the loop with the divider's delay alone 11.64 ps. Fix, after a review
   (doc/design_review.rst, loop model's sampling delay): the loop's delay is the divider's, and the gain table,
   zclk target and logic parameters are renewed from the typical model bench (run gain-1221). The least
   margins are now 61.0 / 57.5 / 60.5 degrees at typical / slow / fast (runs gain-1221, nohalf-slow,
   nohalf-fast, model bench, schematic).
   In sign-off run ci-1221c the step agreement is 12.2 % at slow (first peak 40.5 ns against 45.4 ns,
   overshoot 10.58 ps against 11.64 ps) and 71.1 % at fast (36.4 ns against 62.3 ns, 8.99 ps against
   12.34 ps), where the logic now picks wcode 1. At fast the settling run is not a linear loop. Replayed from
   its own reference and feedback records with current sensors on the four pump switches (run replay-fast,
   the settling deck of ci-1221c from 795 to 935 ns at fast, schematic), the detector's pulses in lock are 72 ps wide
   and each switch delivers 67 to 71 fC, but a switch pulse narrower than about 64 ps delivers almost nothing
   (2.0 fC at 52 ps, 72.5 fC at 73 ps), and the late branch's pulse narrows to 52 to 61 ps as the error grows.
   A few picoseconds of error then add or remove a whole switch pulse of about 65 fC, a near bang-bang term
   that sets the 36 ns peak and a ringing of about 30 ns. The model's Kvco, pump current, capacitances and
   divider delay match the settling run within 3 % at fast. The 70 ps reset overlap at fast (L2 cut it toward
   100 ps) sits on the switches' turn-on knee, which is a dead zone in effect. Fix, not yet built: a reset
   overlap of about twice the knee at fast (130 to 150 ps) or stronger switch drivers, a pump bench that
   prints charge per cycle against error from 2 to 75 ps at every corner, and the static offset and spur rows
   rechecked.

Correction sign read from vtune's drift at fast
   In sign-off run ci-1221c the ten transistor cycles at fast started 76 ps early and the phase error fell
   from -78 to -6 ps, but vtune fell 37 mV where the check wants it to rise against an early feedback edge, so
   correction_sign_ok read 0 (1 in run ci-1221 at the earlier codes). The check reads vtune at the ends of the
   run, and a start state of the filter's nodes taken from the stand-in settling run can move vtune by more
   than the pump's correction does in ten cycles. The same replay shows the pump's first correction with the
   right sign (vtune up 81 mV at the first edge and 70 to 89 mV up for five cycles); the end reading lands in
   the ringing of the entry above, and vtune had sagged 13 mV during the 12 ns reset, when only four nodes
   are set. A pure phase deviation leaves vtune at its lock value, so the end-point drift has no defined
   sign. Fix: the check reads vtune's move across the first pump pulse, from half a period before the first
   counted reference edge to half a period after it, where both samples fall between pulses, and judges its
   sign against the deviation through the fitted slope (test_lock_corners: a first pulse of either sign
   against a ten-cycle drift of the other). Rerun at fast, the first pulse moved vtune up 84.2 mV against a
   -77.8 ps deviation and the check reads 1, while vtune's drift over the ten cycles was -34.9 mV (run
   lc-fast-1222, ten cycles on transistors, cells before the new divider, schematic). Slow was not rerun.

Open: model agreement of 23.9 % at typical
   With the model and the logic's calibration run first at typical, the logic chose band 10, vbcode 35 and
   wcode 4 for the 9 MHz code, and the whole deck at those codes, released with 673 ps of error and stepped by
   75 ps 275 ns after release, peaked 50.5 ns after the first moved edge and overshot by 15.07 ps, against the
   model's 62.6 ns and 12.10 ps at the same codes (run lb-typ-1222, schematic and model). Both figures say the
   transistor loop is faster and less damped than the linear loop, by about a fifth; the pump's pulsed charge,
   the divider's delay and the varactor load at the lock point are the terms to compare. The lock settled to
   -11 to -13 ps before the step and to -5 to -8 ps after it, so the step's last shift reads 80.0 ps. Not traced
   yet; first attempt at typical.

Open: whole deck slow to settle on the new cells at the preset codes
   On the tree with the new divider, detector and oscillator core, the release at vbcode 47, wcode 4 and the
   searched band 2, without the model, started 673 ps off and was still 128 ps off in the 20 cycles before the
   75 ps step 275 ns after release, and 78.5 ps and 949 ppm off at the end, with 21.3 mW and 5.29 mV of vdda
   ripple (run lb-typ-1222b, schematic). In sign-off run ci-1222 the logic's codes (band 0, vbcode 40, wcode 3)
   behaved the same, and the cycle-by-cycle frequency of that run shows the cause: the lock point sits near
   vtune 0.75 to 0.82 V at the top of the window, where the up source has little headroom and the gain is low,
   because the bank's top fell under the new prescaler's load (entry on the bank top at slow, Oscillator).

Open: early-feedback release on the detector of the second landing, and its settling on the new one
   The whole deck at typical, released at preset codes (vbcode 47, wcode 4, band 10) with the feedback edge
   727 ps ahead of the reference, drove the phase error the wrong way by about 63 ps a cycle, from -727 ps to
   -2441 ps in 28 cycles, slipped a cycle and was still 2073 ps off with a frequency error of 11844 ppm 275 ns
   after release (run lb-typ-1222, schematic). The detector runs while the pump is held, so at release it
   pairs the early feedback edge with the reference edge before it. The behavioural stand-ins gave the same
   (1877 ps after 120 ns, run beh1). The fix is the detector's, held in reset until pump_en and released on
   the reference's falling edge. On that detector, with the new divider and oscillator core, the same release
   corrected the right way with no slip, crossed zero 22 cycles after release and overshot to +199 ps, and was
   back at +42 ps with 1556 ppm of frequency error 275 ns after release (run lb-typ-1222b, schematic), so the
   direction is mended and the early-feedback rows now wait on the settling time at the preset codes, which was not
   traced.

Damping margin made up where the step has no undershoot
   The read of phase_margin_from_step took the damping from the first overshoot and the undershoot after it,
   and where the step response settled from above it took a damping of 1, so it returned 76.3 degrees at every
   code and did not read the loop. Fix: the damping is read only where both extremes exist in the response,
   and otherwise the model bench prints no damping margin for that code, no pm_step_error_deg, and a note with
   the reason (test_model_loop: synthesised second-order steps, a step settling from above, and the core loop
   at 3 and 9 MHz crossover).

Start error placed on a probe without the filter
   The typical whole deck with the pump's reservoirs released with only 351 ps of phase error against the
   700 ps aimed at, so lock_typical_start failed (run klu-typ). The reference was placed from an open-loop
   probe of bias, regulator, oscillator and dividers, while in the whole deck the 160 pF of the pump's
   reservoirs charge from vdda as the regulator starts, and the feedback edge before release came 322 ps
   earlier. Fix: the phase probe is the whole deck itself, held at preset with the pump off, run to 6 ns past
   release. The first cycle after release then read 673 ps (run startchk, whole deck to 15 ns past release,
   schematic). The probe holds the reference input low, so the detector and refdiv2 do not switch before
   release as they do in the run, which may account for the 27 ps short of the 700 ps aimed at; not traced.

Whole deck at 4 ps steps wrote a repeated time stamp
   To shorten the typical whole deck, it was run with 4 ps steps in place of 3 ps (9 % less CPU time on a
   60 ns test). The 420 ns run took 88 CPU minutes and then stopped in the waveform reader, because two time
   points 33 ns in printed the same at twelve digits (run verify_A2). The step stays at 3 ps. Fix: the third
   pump attempt settles the loop about 170 ns after release, so the run stops 275 ns after release, and the
   lock figures of the first 320 ns of the 445 ns record (run ci-1221) are those the bench now prints.

Feedback divider does not count at slow in the loop
   At the slow corner the prescaler output stays low with the oscillator on band 24 at 6.41 GHz, fed by the
   bias and regulator cells, so the counters never count. The tank swings about 0.55 V differential peak. The
   oscillator probe of the two-run lock bench gives no counted edge in 17 ns after reset, and the ten transistor
   cycles started in lock give a count error of 11 while vtune runs to 1.0 V (run corners/slow). The feedback
   bench shows the same prescaler failing at slow with the tank's drive. The new divider counts at slow
   (feedback bench, run div-slow); the loop bench has not been rerun with it.

Count check gained a cycle on an edge coincidence
   In the first fast run of the two-run bench the feedback edge fell within a picosecond of a tank zero
   crossing, and counting tank edges between feedback edges gave 33 once for a divider that counts 32. Fix:
   each feedback edge is matched to its oscillator edge by the circular mean of the divider delay, and the
   count is the difference of edge indices (a count error of 0 on the same waveform).

Reset edge of the counters read as a count
   The counters raise fb as rstb ends, before any count, and the first counted edge comes 5 ns (fast) to
   10.5 ns (typical) later, so a 16 ns divider probe found one edge. Fix: edges within 1 ns of reset are
   skipped and the probe runs to 21 ns.

Settling at slow and fast is slewed by the flat top of the tuning curve
   After release with 0.7 ns of phase error the pump drives vtune to 0.85 V at fast and 0.90 V at slow, where
   Kvco is 60 to 76 MHz/V, so the error falls by only 2 to 4 ps a cycle. It crosses zero after about 330 ns at
   fast and 200 ns at slow, and at slow it then undershoots to -324 ps. Fix: the tuning fit reaches 0.95 V and
   the settling run gets 800 ns before the step. A flatter Kvco remains the design fix.

Notch in the fitted tuning curve at the preset
   In sign-off run ci-1222 the fit at slow and fast gave the 0.65 V point 13 to 17 MHz below the line through
   its neighbours (6.3839 GHz between 6.4068 and 6.3866 GHz at slow), so the stand-in's tuning curve turned
   round between 0.65 and 0.70 V (fit_kvco_mhz_per_v -456 at slow and -495 at fast). Only the 0.65 V probe
   carries the counters, and it ran to 21 ns while the others stopped at 10 ns. The tank still drifts after
   4 ns while the taps and the regulator settle: one 0.60 V probe at fast read 6.4451, 6.4239 and 6.4201 GHz
   over 4 to 10, 10 to 16 and 16 to 21 ns (run probe21, schematic). Fix: every probe runs to 21 ns and is read
   from 12 ns.

Open: feedback-early pulse pulls vctl down by 0.4 V at fast
   In the settling run at fast the 75 ps reference step (feedback 46 ps early) takes vctl from 0.66 to 0.26 V
   and x from 0.53 to 0.15 V in one pulse, while the +29 ps pulses of lock move vctl by +33 mV. vtune follows
   to 0.38 V for about 3 ns, and the phase error jumps by 112 ps in one cycle (overshoot 41.5 ps). At slow the
   same step recovers smoothly (overshoot 2.8 ps). The oscillator's response below 0.45 V is an extrapolation
   of the fit. The cause is not found yet.

Frozen noise points of the oscillator did not converge
   The first .noise runs on the oscillator with the tank and its coupled gates held at the voltages of one phase
   aborted, first because the input source had no ac value and then because the prescaler's and div2's latches
   found no operating point with their inputs frozen. Fix: an ac source apart from the circuit serves as the
   noise input, and the prescaler and div2 stay on the tank in the kick runs but are left out of the frozen
   points, which they reach only through their input gates.

Impulse sensitivity read before the phase had settled
   With 30 kicks 6.4 periods apart the crossing delay still moved by about 3 fs a period in the read window,
   because the phase follows the amplitude as it settles for several periods after a kick (a ratio of about
   0.65 a period), and the delay spread over one window reached 9.5 fs against shifts of up to 180 fs (run
   jitter-isf1, schematic). Fix: 20 kicks 10.4 periods apart, with a spread of 3.8 fs in the window (run
   jitter-model-slow).

Impulse sensitivity window one crossing short
   On the mended common-mode amplifier the model bench at slow stopped with fewer than 3 crossings in the
   window before the first kick at 12.0 ns (run pv-1223, `signoff sim` on a clean clone of commit 96774fa,
   extraction). The window was exactly three median periods (156.60 ps), while before the first kick the tank
   still ran at 156.72 to 156.74 ps a period as the common-mode loop settled, so a window that began just after
   a crossing held two. Fix: the window is three and a half periods, which holds three or four crossings
   (model/jitter.py, shift_window, with a test on a tank 0.08 % slower before the kick).

Open: oscillator's share of the jitter above its budget
   The estimate at slow gives the oscillator 0.395 ps of the 0.459 ps total, against 300 fs planned, and the
   free-running tank -89.7 dBc/Hz at 1 MHz from 6.4 GHz (run jitter-model-slow, schematic). The noise current
   into the tank from 1 to 10 MHz is several hundred times its level at the carrier (0.83 against 0.04 nA/rtHz
   at one frozen phase). It comes from the regulator's output (28 nV/rtHz from 1 to 10 MHz, 0.48 uV/rtHz at
   10 kHz) and the tail's gate (37 nV/rtHz at 1 MHz, from ib1 through a mirror of 60), and the ISF's mean
   (0.24 of 0.78 rad/pC rms) brings it up round the carrier (run jitter-probe). The total holds the row's
   1.5 ps and the 1.1 ps stretch on the schematic. Not mended: a filter on the tail's gate and a quieter
   regulator output would cut it.

Oscillator
----------

Kvco read from an unsettled vtune
   The vco bench drove vtune through 5 kohm, and the varactors pushed it up to 75 mV high as the tank started,
   settling in about 4 ns. Kvco at 0.50 V then read 650 MHz/V instead of about 1200. Fix: vtune is driven
   through 500 ohm and settles within 1 ns.

No oscillation in the first gm cell
   A 16 um nmos and 40 um pmos pair drew 0.2 mA on the 1.0 V stack, because the two thresholds leave little
   headroom. Fix: pairs widened to 80 um and 180 um.

Kvco of 20 MHz/V
   The tank peaks near vdda while the varactor only turns on above vtune plus about 0.45 V. Fix: twenty 10/0.5 um
   single-finger varactors a side, which gives about 190 MHz/V between 0.6 and 0.7 V at typical.

Overlap of 51 % at the 31 to 32 carry
   Scaling the bank switches by finger count left the top bit with proportionally less off capacitance. Fix: the
   bank is made of identical units scaled by m, and the bias resistor length doubles with each bit. The least
   overlap at slow is now 60 %.

No start in the first bench run
   The 0.5 pF tail-gate filter charges from 50 uA in about 5 ns, so a run from ``uic`` never started. Fix: the
   bench starts from the operating point with an unbalanced ``.ic`` on the tank.

No start at slow and -40 C on the trimmed rail
   At ss and -40 C the two thresholds of the directly cross-coupled pairs add to about 1.04 V. Every band used
   to start there only because vdda rose to 1.107 V with the +11 % error of the first reference. With vdda
   trimmed to 1.0 V, band 32 did not start at slow and -40 C (ldo_vco_tb, schematic), and the small-signal start
   ratio at band 32 and vtune 0.8 V was 0.22. Neither a larger tail nor forward well bias was enough. Fix: both
   pairs are cross-coupled through MIM, the nmos gates sit at a replica's vbn and the pmos gates at vbp from a
   common-mode loop, so the stack needs one VGS and the tail's drop. Band 32 at 0.8 V now has a start ratio of
   2.87 there (run start-slow-m40, schematic).

Tail current of 1.9 mA at slow
   With the tail at 44 units of the 50 uA line, the coupled core drew 1.90 mA at slow at both ends of the
   temperature range, and its start ratio at slow and 105 C was 2.04 at band 32 (prototype deck, schematic).
   Fix: 60 units, which give 2.2 mA at slow and 2.9 mA at fast.

Common-mode loop read with the loop opened at vbp
   An ideal source on vbp, with the amplifier's output on a large inductor, showed a crossing at 2.2 MHz with
   about 10 degrees of margin. The source hid the load that sets the dominant pole: the coupling capacitors,
   Miller-multiplied through the pmos pair, behind the gate-bias resistors. Opened at the amplifier's gate
   instead, the loop crosses near 0.9 MHz with about 80 degrees at typical (prototype deck, schematic).

Bank and Kvco moved up at fast with the coupled gates
   Behind the coupling MIMs the pairs' gates load the tank less, most of all at fast and -40 C, where the bank top
   rose from 6.53 to 6.70 GHz. The bands used at fast then ran up to band 37, across the 31 to 32 carry where
   the gain trim switched off, and Kvco spread from 152 to 248 MHz/V (ratio 1.63, run core1-fast, schematic),
   with the gain at 0.50 V about 25 % above that at 0.80 V inside each band. Three probes on six bands at fast
   (kp-v1 to kp-v3) moved the fixed MIM and the varactor sections without flattening the bands. Fix: the fixed
   MIM grows from 14 to 15 um square, the replica gate goes from 0.81 to 0.86 of vdda, which lifts every tap by
   about 50 mV, and the trim is switched in from band 16 up (band[5] or band[4]). Kvco is then 178 to 230 MHz/V
   (1.29) at fast, 175 to 211 (1.21) at slow and 178 to 217 (1.22) at typical (runs core2-fast, core2-slow,
   core2-typical, schematic). The bank top at slow is 6.464 GHz, 14 MHz above the row.

Varactor gain peaked in the middle of the window
   With the varactor turned round, three equal 4 um sections on taps 70 mV apart gave 147 to 277 MHz/V over
   bands 0, 31 and 63 at typical, because the 0.2 V swing on the coupling nodes smears each transition wider
   than the stagger. Fix: taps 0.14 V apart, with the outer sections about twice the middle one.

Kvco fell across the bands in use
   With the gain flat inside each band, bands from 6.09 to 6.51 GHz still spread by 1.22 to 1.30, since a fixed
   capacitance slope gives a gain that goes as the cube of frequency. Fix: trim sections of 8 % of each
   section, switched in from band 16 up.

vco bench read the turned-round tuning as reversed bands
   The bench took the frequency at 0.50 V as the band's lower edge and stopped with "fmax is not above fmin"
   (run v3-typical). Fix: a band is the lower and higher of its two window ends.

Bank fault no longer reached the target range
   With the bank top at 6.57 GHz the 31 to 32 carry lies below 6.15 GHz, so doubling the top bit leaves the
   overlap row met. Fix: the planted fault doubles bit 4 instead, which opens a 260 MHz gap at the 15 to 16
   carry at slow.

Kvco ratio 1.32 at fast
   With vdda at the reset trim code, bands 3 to 15 gave 176 to 223 MHz/V and bands 16 to 28 gave 179 to
   231 MHz/V at fast (run v4-fast, schematic). The in-band spread is 1.19 on the regulator against 1.09 on an
   ideal 1.0 V supply, which points to vdda, 6 % low at fast before trim, through the replica gate. Fix: vdda
   trimmed at each corner (1.21 at fast), and later the retune above (1.29 with the coupled core).

Bank top at slow below the row under the new prescaler
   The fixed tank MIM was sized while the vco bench still loaded the tank with the old prescaler. The new
   prescaler couples its clock gates to the tank through 14 um MIMs (CIP and CIN), so with C38 and C39 at 15 um
   square sign-off run ci-1222 (the whole .ci/run on this tree) read a bank top of 6.451, 6.403 and 6.542 GHz at typical, slow
   and fast (schematic), against 6.51, 6.46 and 6.60 GHz with the old prescaler. Slow missed the 6.45 GHz row,
   and Kvco at fast spread from 168 to 223 MHz/V (ratio 1.326). At slow band 0 reaches only 6.3925 GHz in the
   window, so the logic's calibration finds no band for N = 32 and the model and the two-run form have no codes.
   At typical the logic takes band 0, and the whole deck settles near vtune 0.75 to 0.82 V at the top of the
   window, where the up source has 72.9 mV of headroom (pump bench at the 0.75 V preset, run ci-1222) and the
   gain read from that run's cycle frequencies between 0.73 and 0.81 V is about 140 MHz/V. The
   release overshot to -235 ps and was 172.7 ps and 1426 ppm off 490 ns after release, and the early-feedback release
   154.3 ps and 1535 ppm off (run ci-1222, loop bench, schematic), so the lock rows at typical fail there.

   C38 and C39 were shrunk together. At 14.4 um square the top rose to 6.472 GHz at slow and 6.602 GHz at fast,
   with Kvco 171 to 216 MHz/V (1.26) at slow and 178 to 228 MHz/V (1.29) at fast (runs bank144-slow and
   bank144-fast, schematic). The top moves by about 0.06 % per um2 of MIM, about half of the first estimate,
   so 14.4 um left slow only 22 MHz above the row. Fix: 14 um square, the size from before the retune for Kvco at fast above, with that
   retune's replica gate and trim kept. It gives the figures below on the vco bench alone (schematic), and the
   same figures at slow and fast on the merged tree (runs mim14-slow, mim14-fast).

   ===============  ========  ========  ===========  ==========  ============  =====  =============
   Run              fmin GHz  fmax GHz  Overlap (%)  Dead bands  Kvco (MHz/V)  Ratio  Bands in Kvco
   ===============  ========  ========  ===========  ==========  ============  =====  =============
   bank140-typical  5.622     6.557     67.0         0           177 to 219    1.238  23
   bank140-slow     5.522     6.518     64.2         0           166 to 215    1.297  20
   bank140-fast     5.755     6.642     67.0         0           179 to 233    1.299  25
   ===============  ========  ========  ===========  ==========  ============  =====  =============

   Kvco at fast keeps its spread from the trim step at band 16 (233 MHz/V) to band 33 (179 MHz/V), so the
   ratio sits at the 1.3 row. The 166 MHz/V at slow is the step of band 14 from 0.75 to 0.80 V, while its
   other steps read 182 to 202 MHz/V.

Open: Kvco at slow and -40 C
   On the untrimmed vdda of 1.113 V the replica gate, at 0.81 of vdda, lifts every tap by about 90 mV, and
   local Kvco is 136 to 230 MHz/V over bands 4, 15, 16 and 24 (four-band deck, schematic). With the coupled core
   and the trimmed vdda the full vco bench gives 190 to 242 MHz/V (ratio 1.27) over 20 bands, just above the
   240 MHz/V row (run core2-slow-m40, schematic).

Common-mode loop offset under mismatch
   The duty bench runs the oscillator on the bias cell and regulator with the kit's mismatch models (band 8,
   20 samples). In samples 1, 3, 12, 17 and 18 the tank died after the start kick or settled at 0.09 to 0.40 V,
   against 0.52 to 0.86 V in the others, at every corner (runs ldoduty-duty-typical, -slow and -fast,
   schematic). The common-mode amplifier had a split tail. Each source of the pair had its own 0.4/0.5 um sink
   (M66, M67, about 3.4 uA), joined by R69, about 130 kohm of rhigh, so a mismatch between the sinks appeared
   across R69 as input offset. In sample 1 the sinks carried 3.65 and 3.07 uA, and the operating point put vcm
   58 mV below vhalf. The cell alone, on an ideal 1.0 V rail and 50 uA of bias, gave offsets up to 43 mV over 20
   samples at typical (run vcocm-offset, operating point, schematic).

   The offset alone does not stop the tank. The bench's kick (.ic at 0.6 and 0.4 V) holds the tank midpoint at
   0.5 V in the initial operating point, which opens the loop there, and the amplifier parks vbp near one end
   by the sign of its error. In sample 1 vbp started at 0.89 V, the pmos pair was starved, the midpoint fell to
   0.16 V and the loop slewed vbp back at about 30 mV/ns, far slower than the 7 ns run. Kicked about its own
   midpoint of 0.44 V, the same sample oscillates at 0.79 V (run vcocm-old1, schematic). On the mended core the
   old kick still left sample 1 at 0.23 V of swing and samples 8, 9, 11 and 16 at 0.61 to 0.71 V at the end of
   the run (run vcocm-duty-typical, schematic).

   Fix: the pair shares one tail, with the degeneration split into two equal resistors from each source to the
   tail node, so that the tail's own mismatch splits evenly between the sides. The drop across the degeneration
   must stay small, because the sources sit near 0.19 V at slow and -40 C, so the current is cut to about 1.1 uA
   a side and each resistor carries 34 mV. The pair and the mirror are made long to hold their own share down.
   The duty bench now kicks the tank about the midpoint that its trim search finds at the operating point
   (figure tank_midpoint_v). A start from enable, where vbp begins wherever the off state leaves it and the loop
   has to slew it back, was not simulated.

   ========  ======  ==========================  ===================================================
   Device    Type    Size                        Purpose
   ========  ======  ==========================  ===================================================
   M64, M65  nmos    8/2 um                      input pair, 1.4 mV sigma of threshold difference
   R69, R70  rhigh   1/21 um, 31 kohm            degeneration, under 0.5 mV of offset at 34 mV drop
   M66       nmos    0.5/2 um                    shared tail, 2.2 uA at typical
   M68, M69  pmos    4/4 um                      mirror, gm below the degenerated pair's
   ========  ======  ==========================  ===================================================

   The cell's offset over the same 20 seeds (operating point, ideal rail and bias, runs vcocm-offset/try1*,
   schematic) and the loop opened at M64's gate (loop gain from an AC source behind a 1 GH choke, runs
   vcocm-loop/before and vcocm-loop/try1, schematic) give:

   ===============  =================  ===================  ===================  ==================
   Corner           Worst offset (mV)  Crossover (MHz)      Phase margin (deg)   Before (MHz, deg)
   ===============  =================  ===================  ===================  ==================
   typical          2.8                0.90                 82.9                 0.88, 86.9
   typical, -40 C   2.9                0.95                 82.4                 0.84, 86.6
   slow             3.8                1.06                 81.6                 1.16, 85.8
   slow, -40 C      3.7                1.15                 81.3                 1.14, 85.9
   slow, 105 C      3.9                0.96                 82.4                 1.22, 86.1
   fast             2.8                0.76                 83.5                 0.69, 87.3
   fast, -40 C      2.7                0.78                 83.3                 0.65, 87.1
   fast, 105 C      3.0                0.71                 83.8                 0.74, 87.4
   ===============  =================  ===================  ===================  ==================

   The crossover stays below the coupling corners near 5.5 and 10 MHz at every corner. In the duty bench at
   typical the tank midpoint sits 8.2 mV below vdda/2 to 0.9 mV above it over the 20 samples, which includes
   the divider's own mismatch and the cell's systematic -2 mV (run vcocm-duty-typical2, schematic). The
   vco_start bench at slow gives a least start ratio of 3.03 at -40 C and 2.38 at 105 C, with the tank's common
   mode at 0.493 and 0.583 V while it oscillates (run vcocm-start-slow, schematic), against 3.00 and 2.39
   before. The vco bench rows still hold (schematic):

   =================  ========  ========  ===========  ==========  ============  =====
   Run                fmin GHz  fmax GHz  Overlap (%)  Dead bands  Kvco (MHz/V)  Ratio
   =================  ========  ========  ===========  ==========  ============  =====
   vcocm-vco-typical  5.612     6.539     67.3         0           182 to 215    1.179
   vcocm-vco-slow     5.513     6.497     66.2         0           169 to 211    1.245
   =================  ========  ========  ===========  ==========  ============  =====

Open: Kvco spread at fast after the common-mode amplifier change
   On the mended common-mode amplifier the vco bench at fast gives local Kvco of 160.9 to 239.6 MHz/V over
   bands 11 to 36, a ratio of 1.489 against the 1.3 of the project row, where run ci-1222e gave 179 to 232 MHz/V
   (ratio 1.2999) on the split-tail amplifier (run pv-1223, `signoff sim` on a clean clone of commit 96774fa,
   schematic). Within one band the ratio over 0.50 to 0.80 V is 1.25 (band 11) to 1.32 (band 36). The greatest
   figure is at band 16, where the extra 8 % varactor sections join, and the least at band 36, the lowest band
   that still reaches 6.15 GHz; the bank sits 24 to 43 MHz higher than before (fmin 5.779 against
   5.755 GHz, fmax 6.685 against 6.642 GHz), so band 36 now enters the window. The vco_start bench at fast and
   -40 C reads the tank's common mode at 0.430 V 2 to 4 ns after start, against 0.489 V before (same run), while
   the duty bench's operating point puts the midpoint at 0.494 V: the vco bench reads the tank before the
   common-mode loop, which crosses near 0.8 MHz, has moved vbp (pending vco_read_time), and the smaller
   amplifier current leaves vbp at a different start. Typical (182 to 215 MHz/V, 1.179) and slow (169 to
   211 MHz/V, 1.245) hold. The model bench's settle fit at fast now moves the tank by -2261 ppm after the read
   (time constant 250 ns), against +220 ppm on the split-tail amplifier (same runs), so at fast the early read
   is furthest from the settled tank. Not mended; the read of the settled tank would show whether the spread is
   the oscillator's or the early read's.

Output divider and buffer
-------------------------

Outputs stuck at the common mode
   lv nmos carries about 65 uA/um at 0.7 V, so 4 um devices could not take the tail current. Fix: the clock pair
   widened to 16 um and the data pairs to 12 um, and the input bias tap raised to 0.82 V.

Tail current 20 % low
   A 4/0.3 um tail mirror lost current to DIBL at a 0.14 V tail. Fix: 10/0.5 um.

Duty cycle spread doubled with a wide buffer pair
   A 54/0.2 um output-buffer pair slowed the divider's edges and turned latch offsets into timing error (0.88 %
   rms). Fix: back to 24/0.13 um, latch current raised, wider loads (0.30 % rms at typical).

Divider failed with 0.2 V of input
   The free-running rate sat at 11.4 GHz input-equivalent, far above the band. Fix: the hold pair widened to
   20 um (free run now 7.5 GHz) and the coupling capacitors doubled to 300 fF.

Duty cycle under mismatch, oscillator included
   The duty bench drives div2 and outbuf from the oscillator itself. Under mismatch it read 47.93 to 51.85 % at
   typical over 17 of 20 samples, 49.00 to 53.94 % at slow over 16 and 48.31 to 51.43 % at fast over 19 (runs
   ldoduty-duty-typical, -slow and -fast, schematic). In the remaining samples the output did not divide by two,
   or there was none, because the tank had died or settled low, and the outliers were the samples with a weak
   tank. Both came from the oscillator's common-mode loop and the bench's kick (oscillator, common-mode loop
   offset under mismatch). With the oscillator's devices free of mismatch and every other cell's kept, the
   20 samples gave 49.40 to 50.50 % at typical with a tank of 0.80 to 0.82 V (run ldoduty-duty-vcoideal,
   schematic), so div2 and outbuf hold the row on their own. Fix: the mended common-mode amplifier and the kick
   about the tank's own midpoint. Every sample now runs, and the row holds:

   ===================  =======  ================  ==================  ==========
   Run                  Samples  Duty cycle (%)    Tank amplitude (V)  CPU (min)
   ===================  =======  ================  ==================  ==========
   vcocm-duty-typical2  20/20    49.29 to 50.36    0.78 to 0.83        10.4
   vcocm-duty-slow      20/20    48.94 to 50.57    0.70 to 0.76        9.8
   ===================  =======  ================  ==================  ==========

   The fast corner was not run on the mended core.

Bias and regulator
------------------

Reference without a flat temperature point
   An nmos diode plus the PTAT drop gave a temperature-flat sum of only about 0.40 V. Fix: a pmos diode.

Amplifier input pair in triode
   An 8/1 um load at 100 uA needed 0.9 V of gate-source voltage, so vdda sat at 1.08 V and the loop was lost.
   Fix: wider loads.

Wide pmos fingers
   lv pmos with 80 um fingers showed a much higher threshold than with 5 um fingers. Fix: mirrors use fingers of
   5 um or less.

Rejection of 16 dB at 1 MHz
   vref carried the bias cell's supply ripple at -23 dB. Fix: a 100 kohm and 20 pF filter inside the regulator,
   and a 400 uA amplifier tail for loop gain at the slow corner.

Light-load phase margin of 43 degrees
   Fix: a 0.15 pF feed-forward capacitor across the upper divider arm (50 degrees at 1 mA).

Replica threshold 36 mV off
   A 2/2 um replica sits 36 mV above the threshold of the filter's 0.15/2 um unit. Fix: the replica is built from
   the filter's own unit.

Flat reference at 0.72 V
   Lengthening the PTAT resistor until its slope cancels the pmos diode's puts the flat point near 0.72 V, too
   high for the V-to-I follower at 1.14 V. Fix: a 410 um rppd from vref to ground scales the sum to 0.601 V
   (PTAT resistor 57 um). vref still moves -6.2 % at fast and +4.2 % at slow with the diode's threshold, which
   the vdda trim takes out.

Trim reach of -3.1 % at slow
   895 ohm segments in the lower divider leg left +1.1 % at slow with code 7. Fix: 970 ohm segments.

Trim step of 1.53 % at fast
   The step grows toward code 0, where the lower leg is shortest. Fix: 940 ohm segments, with the fixed part of
   the leg lengthened to hold code 4 (steps 1.04 to 1.47 %).

Trim bits not applied in the regulator bench
   Bits kept in one indexed control vector were not substituted by alter, so the bench ran at code 7 and
   printed 0.973 V at typical. Fix: one scalar vector per bit.

Open: pass device headroom of 70 mV (three attempts)
   The row needs a drop of vdsat plus 70 mV, at least 214 mV at slow, and 1.14 V less 0.98 V leaves 160 mV.
   Attempt 1: trimming vdda to 1.008 V raised the drop from 127 to 132 mV against 158 mV of vdsat. Attempt 2:
   a lone copy twice as wide reaches 150.6 mV of vdsat. Attempt 3: eight times as wide reaches 144.3 mV, where
   the model's vdsat stops falling (about 4.4 kT/q at 105 C). Out of reach with this pass device. The rejection
   and loop-gain rows are met instead (gm/gds 8.1, loop gain 32.6 dB at 1 MHz at slow).

Detector and small dividers
---------------------------

Detector gain of 1.56 near zero
   Reset taken from the internal evaluate nodes cut the later pulse before its driver settled. Fix: the reset NOR
   takes the driven upb and dnb, with a 198 ps overlap at typical (273 ps at slow).

Time step too small in the detector bench
   Reference and feedback edges 5 ps apart with a 2 ps step stopped ngspice. Fix: a 5 ps step in that bench.

Reset overlap on the switches' turn-on knee at fast
   The reset overlap of 73, 104 and 142 ps at fast, typical and slow came from a NOR of the first stages, whose
   series pmos slow down far more with heat than the pump's steering chains do. From the detector's output edge
   to half swing on the switch gates the chains take 57 to 62, 73 to 78 and 98 to 100 ps (runs char-1222-fast,
   -typical, -slow, schematic), so at fast the overlap left about 10 ps over the switches' turn-on, and the
   settling run rang on the knee. Fix: the reset runs through a quarter-scale copy of the pump's dn steering
   chain. Fed from the detector's au and ad nodes the copy gave 212 ps at typical (run proto-1222-p0), because
   those nodes also drive the output buffers and the first stage falls slowly. Fed from inverters of its own,
   with the first stage's reset devices doubled and the copy sized as in the pump (run proto-1222-p6b), the
   overlap is 105, 145 and 198 ps in the detector bench with the pump as load (runs proto-1222-p6), and 157 ps
   at typical on the pump bench (run pump-1222-typical). The overlap is now 1.7 to 2 times the chain delay at
   every corner, against the plan's chain delay plus about 30 ps, because the detector's own reset path (the
   first stage's inverter, its discharge and its recharge) adds three more gate delays.

Enable retiming skewed the detector
   The flip-flop that retimes pump_en took its clock from ref, which loaded ref with about 3 um more gate than fb.
   The up output then started later and the dn pulse was 11 ps wider at zero offset (run proto-1222-p6, typical).
   Fix: the flip-flop is clocked through two minimum inverters, and fb carries a dummy inverter of the same size.
   Both pulses are now 150 ps wide (run proto-1222-p6b).

Release paired the feedback edge with the wrong reference edge
   The detector ran while the pump was held, so at release its state decided the pairing. A feedback edge ahead
   of the reference was paired with the reference edge before it, and the pump drove the oscillator the wrong way
   for nearly a period in every cycle until cycle slips ended it. Fix: while pump_en is low the reset is held, and
   a flip-flop clocked on the falling edge of ref releases it half a period from either rising edge. The pump
   bench releases the detector with the feedback 2 ns ahead and behind at the open-loop frequency of N = 31 and
   32 and checks the sign of the first pulse (release_sign_ok). At slow the first version missed a feedback edge
   that came 0.65 ns after release, because the first stage's 1 um precharge devices had not yet recharged x
   (run pump-1222-slow), so the first pulse was up. With 2 um precharge devices every case gives the right sign
   at every corner (runs release-1222-typical, -slow, -fast).

Pump bench did not predict the loop's offset
   The pump bench held vtune with a source and drove both inputs through 100 ohm with 50 ps edges. It gave a
   static offset of 4.6 ps at typical, while the whole deck settled with a mean error of -12.7 ps. With the new
   detector the held bench gives -1.1, -3.8 and -14.0 ps at 0.55, 0.65 and 0.75 V (run held-1222-typical,
   schematic). The bench now runs in the loop's conditions: fb through a copy of the counters' output stage,
   ref loaded by refdiv2, vtune free on C3, the varactor's load and the window comparators, and the offset read
   at the detector's pins from vtune's drift. It gives -12.8, -12.7 and -16.9 ps at typical (run
   pump-1222-typical). Most of the difference comes from the feedback edge. The counters' 4/2 um output stage
   gives fb a 10 to 90 % time of 66 ps against 40 ps for the reference, and the difference lies above mid-rail,
   where the detector's evaluate devices take their current. The detector's dn then answers 8.8 ps after its up
   for inputs crossing mid-rail together (run asym-1222-now, typical). Input buffers of low threshold in the
   detector cut that only to 5.1 ps (run asym-1222-b2) and were not kept. A sharper output stage in the counters
   would remove most of it. The old detector in this bench gives -12.74 ps at the 0.65 V preset (run
   oldpfd-1222-typical), within 0.1 ps of the whole deck's mean error on the same detector.
   The drift is read on pairs of cycles, because refdiv2 loads ref differently on alternate edges and the cycle
   means of vtune alternate by about 2 mV, and from the sixth cycle after release, by which the filter's release
   transient has settled (run pump-1222-try1 read from the third cycle and moved the zero by 5 ps).

Static offset with the replica reset (fifth attempt at the pump offset rows)
   With the replica reset and the bench in the loop's conditions the static offset is -12.8, -12.7 and -16.9 ps
   at typical, +8.0, +20.7 and +21.1 ps at slow and -16.5, -19.5 and -24.9 ps at fast, at the presets 0.55, 0.65 and 0.75 V
   (runs pump-1222-typical, -slow, -fast, schematic). The typical row, met at 4.6 ps on the held bench, is
   missed because the bench now sees the feedback edge of the loop. At slow the overlap of 222 ps, against
   146 ps before, lets vctl move by up to 212 mV in a cycle, and the offset turns positive. The up and dn
   current difference at the top of the window was not cut (design review, third round, X3). The sixth attempt
   shortens the reset and sharpens the feedback edge.

Open: static offset after the shorter reset and the sharper feedback edge (sixth attempt at the pump offset rows)
   With the detector's pins driven as in the loop and vtune held at 0.65 V, the first stage's y node fell 47 ps
   after ref, the copy's own inverter answered 45 ps later on that slow edge, the copy's NAND and driver took
   78 ps to rst, and the first stage's discharge and recharge took another 49 ps, so y stayed low for 172 ps
   (run rst-1222-base, typical, schematic). Wider evaluate, discharge and recharge devices or wider copy
   inverters gained 10 to 16 ps, and a pull-up on y from the NAND's output, with or without a device that opens
   the evaluate stack, loaded the NAND and gained at most 22 ps (runs rst-1222-k1 to -k123, -a and -h1, -h2).
   Fix: the copy's input inverters are skewed high (6 um pmos, 0.5 um nmos) and the NAND's pull-ups are 1 um,
   so the reset starts about 30 ps sooner and y carries less load. The copy of the pump's NAND and driver is
   unchanged. The counters' feedback stage went from 4/2 um to 12/6 um, with 4/2 um before it, and the pump
   bench's copy with it. fb's 10 to 90 % time at the detector is now 39 ps against ref's 40 ps at typical (68 ps
   before), and the detector's dn follows its up by 1.1 ps instead of 11.4 ps. At slow the edges take 63 and
   42 ps with dn 5.8 ps late, and at fast 26 and 38 ps with dn 2.9 ps early (runs rst-1222-s1g-typical, -slow,
   -fast).
   On the pump bench the overlap is 123.7 ps at typical and 175.4 ps at slow (157 and 222 ps before), and the
   static offset is -4.5, -4.3 and -7.4 ps at typical and +16.1, +23.9 and +23.1 ps at slow at the presets
   0.55, 0.65 and 0.75 V (runs pump-rst-typical, -slow, schematic). At fast the overlap is 84.7 ps and the
   offset -8.3, -10.3 and -14.4 ps (run pump-rst-fast, its six static runs; the sweep was not finished). The sharper feedback edge moved the offset
   by about +9 ps at every corner, which brings typical within the 10 ps row but not the 5 ps one, leaves
   fast at 14.4 ps and takes slow further from zero. The positive part at slow comes with a vctl excursion of 167 mV against
   53 mV at typical, which points to the pump rather than the detector, but it was not separated. The up and dn current difference at the top
   of the window was not cut, because one bench run at one corner takes about 30 minutes and no design change
   was left to try in this attempt. Open: the pump's dynamic offset at slow.

Open: charge per picosecond not linear within 10 %
   Over -30 to +30 ps at the 0.65 V preset, vtune's drift per cycle steps by 47 uV/ps with the feedback early and
   70 uV/ps with it late at typical, 21.2 % off the line (run pump-1222-typical), and 13.8 % at slow and 25.5 %
   at fast (runs pump-1222-slow, -fast). The curve is smooth, with no dead zone. Each point starts from the same
   preset, but the filter's step at release leaves vtune at 0.59 to 0.66 V over the sweep, and the held bench's
   charge per picosecond fell by a third from 0.55 to 0.75 V (run held-1222-typical), so part of the curvature may be the vtune level
   rather than the offset. Not yet separated. At fast the flattest segment is -30 to -15 ps (76 against 100 to
   120 uV/ps), where the narrower detector pulse is about 74 ps wide, some 10 ps above the switches' knee, so
   the 108 ps overlap at fast leaves too little margin for the full 30 ps.
   With the shorter reset and the sharper feedback edge the departure is 35.8 % at typical and 28.2 % at slow
   (runs pump-rst-typical, -slow), and 44.5 % at fast (run pump-rst-fast). At typical the drift steps by 53, 77, 97 and 101 uV/ps from -30 to +30 ps, and
   at slow by 25, 32, 39 and 44 uV/ps, so the charge per picosecond still rises from early to late feedback and
   now more steeply. The overlap is no longer the cause at typical and slow, where the narrower pulse at 30 ps
   stays above 90 ps.
   Third attempt: the sweep is read at one vtune. In the static runs at typical the drift between 0 and -30 ps is
   84, 65 and 48 uV/ps at the 0.55, 0.65 and 0.75 V presets, and the sweep's own runs from the 0.65 V preset
   read at 0.571 to 0.678 V, because each point's charge moves vtune before and during the read (run
   pump-lv-typical). Each offset now also runs from the preset on the far side of 0.65 V (0.55 V when the 0.65 V
   run reads above 0.65 V, 0.75 V otherwise), and its drift is interpolated linearly in the read window's mean
   vtune to 0.65 V. The departure is then 17.9 % at typical and 9.8 % at slow, against 35.8 and 28.2 % read at
   the preset (runs pump-lv-typical, pump-lv-slow, schematic). At 0.65 V the drift steps by 62, 79, 84 and 70
   uV/ps from -30 to +30 ps at typical and by 35, 40, 40 and 41 uV/ps at slow, so about half of the curvature
   at typical was the vtune level, and what is left is an early-feedback segment (-30 to -15 ps) 18 % flatter
   than the line. At fast the 0.65 V preset's runs read at 0.45 to 0.62 V and the +15 ps point reads at 0.49 and
   0.58 V from its two presets, too far below 0.65 V to extrapolate, so the bench prints no departure there
   (71.3 % read at the preset, run pump-lv-fast, its static and sweep runs alone).
   A first form put the opposite offset on the three cycles before the read window, so that the window would
   sit where the zero-offset run sits (run pump-c-typical, stopped after its sweep). It was not kept. The level
   at -30 ps moved only from 45 to 26 mV off the zero-offset run, and the read fell on the filter's answer to
   the offset step at the window's start (5514 against 1664 uV per cycle at -30 ps), which also carries the
   opposite offset's charge into the reading.

Up and dn currents across the window (design review, third round, X3)
   The cpfilter sizing bench holds vctl and reads both currents at the 9 MHz code (runs cpf-1222-typical, -slow,
   -fast, schematic). The up source loses 3.4 to 5.1 % from 0.50 to 0.80 V, because at the top it has only 11 to
   26 mV across it above vdsat, while the dn sink gains about 0.6 %. Up less dn, in percent of their mean:

   =======  =======  =======  =======
   Corner   0.50 V   0.65 V   0.80 V
   =======  =======  =======  =======
   typical  +2.4     +1.1     -2.4
   slow     +3.2     +2.1     -0.9
   fast     +2.0     +0.5     -3.7
   =======  =======  =======  =======

   Through the reset overlaps of 124, 175 and 85 ps the difference at 0.80 V is worth about 3.0, 1.6 and 3.1 ps
   of offset at typical, slow and fast. The filter core adds a larger term of the same sign. With the pump parked the core itself draws 0.54 uA from vctl
   at 0.65 V and 1.33 uA at 0.80 V at typical (0.29 and 0.71 uA at slow, 1.05 and 2.46 uA at fast), because MP6
   and MN5 work at vctl while MP4 and MN4 work at x. Over one reference period that is the charge of 1.9 and 4.7
   ps of pump current at typical, 1.6 and 4.0 ps at slow and 2.4 and 5.6 ps at fast, so the core sets most of the offset's growth toward
   the top of the window.
   Attempt: every pmos mirror device twice as wide (MP1, MP3, MP4, MP6, MP7 and MP7r) for 10 to 16 mV more
   headroom. The top comes to -0.7, +0.8 and -2.2 %, but 0.50 and 0.65 V rise by about 1 % as well, to +3.4,
   +4.1 and +3.1 % at 0.50 V, and the core's parked current hardly moves (0.51 against 0.54 uA at 0.65 V, typical) (runs
   cpf-1222-w2-typical, -slow, -fast). Not kept, because it moves the middle preset by about as much as it gains at
   the top and doubles the 4 pF on pu, and it was not run on the pump bench. A cascode does not fit, since at
   0.80 V the up source has 0.16 V across it.

Open: up steering chain stretches its pulse more at slow (seventh attempt at the pump offset rows)
   The pump bench's deck at the 0.65 V preset and zero offset, with the switch currents saved (runs
   steer-1222-slow, -typical, -fast, schematic), shows where the net charge comes from. Delays are from the
   detector's output edge to half swing on the switch gates, and widths are taken at half the peak switch current.

   ======================================  ==========  ==========  =========
   Cycle 7 after release                   slow        typical     fast
   ======================================  ==========  ==========  =========
   up switch on, off (ps)                  94, 206     81, 158     74, 125
   dn switch on, off (ps)                  93, 184     70, 161     56, 147
   switch current width, up and dn (ps)    182, 169    116, 124    68, 93
   charge, up and dn (fC)                  251, 230    256, 257    207, 246
   ======================================  ==========  ==========  =========

   The dn chain stretches its pulse by 91 ps at every corner and the up chain by 51 ps at fast, 77 ps at typical
   and 112 ps at slow. The up switch turns off through the NOR's 4 um pull-down and the weak pmos of its inverter,
   and that path slows from fast to slow far more than its turn-on. At slow the up pulse carries 21 fC more than
   the dn pulse, about 24 ps of the 0.88 mA pump current, which is the whole offset there, and at fast the dn
   pulse carries 40 fC more (18 ps of 2.2 mA). Each pulse carries 1.4 to 1.6 times the dc current times its width,
   so the charge that pu and pd give up at each edge is as large as the current difference.
   Attempt 1: MPI8 at 24 um (runs steer-1222-i8-slow, -typical, -fast) turned the up switch off 34 to 40 ps sooner
   at every corner. The net charge went from +21 to +12 fC at slow, from -1 to -23 fC at typical and from -40 to
   -103 fC at fast. Attempt 2: MNG3a at 12 um (runs steer-1222-g3-slow, -typical) turned it off 46 ps sooner at
   slow and 32 ps sooner at typical, for -15 and -46 fC. Neither was kept. Both move every corner by nearly the
   same amount, while slow needs less up charge and typical and fast need more. The up chain's stretch has to
   follow the dn chain's over the corners, for example by turning the up switch off through an nmos-led path as
   the dn switch is, and that was not reached.
   At fast this tree gives -18.9 ps at the 0.65 V preset with vtune at 0.585 V in the read window (run
   pumpq-1222-fast, the bench's own pair of static runs), against -10.3 ps in run pump-rst-fast, and the filter's
   release step takes vtune from the 0.65 V tap to 0.55 V within five cycles there. The three presets give
   -15.8, -18.9 and -22.8 ps at 0.50, 0.58 and 0.67 V (run pump-lv-fast), so the worst at fast is now 22.8 ps.

Feedback divider
----------------

Counters' ring stuck in an illegal orbit
   The eight-stage twisted ring closed by a NOR has 241 states outside its 15-state sequence, and 124 of them
   never return: they lie on or fall into five closed orbits (three of 15 states, one of 3 and one of 5). A
   whole-deck run left the ring in one of them and the divider counted 2N + 1. Fix: stage 5
   also takes q2 and q6 (x5 = nor(q4, q2 q6)), which matches the ring on its 15 states and brings every other
   state back within 11 clocks (checked on the ring's logic for all 256 states). On the feedback bench eight
   illegal starting states recover within 1.15 output periods at typical and 1.13 at fast, and the counters
   sizing deck gives 1.09 periods at slow (schematic). It entered the tree after a whole-deck lock run with it
   (loop2-typical).

Feedback bench drove the prescaler harder than the tank does
   The bench used an ideal sine of 0.45 V a side on 0.5 V, while the tank gives 0.378 to 0.411 V a side on 0.573
   to 0.591 V. Fix: the bench measures the tank's swing and common mode on the oscillator with its coil and
   drives the divider with them. The margin at fast then drops from 25 to 15 %.

Divider failed above the top of the band and at slow
   Exploratory runs at slow with the tank's drive, which were not kept, showed these causes. The latches have no
   tail, so their current is set by the 50 uA diode and q1 swings only 30 mV a side at 7.4 GHz (a 0.9 um diode
   gives 0.4 V but raises the prescaler from 3.8 to 5.95 mA). The AC-coupled CML-to-CMOS converter gives about
   0.2 V at its first inverter, which cannot reach the rails at 3.7 GHz or pass the one-third duty of the
   divide-by-three. mc floats high while the counters' clock is stopped at start-up, so the prescaler stays in
   divide-by-three with no output. The retiming latch is transparent in the same phase as the second master, so
   a late mc races through both, and mc is high for only about 1.56 input cycles at slow. The counters' closing
   stage limits the ring to a 3.45 GHz clock at slow. Closed by the 4/5 front end below.

Tailed prescaler latches starved at slow (first attempt at the divider headroom row)
   Each CML latch got a tail mirrored from the ibias diode, and the clock gates were AC-coupled onto a
   divider at 0.68 of vdd. At slow the data inputs sit 0.15 to 0.35 V below vdd and the data pair needs about
   0.6 V of gate voltage, so the tails are left with 0.13 to 0.26 V and fall into triode. The offset branch
   of each master has its drain on the load and takes more than its third of the tail. The latches then
   settle at a balanced state with q1 within 0.08 V of zero, and the prescaler does not count at slow even at
   3 GHz. It counts 31 at 4 GHz at typical. With 8 um tail units the operating point at typical needed a
   nodeset on ibias. Prototype netlist, runs build/divider/proto. Fix: none. The three-high stack does not fit
   in 1.14 V, so the attempt was dropped. The 4/5 front end below fits it with the clock gates on a replica.

Tail-less prescaler with a stronger clock bias miscounted at slow (second attempt)
   The latches kept their clock devices on vss, with the clock gates biased from a 0.9 um, 0.13 um diode on
   the ibias pin. The converter became a DC-coupled pair with a pmos mirror and three inverters, and the
   retiming latch was tried in both phases. At slow and 7.35 GHz q1 swings from -0.50 to +0.35 V and the
   converter passes the divide-by-three. The divider still counts 30 for N = 31 at 6.2 GHz, 31 for N = 32 at
   6.4 GHz and 33 at 7.0 GHz, and at typical and 7.35 GHz it counts 30 and 31. The supply current is 6.6,
   8.0 and 9.3 mA at slow, typical and fast. Prototype netlist, runs build/divider/p2/v_b to v_g. Closed by
   the 4/5 front end below.

Counters' closing path and mc glitch at slow (third attempt)
   The counters count 16 above a 3.45 GHz clock at slow because q8 reaches stage 1 late through the reset
   NAND (q8b). Widening that NAND from 1 to 3 um and the stage 8 output from 1.5 and 1 um to 3 and 2 um gives a
   count of 15 at 3.7 GHz, but 4.0 GHz still counts 16. Widening the stacks of stages 1 and 5 alone changed
   nothing. The TSPC output of stage 9 also dips for about 0.3 input cycles inside a two-clock mc pulse.
   Widening the stage 9 evaluate devices from 1 to 3 um and narrowing its output pull-down from 2 to 1 um
   removes the dip, and typical then counts 31 and 32 right at 7.35 GHz. At slow, mc still reaches the
   retiming latch about one prescaler cycle early or late depending on frequency. With the retiming latch on
   ckp 6.4 GHz counts 31 for 32. On ckn 6.4 GHz counts 32, but 6.2 GHz counts 30 and 7.35 GHz does not count.
   Prototype netlists, runs build/divider/cnt and build/divider/p2/v_h, v_i. Closed by the 4/5 front end
   below, whose swallow gate takes mc with the divide-by-two's own state.

Merged gates against a mid-level reference stalled the core at slow
   The first cut of the new 2/3 core took nor(q1, q2) and q1 m against a replica of the logic's middle level
   (vmid), so each gate saw only half the swing. With 0.3 V of swing the toggle's loop gain stayed below one,
   and at slow q1 settled near vmid with 40 mV of swing even at 4 GHz (prototype netlists, runs not kept,
   schematic). Fix: each merged gate takes the complement of its fast input on the other side,
   and the second input (q2, or not m) is twice as wide, so in divide-by-2 the gate is fully differential.

Tailed latches at 0.3 V of swing too slow at slow
   At 0.3 V the pairs' swing over their overdrive at ss and 105 C is about 1.2, and the core toggled at 5 GHz
   but not at 6.5 GHz. Fix: 0.45 V of swing (600 ohm at 750 uA in the core), which counts at 7.75 GHz at
   slow. The plan's 0.3 V is exceeded. The tail nodes sit at 0.16 to 0.20 V at slow and 105 C and 0.13 to
   0.17 V at slow and -40 C (run op-div).

Divide-by-two held at its balanced point
   Clocked from q1 through MIM onto the core's clock bias, the divide-by-two's clock reached only +-0.15 V
   while its low level still left both clock switches on, so both latches sat balanced at slow even at 4 GHz.
   Fix: a CML buffer lifts q1 to 0.6 V, the divide-by-two's clock gates sit 0.12 V below the core's on the
   same replica, and one load of the master is 2 % long so that the divider leaves its balanced operating
   point in simulation.

Swallow lost with m taken in the second master
   With q2 = q1 m in the second master, m settled within the master's tracking phase at 7.75 GHz and the
   4/5 front end divided by 4 with mc held high at typical. Fix: the second master takes q1 alone and the
   second slave takes a2 m, which gives m half an input period more.

mc loop too long at slow (counts 30 for N = 31)
   At slow and 7.75 GHz the converter took 205 ps, the ring's stage and the decode 230 ps and the swallow
   gate 96 ps, so the first of the three swallows landed after its sample and the divider counted 30. Fix:
   the converter taps the divide-by-two's master, which leads qd by one input period, mc is one NOR after the
   ring, and the swallow gate runs at 250 uA with 0.6 V of swing on a 6 um pair. The divider then counts 31
   and 32 up to 7.75 GHz at slow and 105 C and at -40 C (prototype runs, schematic; feedback bench run
   div-slow).

fb pulsed as rstb rose
   fb = q4b rstb, with q4b = nand(q4, rstb), raced its own inputs while rstb ramped and gave an early edge
   5 input cycles after release. Fix: fb = nor(q4, rst), which stays low while q4 is high in the flushed ring.

Divider at slow transistors with bcs passives on a fixed bias current
   The core's swing was its tail current times an rppd load, and the bias cell's current is vref over rppd,
   so the two tracked only on the bias cell. The benches feed the prescaler a fixed 50 uA, and with the bcs
   rppd values at slow the core swung 0.41 V peak to peak on q1 and the feedback bench counted 36 for N = 32
   at 6.4 GHz (run div-slow-bcs). With 54.9 uA, the bias cell's current for those resistors, it counted 32 at
   6.4 GHz and 31 at 6.9 GHz (run bcs55-div) but 30 at 7.38 GHz (run sfp-div). Fix: the tails take their
   gate bias from a swing replica, a half latch at 1/12 of a core latch (load, a data device held on, a clock
   switch on vck and one 5 um tail finger), whose drop an amplifier holds at 2/5 of vdd from an rppd divider,
   0.456 V at 1.14 V. A 50 mV step of vdd moves the held drop by 3 to 4 mV without ringing, and the
   amplifier's own offset leaves the drop 2.5 mV low at slow and 13 mV high at fast (probe runs w3-step,
   schematic). The three attempts below led to it. The sizing deck at 7.38 GHz now counts 31 at this
   crossing on the deck's fixed 50 uA with 0.450 V held and the core's tail node at 0.13 V or more (run
   w3-crossings, schematic). The feedback bench at slow with bcs passives, on its fixed 50 uA, counts 31 and 32
   up to 20 % over its band top of 6.84 GHz and recovers from every ring state within 1.67 periods (run
   w3-fb-slow-bcs, schematic).

Core tails on a data input (first attempt at the replica-held swing)
   The generator's latch loop named its data gates with the same word as the new tail-bias argument, so each
   core tail took its last data input as gate. At typical the first operating point put the tail nodes at
   0.06 V and the cell at 9.2 mA (a probe run that was not kept, schematic). Fix: the argument was renamed,
   and the generator's tests now check that every tail on vtail has the replica tail's finger and length.

Core tails drew 9 times a replica of one eighth (second attempt)
   A replica at 1/8 of a core latch had a 7.5 um tail in one finger, against core tails of 60 um in four
   15 um fingers. At the operating point the core tails drew 8.7 to 9.15 times the replica's current from
   slow to fast, so the core swung about 10 % over the held drop (probe runs w3-vd1, schematic). Fix: the
   replica is 1/12 of a core latch, and every tail on vtail is drawn in the replica tail's 5 um fingers. The
   ratio is then 11.9 to 12.3 at typical, slow, slow and -40 C, slow with bcs passives and fast (runs w3-vd2).

Resistor chains stopped the ring-state operating points (third attempt)
   The replica's load was twelve core loads in series and the reference five equal rppd units. The feedback
   bench at slow then counted right to 15 % over the band top at 105 C and to 25 % at -40 C, with recovery
   within 1.48 periods at -40 C, but at 105 C four of the nine ring-state decks, which start with rstb high,
   reported a singular matrix at a node of the replica's chain before gmin stepping found the operating point,
   and the bench stops on that report (run w3-fb-slow-a). With the chain replaced by one device the singular
   pivot moved to the reference chain. Fix: the replica's load is one rppd of 26.5 um, twelve core loads at
   slow. It has two heads against the 24 of twelve loads, and the heads follow neither the sheet's corner nor
   its temperature coefficient, so it is 11.8 core loads at typical and 11.5 at fast, where the swing has room
   (probe runs w3-rr at 26 and 27 um). The reference is two rppd of 40 and 60 um. No deck reports a singular
   matrix at the nine ring states and both moduli at slow, slow and -40 C, typical, fast and slow with bcs
   passives (probe runs w3-sing, schematic).
   On the core before the swing replica the feedback bench with the prescaler on the bias cell's 55.9 uA
   counted 31 and 32 up to 7.306 GHz at this crossing, 10 % over its band top of 6.641 GHz (run
   fb3-slow-bcs, schematic).

Open: divide-by-two held balanced after a start with mc high (slow transistors, bcs passives)
   At slow transistors with bcs passives five of the nine ring states outside the count give no fb edge
   within six periods on the feedback bench (run fb3-slow-bcs). They are the states with q2 low, which start
   the prescaler with mc high. In state 0000 the 2/3 core toggles from the operating point, but the
   divide-by-two after it stays within 13 mV of balance (qdp against qdn) for the whole 30 ns, so the
   prescaler's output never moves (run diag-bcs, that deck of run fb2-slow-bcs with the prescaler's nodes
   saved). The count decks start in reset with mc low and count, and the loop releases the counters from reset in the
   same way, but the balanced point is still a resting state of the divide-by-two under a running clock at
   this crossing. The four states with q2 high recover within 1.75 periods. These runs used the core before the
   swing replica, and the ring states have not been rerun on the held core.

Operating point of the feedback bench on the bias cell and regulator
   With the bias cell, the regulator and the dynamic counters and detector in one deck, the top-frequency
   run at slow and -40 C failed its operating point after gmin and source stepping (transient op, time step
   too small at vdd, run fb2-slow-cold). At fast a count deck's source stepping reported a singular matrix at
   the regulator's divider (run fb2-fast). The bench stopped on both. Fix: a 1e12 ohm shunt on every node,
   and the count decks leave out the regulator, which feeds nothing there. Its bias line then ends in a diode
   as in the pump bench. Both decks then converge by dynamic gmin stepping (run diag-op).

Wcode checked before the tracker had seen the hot limit (logic bench, heating_no_recalibration)
   With rstb released one ready wait after vco_en, the case heating_no_recalibration failed its check
   wcode_tracked with wcode 6 against an ideal of 6.94 (run logic-div, 1 failure in 223 checks, model). The
   logic was not at fault. The later release moves the divider's phase at the Kvco windows, and the span of
   the cold part's two counts came out 164 in place of 165, against 164.40 from the model's tuning curve at
   band 43. That puts the ideal gain entry at 5885 in place of 5849 mV, on either side of the 5872.5 mV
   midpoint between codes 16 and 17 (the model's own 5870 mV lies 0.04 % below it), so vbcode 17 was picked in
   place of 16. Both picks are within one count of the window. The check itself was wrong in two ways. It read
   wcode as soon as the ramp ended, while the tracker steps once a window on the count of the window before
   and still lagged. It also expected the ideal at the hot limit from a loop that had run to the top of vtune
   and lost lock within two windows of the ramp's end, after which the tracker holds its code. Before the
   change the ideal was 7.45, so the clause for codes above 7 hid both.
   A first attempt compared wcode with the code held when lock fell, but only when lock was already low at the
   check. Lock was still high at the end of the ramp, so the case took the old check and failed the same way,
   and the attempt was reverted.
   Fix: the check waits two lock windows after the ramp. If lock holds, wcode must lie within 0.76 of the
   ideal at the hot limit as before. If lock has fallen, the code held at the fall must lie within 0.76 of the
   ideal from the replica's mean frequency over the last window the tracker acted on, and wcode must not move
   after the fall. The case now passes with wcode 6 against an ideal of 6.36 over that window (run logic-fix,
   model), and it passes with the earlier release order (wcode 7 against 6.85, run heat-oldrelease). A tracker
   that keeps stepping once lock has fallen fails it (wcode 6 at the fall, 7 at the end, run heat-trackfree on
   a modified copy of pll_ctrl that was not kept).

Range bit
---------

Range switches moved the core pole
   The range switches and half units added about 20 fF on x, which lowered the core's pole by 6 % at range
   low. Fix: C2 cut from 9 to 8.25 um square, which brings the pole back within 2.2 % at every corner
   (cpfilter_tb, schematic).

Half unit of one device was off
   A single 0.15/4 um device gave 0.53 to 0.60 of a unit, because of short-channel effects. Fix: two 0.15/2 um
   units in series, which give 0.49 to 0.51.

Range buffers drove a net of another name
   xschem stopped with an undriven node, because the range buffers drove nets named differently from the nets
   the switches used. Fix: each net has one name.

Open: pump excursion with range low
   With range low the vctl excursion at vtune 0.75 V rose by 2.9 mV (4 %) and the static offset by 0.14 ps
   at typical (pump bench, same decks before and after). Wider range switches did not remove it, and the cause
   is not isolated.

Window comparators
------------------

Single-stage comparator tripped away from its tap
   The first cut drove the output gate straight from a five-transistor stage, whose output cannot fall below
   its tail node (0.2 to 0.3 V), while the gate after it switched near 0.5 V. The low comparator tripped at
   0.494 V going down and 0.533 V going up against taps of 0.52 and 0.54 V (sizing bench, typical). Fix: a
   second stage, a pmos of the load's size against a sink of half the tail, balanced at the first stage's rest
   point. The trips now sit within 1 mV of the taps at typical.

win_hi pulsed at enable
   While the cell is off, the upper comparator's first stage floats up through its mirror, which reads as vtune
   above the tap, so win_hi went high for about 17 ns after enable (sizing bench, typical). Fix: an nmos holds
   that node low while the cell is off. Both outputs now stay below 0.2 mV through enable at every corner.

Threshold read late on a fast ramp
   Ramped at 1 mV/us, the upper rising trip read 6.6 mV high at slow and -40 C, because the first stage takes
   microseconds near balance. Fix: the sizing bench ramps at 50 uV/us near the taps, and the model reads the
   trips from dc sweeps. The bench still reads 2.1 mV above the static 0.779 V there.

Window thresholds high on an unloaded regulator
   The model's first window deck left the regulator unloaded, where vdda sits at 1.019 V, and read every trip
   10 to 15 mV high. Fix: the deck loads vdda with 166.7 ohm, the 6 mA at which the trim was picked.

Drawn filter
------------

Metal1 spacing inside the narrowest fingers
   The kit's Magic generator draws a 0.15 um finger with its diffusion contact 0.145 um from the gate contact's
   metal1, under the 0.18 um of M1.b. Fix: the layout script draws fingers under 0.2 um with the generator's
   gate-to-poly-contact distance raised from 0.22 to 0.30 um for those cells only.

Drains of even-fingered devices left open
   With an even finger count the generator labels one diffusion strip fewer than it draws, so the last drain
   got no via stack and LVS found 154 nmos and 110 pmos against 127 and 77 in the schematic. Fix: the script
   places a via stack on every strip from the first strip's position and the strip pitch, not from the labels.

Taps without contacts
   The first taps were painted with contact layer names that Magic does not know, so they had diffusion and
   metal1 but no contacts, and LU.a found pmos more than 20 um from a well tie. Fix: the kit's psc and nsc
   types, and a Makefile check that fails on an unrecognized layer in Magic's log.

n+ tie too narrow for NBL.e
   A 0.3 um n+ tie with 0.35 um of well around it failed NBL.e. Fix: the tie is drawn 1 um wide with the well
   1.1 um beyond it.

Filter nodes loaded by the wiring
   With every net's vertical line in one bank at the block's right edge, each track ran the width of the
   block, and Magic extracted 1026 fF on vctl, 569 fF on x and 23.3 pF of wiring in all, against the
   schematic's estimates of 10 fF and 3 fF. Most of what was left on x after that sat in the metal2 stubs of
   the core row, which climbed past a dozen tracks. Fix: each vertical line is placed at the median of its
   net's terminals, the core's three families sit side by side with their switches next to them, tracks are
   0.6 um apart, and the tracks of x, vctl, vtune, pu, pd and vdum lie next to the devices. vctl now carries
   221 fF, x 128 fF (29 fF of it C1's bottom plate) and vtune 12 fF, 8.0 pF in all (flat Magic extraction of
   the drawn cell). At the 9 MHz code and typical, Icp times R_eff reads 9.03 V extracted against 8.79 V on
   the schematic, and the core's first pole falls from 86.8 to 45.3 MHz (cpfilter_drawn_tb, sign-off run of
   signoff/cpfilter.toml).

Pump nodes carry long wiring
   The sink's 1720 fingers of 0.15 um by 2 um fill 14 rows, so pd carries 761 fF of wiring, 591 fF of it to
   vss, and pu carries 600 fF (flat Magic extraction). The steering keeps both nodes near their rest voltage,
   and the pump bench on the extraction without this wiring moves the static offset by less than 1.5 ps (see
   pump offset not carried by the pump's wiring, below), so the rows are left as drawn.

C1 and C2 drawn as one MIM each
   C1 (54 um square) and C2 (8.25 um square) were single MIM devices side by side, so the ratio that sets the
   zero and the pole did not come from matched units. Fix: C1 is 41 units of C2's size, 4.44 pF in the kit
   model against 4.42 pF for the single plate (40 units give 4.33 pF, as each small unit carries more
   perimeter). C1 and C2 are drawn as one array of 7 columns by 6 rows directly above the core's guard ring,
   with C2 in the middle column of the third row. The kit's DRC deck needs no dummies round it. All 42 top
   plates are x, joined on TopMetal1 along each row and up the middle column. C1's bottom plates are vctl,
   joined on Metal5 round C2, whose own bottom plate drops to vss on Metal4 in a column gap. C1's terminals
   were swapped in the schematic so that its first terminal, the top plate, is x and its bottom plate loads
   vctl rather than x. The 58 um reservoir units exceed the generator's default limit of 30 um, which the
   script raises, and the kit's DRC deck passes them.

Unit array loads x more than the single plates
   Magic extracts every 8.25 um unit with 1.12 fF from its top plate to the substrate and 0.79 fF between its
   plates, on top of the kit's device, against 7.7 fF and 5.4 fF for the 54 um plate, because both follow the
   perimeter. The array therefore puts about 80 fF on x where the two single plates put about 35 fF (27.8 fF
   of it C1's bottom plate), and each TopMetal1 link between units adds about 0.4 fF. Fix, in part: the
   units are linked only along the rows and up the middle column (41 links rather than 71), and the columns
   are 1 um apart. Most of the rest is won back in the wiring (see the next entry), but the core's first
   pole still ends 3 % below the previous pass's figure rather than above it.

Filter nodes loaded by the wiring, second pass
   The preset switch on vctl (MNT8 and MPT8) sat in the bottom rows, so vctl's vertical line ran 570 um from
   there to R2, past the range gate lines of the pump (8.3 fF to rg2r alone). Fix: the preset switch is drawn
   with the core's output family, the range switches on x sit next to the filter family, the C1/C2 array
   sits directly above the core, vctl's vertical line is placed at the median of its tracks' ends, and no
   other vertical line comes within 2 um of the lines of the filter nodes. The table gives the flat Magic
   extraction of the sign-off run of signoff/cpfilter.toml (the same netlist at every corner) and the core's
   first pole at the 9 MHz code from cpfilter_drawn_tb on it. The array's own share is estimated from the
   unit's extraction above.

   ====================================  ==============  ==========
   Figure                                Previous pass   This pass
   ====================================  ==============  ==========
   x, all extracted capacitance (fF)     128             135
   x, of it in the capacitor cells       35              80
   vctl, all (fF)                        221             292
   vctl, of it in the capacitor cells    13              101
   pu (fF)                               600             597
   pd (fF)                               761             763
   wiring in all (fF)                    7988            8640
   first pole, typical (MHz)             45.3            44.0
   first pole, slow (MHz)                25.8            25.1
   first pole, fast (MHz)                73.3            71.1
   Icp times R_eff, typical (V)          9.03            9.00
   ====================================  ==============  ==========

Filter bench slow to converge on the new extraction
   With the array and the new placement, the operating point before the ac sweep of cpfilter_drawn_tb needed
   95 s of gmin stepping at typical, and the bench took 2 min 43 s against 29 s on the previous extraction.
   Fix: the bench shunts every node with 1 Tohm (rshunt), which brings it back to 31 s and moves the pole
   from 44.0347 to 44.0346 MHz and Icp times R_eff from 9.00335 to 9.00332 V.

Extraction simulated finger by finger
   Sign-off's Magic extraction of the drawn filter holds 2755 transistors, one for each finger, against the
   schematic's 204 devices with their ng and m, while the rest of the loop holds about 740. On it the model
   bench at slow ran its settle deck for over 13 minutes at nice 19 without finishing (run main-model-slow-x,
   stopped), and every whole-deck run would have evaluated about four times as many devices. Fix:
   `layout/merge_parallel.py` folds fingers with the same model, size and nets, drain and source either way
   round, into one instance of m fingers with their mean junction areas and perimeters, and keeps every wire
   capacitance. Its output of the extraction holds 204 transistors and 1958 wire capacitors, and pll.toml
   names it as cpfilter's extracted netlist. On it the model bench at slow gave a bandwidth error of 5.13 %
   and phase margins of 54.5 to 56.6 degrees, against 3.25 % and 60.0 to 63.6 degrees on the schematic
   (run main-model-slow-x, the first layout pass, model on the extraction), because the wiring on x lowers the
   core's first pole.

Open: x and vctl above their wiring targets
   Without the capacitor cells, x carries about 55 fF and vctl about 190 fF of wiring, against targets of
   40 fF and 100 fF. x's gate track in the core row runs 101 um, because the output family (MN5) that x
   drives is interleaved along the row, and x's vertical line climbs 113 um from the core to the array.
   vctl couples 47 fF to pu and 29 fF to pd through the steering devices and their channel, and its track in
   the core row runs 93 um over the output family's drains. A core arranged round the array, rather than in
   rows below it, is the remaining fix.

Open: pump offset and linearity on the extraction
   On the extracted cpfilter the pump bench gives a static offset of -16.0, -18.1 and -21.0 ps at vtune 0.55,
   0.65 and 0.75 V at typical, -16.2, -18.3 and -22.2 ps at slow and -14.7, -16.8 and -19.3 ps at fast, against
   -4.5, -4.3 and -7.4 ps, +16.1, +24.0 and +23.1 ps and a worst of 14.4 ps on the schematic (run pv-1223,
   `signoff sim` on a clean clone of commit 96774fa, pump bench, extraction; run ci-1222d, schematic). The
   offset moves by about -14 ps at typical and by about -40 ps at slow, and it now has one sign at every
   corner. The preset read of the charge per picosecond departs 116 %, 46 % and 139 % from a line (typical,
   slow, fast), and the +15 and +30 ps sweep points drive vtune down to 0.37 to 0.47 V at typical and fast, too
   far from 0.65 V to be read there, so gain_error_pct is printed only at slow (18.6 %). The wiring of the
   switches' common nodes was the first suspect, but the runs in the next entry leave the offset within 3 ps
   of these figures without it. Not mended.

Pump offset not carried by the pump's wiring
   Charge shared between vctl and the switches' common nodes at each switch edge was taken to cause the
   offset, since the extraction puts 597 fF of wiring on pu, 763 fF on pd, 682 fF on the up source's well
   vwp and 659 fF on the drivers' supply vdrv. To test it, the pump bench was run at typical on copies of
   the extraction from which every wiring capacitor touching one pair of nodes was removed, the rest left
   as extracted (`signoff sim` with cpfilter's extracted netlist pointed at the copy, one ngspice run at a
   time). Neither pair brings the offset near the schematic's.

   ==============================================  ======  ======  ======
   Static offset at vtune (ps), typical            0.55 V  0.65 V  0.75 V
   ==============================================  ======  ======  ======
   Schematic (run ci-1222d)                        -4.5    -4.3    -7.4
   Extraction as drawn (run pv-1223)               -16.0   -18.1   -21.0
   Without the 85 on pu and pd (run pw-pupd)       -15.8   -17.4   -19.6
   Without the 126 on vwp and vdrv (run pw-wells)  -13.1   -15.3   -19.1
   ==============================================  ======  ======  ======

   On vwp and vdrv the wiring is small beside their reservoirs of 20 and 81 pF. The preset read of the
   charge per picosecond departs 112.7 % (pw-pupd) and 50.7 % (pw-wells) from a line, and in both runs the
   +15 and +30 ps sweep points drive vtune to between 0.40 and 0.52 V, so gain_error_pct is not printed. The
   worst vctl excursion is 53.9 and 49.7 mV.

   A layout with the pump's source and sink rows in mirrored pairs, each pair sharing one drain channel and
   taking its sources to the channels outside, brought pd to 342 fF and pu to 413 fF of wiring in
   401,473 um2 (416,194 um2 as drawn), with DRC clean and LVS matched (sign-off's drc, lvs and pex checks
   alone). It was not adopted, because the offset does not follow that wiring, and the pump bench was not
   run on it. Not run either: these removals at slow and fast, and the loop benches. The same test on the
   switches' gate nets, which carry about 55 fF of wiring each, follows in the next entry.

Pump offset carried by the wiring as a whole
   The same test with every wiring capacitor of the extraction removed, all 2177 of them with 8640 fF, and
   the devices left as extracted brings the static offset at typical back to the schematic's at 0.55 and
   0.65 V and halves its distance from the schematic at 0.75 V (run pw-nowire). The offset therefore comes
   mostly from the wiring, spread over many nets, since no single pair carries more than 3 ps of it. The 7 ps
   left at 0.75 V are not traced. With only the 162 capacitors on the switches' gate nets gupc, gupd, gdnc
   and gdnd removed, 206 fF in all, the offset grows by 2 to 5 ps (run pw-gates), so that wiring is not the
   cause and holds back part of the offset.

   ==================================================  ======  ======  ======  =========
   Offset (ps), typical                                0.55 V  0.65 V  0.75 V  Worst
   ==================================================  ======  ======  ======  =========
   Schematic (run ci-1222d)                            -4.5    -4.3    -7.4    7.43
   Extraction as drawn (run pv-1223)                   -16.0   -18.1   -21.0   20.96
   Without the 85 on pu and pd (run pw-pupd)           -15.8   -17.4   -19.6   19.59
   Without the 126 on vwp and vdrv (run pw-wells)      -13.1   -15.3   -19.1   19.10
   Without any wiring (run pw-nowire)                  -4.7    -7.0    -14.5   14.45
   Without the 162 on the gate nets (run pw-gates)     -17.7   -21.2   -26.1   26.09
   ==================================================  ======  ======  ======  =========

   Without any wiring the preset read of the charge per picosecond departs 30.9 % from a line, against 116 %
   as drawn, and the sweep stays near 0.65 V, so gain_error_pct is read at 14.1 % (17.9 % on the schematic).
   In pw-gates the preset read departs 40.0 %, and the +15 and +30 ps sweep points drive vtune to 0.51 and
   0.46 V, so gain_error_pct is not printed.

   `signoff sim` refuses an extracted netlist that holds under half of the wiring Magic finds, so pw-nowire
   ran `benches/pump.py` directly, at nice 19 with one ngspice run at a time, in sign-off's environment for
   the typical corner. Its cells netlist is the one that sign-off wrote for run pw-pupd with every capacitor
   line of cpfilter taken out, and no row was judged on it. The other runs are `signoff sim` on copies of the
   extraction.

   The transistors of the extraction match the schematic's 204 devices one for one in model, length, total
   width and nets. They differ only in form and in their junctions. Each device's fingers are written as m
   devices of one finger where the schematic gives ng fingers, and the junction areas and perimeters come
   from the drawing rather than from the kit's finger formula. The largest differences sit on the pump.

   ===============================  =======================  =======================
   Junction, pump device            Schematic, ng formula    Extraction
   ===============================  =======================  =======================
   MP7 and MP7r drain on pu, each   392 pm2, 2162 um         399 pm2, 2212 um
   MP8 and MP9 side on vctl, vdum   22.8 pm2, 129 um         28.8 pm2, 172 um
   MP8 and MP9 side on pu           24.3 pm2, 140 um         22.8 pm2, 129 um
   MN8 and MN9 side on vctl, vdum   15.2 pm2, 86 um          21.2 pm2, 129 um
   MN8 and MN9 side on pd           16.7 pm2, 97 um          15.2 pm2, 86 um
   Sink drains on pd, all eight     88 pm2, 1686 um          97 pm2, 1297 um
   ===============================  =======================  =======================

   The steering drivers (MPG, MNG, MPI and MNI) have the totals of the ng formula, with the larger area on
   the drain rather than the source on the even-fingered ones. Not run: pw-nowire and pw-gates at slow and
   fast, the loop benches on either copy, and removals that would find the nets whose wiring carries the
   offset together.

Open: spur read before the ripple settled
   On the extraction the spur bench at slow stops on its own settling check: the 200 MHz component of vtune is
   1.631 mV over cycles 10 to 20 and 1.457 mV over cycles 20 to 30, -67.70 against -68.68 dBc on the 3.2 GHz
   output at a Kvco of 202.1 MHz/V on band 4, 0.98 dB apart against the 0.5 dB the bench allows (run pv-1223,
   slow, extracted cpfilter). Read over pairs of cycles the component falls from 2.74 mV to 1.99, 1.78, 1.64,
   1.56, 1.50 and 1.44 mV while the mean of vtune climbs from 0.6525 to 0.6743 V, about 0.07 mV/ns: at the pump
   bench's static offset of -18.25 ps the pump is not quite balanced at the vtune it reaches, so the run is not
   in lock and a longer one would go on drifting. Either window meets the -42 dBc row by 26 dB. Not mended: the
   bench wants the feedback edge set from the offset at the vtune it settles to, or the loop closed.

Layout fault's build stopped before LVS
   The first `.ci/run` on the extracted cpfilter ended SIGNOFF FAIL in the drawn filter's configuration,
   because the planted slip (up steering drains left off vctl) was built with `make layout`, whose extraction
   step runs `signoff extract`, and that refuses a layout that does not match its schematic. The build failed,
   which sign-off counts as no catch. Fix: the fault builds the GDS alone (`make build/layout/cpfilter.gds`), and
   its lvs check catches it (signoff run signoff/cpfilter.toml, SIGNOFF PASS with the fault caught).

Regulator bench stopped by its time-out in the whole run
   In run ci-1223, the first whole run with the flow, the regulator, duty, spur and jitter benches and the
   extracted cpfilter, the block benches at nice 19 shared the cores with the lock runs at nice 0 and 10 and
   with about twenty other decks. The regulator bench at slow and -40 C, which takes about 9 minutes alone
   (run pv-1223), had simulated 0.88 of its 1.1 us after 85 minutes and was stopped by its 90-minute time-out,
   so regulator_rejection had no value there and the run ended SIGNOFF FAIL; the model, feedback and spur benches
   finished within minutes of theirs. Fix: every block bench at nice 19 takes a 150-minute time-out. The whole
   run on that tree has not been made.

Fourth-round revision
---------------------

The revision of the window, the pump's bias and drive, the model's pump gain, the spur bench and the sign-off
time was built on development trees of this one and run bench by bench. None of it is in this tree yet, because
each part on its own turned rows that are met here into misses.

Kvco over the lowered window (attempt 1, open)
   With the window at 0.40 to 0.68 V and the varactor's taps at 0.265, 0.106 and 0 V (lowest section cut to
   7.2 um) the range and overlap held at every corner (5.601 to 6.529 GHz at typical, 64.3 to 68.4 % overlap),
   but local Kvco read 183 to 271 MHz/V at typical (ratio 1.479), 185 to 244 at slow (1.319) and 189 to 241 at
   fast (1.280) (runs c-typical, c-slow, c-fast, vco bench, schematic). The taps fell by 0.15 V where the window
   fell by 0.11 V, so the top section's transition sits near the window's middle (review row A1). Fix to try:
   the old taps lowered by the window's own 0.11 V, about 0.30, 0.14 and 0 V.

Tank kicked from its operating point is not settled (open)
   Starting every tank with a 2 mA, 80 ps current kick from its operating point in place of the .ic that held
   its midpoint at 0.5 V still leaves the early read 6469 ppm under the tank at 1 us at fast (run settle-fast,
   band 21, 0.54 V, time constant about 200 ns), since vbp must climb from 0.48 to 0.57 V through the
   common-mode loop, which crosses near 0.8 MHz. An .ic that holds vbp at 0.57 V stops the tank (run vbp-fast).
   Fix to try: the common-mode nodes started at values from a settled run of the bench's own.

Kvco count over 0.18 V in the heating case (open)
   With the logic counting Kvco at the 0.45 and 0.63 V presets, the logic bench failed 4 of 223 checks, all in
   its heating case, where the recalibration during the temperature ramp ends with Kvco too low (run logic2).
   The frequency drift between the two counts takes a larger share of the narrower chord. Fix to try: a second
   count at the low preset that cancels the drift.

Pulsed pump gain moves the slow bandwidth out of its row (open)
   The model bench read the detector-and-pump gain as the slope of net charge against offset within 10 ps of
   the lock offset: 749 / 988 / 1282 uA against 1034 / 1818 / 1512 uA dc at typical / slow / fast, a ratio of
   0.72 / 0.54 / 0.85 (runs model-typ-2, model-slow-1, model-fast-1, schematic cpfilter). Calibrated on the
   typical table with the pulsed gain, bandwidth_error at slow read 26.8 % against 25 %, because the slow pump
   delivers a smaller share of its dc current than the typical one. It needs the rebuilt pump, whose ratio is
   near 1 at every corner, before the table can take it.

Trimmed loop wider than its code: pump gain near lock above its static current (open)
   The trim, the gain table and the linear loop took the pump's static current, while near lock the net charge
   per cycle moves 3.0 / 3.7 / 3.0 times faster per picosecond of skew at the 3 / 6 / 9 MHz codes (482.6 /
   2259 / 4007 uA against 154.1 / 613.4 / 1334 uA, run sim-model-typical, `signoff sim` of the model bench at
   typical, extraction, vctl held at the lock vtune of 0.608 V). With that gain the linear loop crosses at
   7.25 / 15.99 / 20.64 MHz with 42.3 / 34.9 / 37.0 degrees of margin, where the static current gave 2.89 /
   5.72 / 8.48 MHz and 56.0 to 58.6 degrees. At slow the gain is 2.57 to 2.70 times and at fast 4.18 to 6.15
   times, so bandwidth_error reads 101.7 and 249.8 % and pm_min_deg 36.10 and 25.62 degrees (runs
   sim-model-slow and sim-model-fast, extraction). The model bench now measures this gain after calibration and
   computes the bandwidth and phase-margin rows with it, beside the project row pump_gain_near_lock. The
   planted MN5 fault lowers the bandwidth and can no longer turn that row from met to missed.

Pump gain near lock, cause (scratch bench, extraction and schematic)
   With vctl held at 0.604 V the charge per cycle falls by 1.89 mA per picosecond of feedback lag within
   15 ps of lock on the extraction, 3.34 times the 0.567 mA dn current, and by 0.98 mA (1.73 times) on the
   schematic cpfilter (runs ext-typ and sch-typ, typical, vbcode 16, wcode 5). From 100 to 200 ps of lag it
   falls by 0.39 mA (0.69 times). The detector's shortest pulses, about 120 ps at typical, end before the
   dummy switches have turned off (gupd reaches 0.51 V against 1.0 V, gdnd falls only to 0.56 V), so each
   switch delivers about half of its charge (59 and 70 fC against 127 fC for the whole pulse, run
   probe-base_10), and the pu, pd and vdum transients are cut short by the reset, so a 10 ps move of an edge
   moves the whole transient. The extraction's 0.6 and 0.76 pF on pu and pd make that transient larger and
   slower, which gives about 70 % of the excess. For long one-sided pulses vdum rises by about 50 mV because it
   is not held at vctl, which is why the slope falls far from lock.

Pump gain near lock, longer detector reset (attempt 1, 10/1 um gate load on hr)
   An nmos gate load of 10/1 um on the reset node hr widens the shortest pulse to 213 / 294 / 157 ps at
   typical / slow / fast, and the near-lock slope becomes 1.08 / 0.98 / 1.12 times the dn current, 5.7 / 5.0 /
   6.1 % off a line over 30 ps either side. The charge at zero skew barely changes, so with the true gain the
   zero of the net charge lies at +18 / +61 / +2 ps (runs fix-typ, fix-slow, fix-fast, extraction). Not kept,
   because the static offset at typical and slow grows far past its rows and would take the lock rows with it.

Pump gain near lock, longer detector reset (attempt 2, 20/1 um gate load on hr)
   A 20/1 um load gives pulses of 284 ps at typical and a near-lock slope of 0.99 / 0.91 / 1.00 times the dn
   current, with the zero at +33 / about +84 / +11 ps; from 100 to 200 ps of lag the slope stays 0.67 times,
   since vdum still rises during long pulses (runs ext-typ-h20, h20-slow, h20-fast, extraction). Not kept.

Pump gain near lock, longer detector reset (attempt 3, 15/1 um gate load on hr, open)
   A 15/1 um load gives pulses of 247 / 344 / 182 ps and a near-lock slope of 1.01 / 0.93 / 1.03 times the dn
   current, with the zero near +27 / +75 / +7 ps (runs h15-typ, h15-slow, h15-fast, extraction, 10 ps either
   side only, so the zero assumes a straight line; at slow the charge drifts about 6 fC a cycle, so its
   offset is not firm). The gain is mended at its cause, but the offset charge of the pump, which the too-high
   gain used to hide, then sets a static offset that misses pump_offset and pump_offset_typical by far. Open:
   the pump's offset charge and vdum held at vctl, in the drawn cpfilter, before the longer reset can land.

Pump with its own up bias and a wide dn mirror (attempts 8 and 9 on the offset, open)
   The up source's gate was set by a replica of one up unit and its switch against a dn replica, meeting at a
   sense node 20 kohm from vctl, with an amplifier and a 10 pF gate pole, and the 1700 small dn units became a
   wide mirror of the V_B-gated replica. The up and dn currents then agreed within 0.3 % at 0.40, 0.54 and
   0.68 V (runs cpf18-*, sizing bench, schematic). The static offset was -4.2 / -4.0 / -0.5 ps at typical,
   -1.0 / +2.6 / +15.7 ps at slow and -3.0 / -4.0 / -3.1 ps at fast, the gain error 13.1 / 9.5 / 27.2 %, the
   headroom 85.7 / 80.5 / 83.1 mV and the edge skew 16.0 / 32.8 / 9.1 ps (runs pump18c-*, schematic). The up
   switch's edges lag dn's by 33 ps at slow because the two drive chains still differ in form, so the balance
   set at typical by the weak pull-up's width moves with the pmos to nmos strength ratio. On the extraction
   pd's wiring fell from 763 to 172 fF (run cpf18-signoff). Fix to try: mirror-image chains on one rail.

Spur bench settling (attempts 1 to 3, open)
   Pausing the lock deck every 10 cycles gave windows of 1.631, 1.457 and 1.343 mV with vtune still climbing
   0.073 mV/ns (run spur-settle-slow). Moving the feedback edge at each pause by the static runs' gain
   overshot, since that gain is about a third of the true slope (run spur-lock-slow). Secant steps held the
   drift near 0.03 mV/ns but the windows never agreed within 0.5 dB (run spur-secant-slow). The ripple moves by
   about 0.3 mV for each picosecond of offset, so the bench must start at the lock vtune, which needs a start
   level in the pump bench's deck. Every window met the -42 dBc row by more than 20 dB.

Sign-off time (attempt 1, open)
   A typical release that pauses every four reference cycles and takes its step once its last 20 errors lie
   within 5 ps was built and tested on small decks but not run on the whole deck. With eight slots sign-off
   starts bench points in the order of the locked rows, and the typical loop bench, its longest, is the 36th of
   51, so it would start about 18 minutes late; the sixteen slots stay. The model runs nine times in a
   sign-off (the model bench, the loop bench and the fault on the filter device, at three corners each), about
   190 CPU minutes.

Sign-off time, solver and output settings (attempt 2, no gain)
   The model bench at typical took 28.3 CPU minutes (run prof-1223-model, `signoff sim`, extracted cpfilter):
   the 300 ns settling deck 467 s, the two filter decks 174 and 176 s, the two near-band tuning decks 155 and
   158 s, the varactor pair 138 s, the four divider decks 166 s, and the rest under 90 s each. Rerun deck by
   deck, the KLU solver gave 153 against 158 s on a tuning deck and 41.7 against 36.5 s on a divider deck, and
   stopped the filter deck; `option itl1=30` gave 170 against 174 s on the filter deck and `option noopiter`
   more, and a 1e12 ohm shunt on every node 172 s, since each of the filter deck's 144 operating points still
   takes gmin stepping; saving only the tank's two nodes gave 154.5 against 158 s and 464 against 467 s. The
   time is device evaluation and stepped operating points, which none of these settings moves.

Sign-off time, shorter settling deck (attempt 3, rejected)
   Fitting the tank's drift on the settling deck's record cut at 200 ns gives 4570 ppm and a 201 ns time
   constant, against 5072 ppm and 259 ns from the whole 300 ns (run prof-1223-model's record), and at 150 ns
   3347 ppm: the drift is not one exponential, so a shorter deck moves every tuning point of the model by up to
   0.05 %. The deck stays at 300 ns until the tank starts settled (review row A5).

Sign-off time, starved serial runs and duplicated settling (attempt 4)
   Run ci-1223's spec stage used its 8 cores only about 6.3 at a time (806 CPU minutes in all, of which the
   faults' seven bench runs and the set-up take about 150 by the one-corner runs below, leaving about 650 for
   the spec stage's 102.9 minutes), and its regulator bench at slow and -40 C, two runs of 9 to
   12 CPU minutes each that follow one another (run prof-1223-ldo, 21.2 CPU minutes for both temperatures),
   ran at nice 19 behind the lock runs and was stopped by its 90-minute time-out: serial chains at the lowest
   priority start when the rest has ended and leave the cores idle. Fix: every bench point starts at once
   (56 slots) and nice levels alone share the cores: the typical whole deck and the two-run form at 0, the
   regulator, spur and flow at 10, the model at 15 with its decks beside the settling deck four steps lower,
   and the other block benches at 19. A first clean-clone run with the two-run form at 10 was stopped after 27
   minutes, because its models' settling decks had had only about 0.35 of a core (run ci-1224a). The two-run
   form takes the state for its transistor cycles
   from its long settling run 650 ns after release in place of a second 650 ns settling run (about 7 CPU
   minutes at each of slow and fast, run prof-1223-loop-fast); the feedback bench's margin search stops at
   20 %, four times its row, where its runs at 1.3 and 1.4 times the top frequency took about a fifth of its
   42 CPU minutes at typical and both temperature ends (run prof-1223-feedback). Run ci-1224b then took 111.7
   minutes of wall time and 798.5 CPU minutes (spec stage 89.2, faults 20.2), against 125.2 and 806: the
   regulator ended, but the pump bench at fast, two decks at a time at nice 19, ran alone for the spec stage's
   last 10 minutes, the flow took 70.8 minutes of wall time at nice 10, and the faults' stage waited on the
   model at slow. Fix, not yet run whole: the pump four decks at a time at nice 15, the flow at nice 5 and the
   model six decks at a time. 75 minutes stays out of reach without less simulation (README, sign-off time).

Sign-off time, looser placement of the logic (attempt 5, rejected)
   Detailed routing takes 40.2 of the flow bench's 49.9 CPU minutes (run prof-1223-flow), starting from 4607
   markers. At 30 % utilisation and a placement density of 0.45 the flow took 37.1 CPU minutes, routed clean,
   and kept 0.099 ns of hold at fast and 0.672 ns of setup at slow (run flowexp-1223a), but the die grew from
   629 to 721 um a side, which is no trade for sign-off time. At 40 % and 0.45 it took 47.3 CPU minutes, and
   detailed routing held one marker for six iterations before it cleared (run flowexp-1223b). The flow keeps
   40 % and 0.60.

Sign-off time, repeated model runs and serial probes (attempt 6)
   The model's measurement ran nine times in a sign-off although the loop bench at each corner measured
   exactly the decks of the model bench, and the fault on the filter device reran the oscillator, divider and
   settling decks that it does not touch. The typical release waited for the model at nice 15 and then ran a
   51 ns phase probe of the whole deck before the release itself (279 s of analysis in run ci-1224b), and the
   model's fourteen near-band tuning runs in two decks held the calibration for 6.5 minutes after the settling
   deck under load (run model-cache-typical). Fix: the deck cache (README, sign-off time), so the loop bench
   takes the model bench's decks and a planted fault reruns only what it changes; the model measures at nice 0
   and lowers itself to 15 for its jitter estimate; tuning runs go two to a deck and six decks at once; each
   whole-deck release is its own phase probe, pausing at release to place its reference from its own feedback
   edges. A 75 ns whole deck at the logic's typical codes paused this way placed its first reference edge at
   45.312 ns against 45.311 ns from the probe of run ci-1224b, with the same feedback edges up to the pause (run
   rel-short), and the model's figures at typical are unchanged (runs model-cache-typical and the model part
   of loop-cache-typical, whose releases were stopped, against ci-1224b). The pump bench holds its 4 ps step only around the reference edges
   and the release, where the solver's own step is free between them at trtol=1 (25.3 to 9.6 CPU minutes at
   typical, every figure within 0.02 ps and 0.21 percentage points, run pump-typical-c), and the controller's
   products are worked out one bit a cycle with the tracking limits precomputed, which takes the logic from
   11,826 to 6,934 cells and the flow from 52 to 17.4 CPU minutes with the calibration's codes unchanged (run
   flow-bench).
   Two clean-clone runs were stopped part way. In run ci-1224c the loop bench's netlist carried the coil and
   the top level that it appends, so its decks' keys differed from the model bench's and both measured apart,
   and the settling deck's 3.2 MB record was left out of the cache by a size limit. Fix: a subcircuit that an
   included file also defines enters by that file, comments outside subcircuits do not count, and every output
   file is kept. In run ci-1224d the fifteen first-stage decks of three corners, four nice steps below the
   settling decks, held those to about half a core, so they took 16 to 18 minutes. Fix: six steps down, which
   gave about 10 minutes in run ci-1224e; there the filter decks, also yielding, ended 4.5 minutes after the
   settling deck at typical and held the calibration, so the typical release started 22.4 minutes into the
   run. The filter decks should lead beside the settling deck; that is not yet built.
   The feedback bench at 8 points a cycle read its worst recovery at slow as 1.456 periods in run ci-1224e
   against 1.552 in run ci-1224b: the ring states 1100, 1110 and 1111, started by .ic, resolved another way at
   the coarser step (1100 counted 30.96 at once in place of 8.99 and 21.00 first), which the comparisons at
   typical and at slow and -40 C had not shown. Fix: the upset runs keep 25 points a cycle and the count runs
   8, which gave 1.5524 periods at slow again (run feedback-upset25-slow).

Sign-off time with the near-lock gain decks (attempt 7)
   Run ci-1224f, the first whole run with the model's near-lock gain decks and the 10 ps steps, took 117.7
   minutes for its spec stage against 62.1 in run ci-1224e. No run got longer, but the early-feedback release,
   whose deck did not change, took about 80 CPU minutes against 45.7, and the typical release started 34
   minutes into the run against 22.4. The nine near-lock decks at nice 15 add about 27 CPU minutes and nine
   runnable processes beside the whole decks.
   Cause: the machine, not the change. Rerun alone, the pump bench at typical took 16.6 CPU minutes against
   9.6 in run pump-typical-c, and the first 15 ns of the typical whole deck 9 CPU seconds a nanosecond against
   5.5 in run ci-1224e (runs speed-pump and speed-deck, extracted cpfilter); every figure of run ci-1224f is
   1.7 to 2 times its run ci-1224e value, the duty runs included. At that speed each 495 ns whole-deck release
   costs about 84 CPU minutes, and the typical release alone, after a calibration of about 20 minutes, is
   longer than 75 minutes. A whole deck capped at 6 ps gives no way out, because the trapezoidal rule lowers
   the tank's frequency by (2 pi f h)^2/12, 0.12 % at 3 ps and 0.47 % at 6 ps, and a looser reltol saved 2 %
   of the time (runs speed-deck-rel2 and -rel5). Fix: sign-off takes the two-run form at every corner, as the
   specification allows where the whole deck takes over 30 minutes a corner, and the early-feedback release
   is a settling run of the same form at typical; power and vdda ripple are read over ten more transistor
   cycles at typical, after the deviation of the first ten has been corrected. The whole-deck releases stay as `make loop`. The oscillator's range and its tuning curves are two
   benches (vco and vco_tuning), so the planted bank fault reruns only the survey and band ends.
   Run ci-1225a then took 105.6 minutes and 786.6 CPU minutes (spec stage 88.3, faults 12.8), under CI's 120
   and still over 75. The loop benches' chains end the spec stage at about 80 minutes, the block benches at nice
   19 wait behind them for most of it, and the planted MN5 slip takes 12.7 minutes of the faults stage because it
   reruns the model's filter, near-lock and noise decks at every corner. Open.

Sign-off time, oversubscribed cores (attempt 8)
   Cause: every bench point started at once, and the benches started several ngspice runs each, so about ninety
   simulations shared the 8 cores (load average 90 eight minutes into run ci-p1, a clean-clone run of 355b440
   stopped after 12 minutes). Each ran slower than alone, the lock chains too for all their nice level: the
   model's settling deck had 6.1 CPU minutes in its first 8.1 minutes of wall time there, and ended at 8.3 to 9.3
   CPU minutes in as many minutes of wall time once it had a core (run ci-1225e); in run ci-1225d of the same
   tree it took about 18 CPU minutes.
   Fix: every ngspice run of the benches and the model takes a slot of one pool for the machine first
   (sim/cores.py): at most 8 runs at once, and 4 more for the lock runs' chains, served in the order of their
   nice level and then of their arrival; the eight fit probes of the loop bench run at once, the probe that
   places run 2's reference runs beside the settling run at the vtune where the fit gives 6.4 GHz, and the jitter
   estimate's noise decks run beside the near-lock decks. The KLU solver now solves the oscillator, pump, duty,
   regulator and spur decks, and the settling runs take 40 ps as their largest step (table below).
   Three clean-clone runs followed. In run ci-p2 the model's decks beside the settling deck took their slots at
   nice 6, behind block-bench runs that had started first; they take them at the bench's level now. Run ci-p3
   took 55.9 minutes of wall time and 402.8 CPU minutes (spec stage 45.2, faults 7.5) and showed two faults of
   the change: the feedback bench's oscillator deck met a singular matrix under KLU at typical and found no
   operating point at slow and -40 C, so that bench keeps the default solver; and the near bands, chosen there
   on the survey's early frequencies so that they would not wait for the settling deck, lay one or two bands
   from the settled choice (3 and 15 against 5 and 16 at slow), which moved the model's bandwidth error at slow
   from 101.7 to 131.1 % and the jitter estimate from 0.304 to 0.287 ps, so they are chosen on the settled
   survey again (`signoff sim` of the model at slow: 101.686 % and 0.3044 ps); in the pool the first stage
   outlasts the settling deck at every corner, so the wait costs nothing. Run ci-1225e, on commit 6cd6dca,
   then took 61.4 minutes of wall time and 452.2 CPU minutes (spec stage 50.3, faults 7.3) against 105.6 and
   786.6 in run ci-1225a, inside the 75 minutes of the sign-off time row and still over the 30 that the
   specification aims at.

   .. list-table:: KLU and the settling step (scratch runs on commit b637cc9)
      :header-rows: 1

      * - Deck
        - Default solver or 10 ps step
        - KLU or 40 ps step
        - Run
      * - model's near-lock pump deck at typical
        - 146 CPU s
        - 131 CPU s
        - klu-pump
      * - oscillator survey deck, two cases
        - 21.1 CPU s
        - 17.2 CPU s, frequencies within 36 ppm
        - klu-vco
      * - regulator deck, first 150 ns at slow and -40 C
        - 164 CPU s
        - 143 CPU s, vdda's mean and ripple within 1 uV
        - klu-ldo
      * - settling run, first 300 ns at typical, against a 5 ps run (707 CPU s)
        - 396 CPU s, phase error within 0.74 ps
        - 187 CPU s, phase error within 1.14 ps
        - tmax-typ

   KLU cannot take the model's filter decks, whose .nodeset lines stop it ("KLU mode cannot create a new
   element", run model-klu-typ), so they and the jitter estimate's noise decks keep the default solver. A 20 ps
   settling step counted the stand-in's first oscillator edge one period later and started 156 ps further out.

Logic flow
----------

Zero trim too long for 100 MHz at the slow corner
   The first routed run of pll_ctrl (run flow-1, stock flow repairing without the derate) missed setup by
   0.70 ns at the slow library with the 5 % derate, while hold and the fast library passed. The worst path ran
   from zclk_target through the 16 by 12 bit product of the scaled target, its seven times, the absolute error
   and the comparison into best_wcode, about 45 cells deep, and the band-gain search, the Kvco check and the
   wcode tracking lay within 0.5 ns of it. With the derate in the constraints so that every repair saw it, the
   repair after the clock tree still left -0.91 ns on the zero trim (run flow-2). Fix: the scaled target is a
   register. It follows a write of ZCLK_TARGET or CONTROL by one cycle, which neither the zero trim nor the
   tracking sees, and the logic bench passes unchanged (0 of 223 failed, run flow-logic). The repair after the
   tree then ended at +0.03 ns with its 0.1 ns margin, and the routed design holds setup by 0.78 ns at slow and
   hold by 0.11 ns at fast (signoff sim, flow bench, run flow-sim1).
