Jitter estimate
===============

ngspice has no periodic noise analysis, and its devices are silent in transient, so the integrated jitter of
the IP is an estimate. The ``model`` bench builds it from simulated sensitivities and device noise at the
slow corner, at the codes that the logic chose for the 6 MHz bandwidth, and prints it as ``jitter_ps``. The
figure is made on the extracted cpfilter. While the cpfilter in ``$SIGNOFF_NETLIST`` is the schematic's own
(the same subcircuit as ``build/xschem/cpfilter.spice``), the bench prints every other figure, no jitter, and
the reason on stderr, and exits as it would otherwise, so the jitter rows fail for want of their figure while
the other rows are judged.

Sources
-------

Each source is taken to the oscillator's phase at 6.4 GHz through the linear loop of ``model/loop.py`` at the
chosen codes (open-loop gain G), and the sum is divided by four for the 3.2 GHz output. The phase density is
integrated from 10 kHz to 100 MHz.

.. list-table::
   :header-rows: 1

   * - Source
     - Simulation
     - To the output
   * - oscillator (``vco``)
     - impulse sensitivity of tankp from 20 charge kicks of 5 fC, 10.4 periods apart, in one transient
       against a run without kicks (trap, 200 points a cycle), fitted by a Fourier series to the fourth
       harmonic; ``.noise`` of the current into tankp at 12 phases of the cycle, with
       the tank and the coupled gates held at their voltages of the run without kicks
     - 1/|1+G|^2
   * - pump and filter core at rest (``filter``)
     - ``.noise`` of vtune at the lock voltage with the pump off, vctl free above a few hertz and the
       varactor's load on vtune
     - (Kvco/f)^2 / |1+G|^2
   * - pump (``pump``)
     - ``.noise`` of the current into a held vctl with up and dn on, less that with both off; the pulse width
       from the detector driving the pump with the reference and feedback aligned
     - (2 pi / Icp)^2 N^2 |G/(1+G)|^2
   * - reference (``reference``)
     - 200 MHz crystal oscillator at -140 dBc/Hz at 10 kHz and -155 dBc/Hz from 1 MHz, log-linear between
     - N^2 |G/(1+G)|^2

The oscillator's phase density follows Hajimiri's model with the measured ISF h (rad/C) and the noise
current density S at each phase. Noise at the offset frequency comes up through the mean of h, noise around
the carrier and its harmonics through the rest of its power:

   S_phi(f) = [ 4 <h sqrt(S(f))>^2 + 2 ( <h^2 S(f0)> - <h sqrt(S(f0))>^2 ) ] / (2 pi f)^2

The factor 2 counts tankn as a mirror of tankp with independent noise. The low-frequency part is taken as
common to both nodes (factor 4), because below 10 MHz it comes from the tail's bias and the supply that both
halves share. Bias and regulator noise therefore sits in the ``vco`` share through the tail and the supply,
and in the ``filter`` and ``pump`` shares through vb and vdda.

The pump conducts only during the detector's reset pulse (duty d, the pulse width times 200 MHz). Its noise
that is slow against the reference passes at d^2, and its broadband level, the mean over the first five
harmonics of the reference, folds down at d - d^2.

Not counted: the prescaler, counters and detector (their jitter on the feedback edge), div2 and the output
buffer, the noise of the gates' bias resistors (the gates are held), and the supply's frequency pushing beyond
the current it injects into the tank. The prescaler and div2 stay on the tank in the kick runs but are left
out of the frozen noise points, where their latches have no single operating point.

Figures
-------

The names carry the prefix ``schematic_`` when the estimate was made on the schematic's cpfilter (``make
model CORNER=slow MODEL_ARGS=--jitter-schematic``), so that no row reads them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - ``jitter_ps``
     - ps
     - integrated jitter, 10 kHz to 100 MHz, 3.2 GHz output (estimate)
   * - ``jitter_vco_ps``, ``jitter_filter_ps``, ``jitter_pump_ps``, ``jitter_reference_ps``
     - ps
     - the same integral of each source alone
   * - ``isf_rms_rad_per_pc``, ``isf_dc_rad_per_pc``
     - rad/pC
     - rms and mean of the fitted ISF of tankp
   * - ``isf_window_spread_fs``
     - fs
     - largest spread of the crossing delay within one read window, a check of settling between kicks
   * - ``tank_amplitude_v``
     - V
     - differential amplitude in the run without kicks
   * - ``pump_pulse_ps``
     - ps
     - mean width of up and dn with the inputs aligned
   * - ``vco_free_dbc_0p1mhz``, ``vco_free_dbc_1mhz``
     - dBc/Hz
     - free-running oscillator at 6.4 GHz
   * - ``output_dbc_0p1mhz``, ``output_dbc_1mhz``, ``output_dbc_10mhz``
     - dBc/Hz
     - locked 3.2 GHz output, all sources

The bench writes the spectra of each source to ``phase_noise.txt`` in its run folder, and ``make
phase-noise-plot`` draws ``doc/plots/phase_noise_slow.png`` from the slow run in ``build/work/model-slow``.

Results
-------

No estimate exists yet on the extracted cpfilter. On the schematic's cpfilter the slow corner gives the
figures below (run jitter-model-slow, ``make model CORNER=slow MODEL_ARGS="--jitter-schematic --jobs 2"``,
band 5, vbcode 16, wcode 7, range 0, vtune 0.636 V). They are estimates.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, slow
     - Limit
   * - Integrated jitter, 3.2 GHz output
     - 0.459 ps
     - at most 1.5 ps (stretch 1.1 ps), on the extraction
   * - Oscillator share
     - 0.395 ps
     -
   * - Pump share
     - 0.197 ps
     -
   * - Filter share
     - 0.100 ps
     -
   * - Reference share
     - 0.074 ps
     -
   * - ISF of tankp, rms and mean
     - 0.776 and 0.241 rad/pC
     -
   * - Free-running oscillator at 1 MHz from 6.4 GHz
     - -89.7 dBc/Hz
     -
   * - Locked output at 0.1, 1 and 10 MHz
     - -113.6, -112.2 and -120.0 dBc/Hz
     -
   * - Detector pulse with aligned inputs
     - 172 ps
     -

The kicks stay in the linear range: kicks of 2.5 and 10 fC give an rms of 0.775 and 0.779 rad/pC and a mean
of 0.238 and 0.246 rad/pC (runs jitter-lin25 and jitter-lin, against the run without kicks of
jitter-model-slow). The spread of the delay within a read window grows with the kick (2.1, 3.8 and 7.7 fs),
so it is the phase's last settling rather than the solver.

The estimate adds 7 to 10 CPU minutes to the slow run of the bench, and about 4 minutes of wall time with
four runs at once. The two transients of the kicks take 244 s each and run side by side, the detector's
pulse 73 s, and the noise decks 10 s (run jitter-model-slow). The whole bench took 1932 s of CPU time there
and 1528 s without the estimate (run jitter-refuse-slow, which printed the same figures otherwise). The other
corners make no estimate, and on the schematic's cpfilter none of the estimate's decks runs.
