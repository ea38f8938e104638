Design review
=============

The plan was reviewed before any circuit existed, by reading and arithmetic on the kit's model
files, and changed for every finding. A second reading of the plan against the specification
added cases R1 to R3. The first whole circuit was then reviewed from its netlists, benches and a
clean-clone run, and the changed plan once more, which added cases 16 to 30. The signed-off design
and the plan changed for it were reviewed in turn, which added cases 31 to 50. The table keeps
each case that held, its fix, and the test or run that now covers it. Cases 38, 39 and 48 to 50 (the
drawn clock path and the supply frames) are not answered yet and are not in the table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 1
     - The pulse-injection noise run and the faults, as first planned, put CI past 120 minutes on
       two cores.
     - serious
     - MOSFET varactors, model split into a short frequency bench and a noise bench, phase read
       against the run's own free-running phase, tune runs started from a wave, faults aimed at
       the short main bench.
     - ``doc/runtime.md``: one whole-circuit transient timed, each bench's core-seconds, and
       ``.ci/run`` with the model and noise benches timed on eight cores and on two.
   * - 2
     - 260 fF of fine varactor tunes 18 to 24 % with a slope over 370 MHz/V, so control-path noise
       breaks the phase-noise row.
     - serious
     - About 120 fF of fine varactor at 0.9 V, at most 1.5 kohm in the control path.
     - ``tune`` prints the slope where 2.5 GHz falls at every corner; ``varactor_q`` prints the
       slice resistance; ``noise`` prints the fine-control term (``pn_fine_control_dbc``) from the
       model's own slope at its trim. The term misses the plan's -118 dBc/Hz and is listed in
       ``signoff/pending``.
   * - 3
     - A coarse unit has four to five times its high-control capacitance with the control low, so a
       bank built to the step is too small and code 4 lands near 2.65 GHz.
     - serious
     - Coarse bank budgeted from the measured unit, about 146 fF at code 4.
     - ``varactor_q`` prints both unit values; ``tune`` prints the step; ``main`` at tt holds
       frequency_typical.
   * - 4
     - Stacks sized for 9.5 mA have a small-signal loop gain near 1 at ss_cold.
     - serious
     - 40 ohm a conductor, lvt stacks with the trigger pair twice the precharge width, forward
       gain at least 1.5 of the loss at ss_cold.
     - ``cell_gain`` at four corners; ``main.idd_ma`` at tt; ``startup.t_start_ns`` at ss_cold.
   * - 5
     - A reverse gain of 0.93 of the loss lets a reverse wave live 42 ns and reversal take 62 ns.
     - serious
     - Reverse in-phase current at most 0.8 of the loss at every amplitude and corner.
     - ``cell_gain`` prints the reverse ratio against amplitude; ``reversal`` at four corners.
   * - 6
     - Varactor loss was left out, so the tank Q would fall to about 5.
     - serious
     - Varactor units chosen for Q of at least 15, tank budgeted at a loaded Q near 8.5.
     - ``varactor_q`` prints Q at vtune 0.2, 0.8 and 1.6 V at each corner. The model's block runs
       measure the varactors' loss inside each node's admittance, and ``noise`` prints the
       varactors' term (``pn_varactor_dbc``).
   * - 7
     - The kit's ss and ff files move MOS varactors by about 6 %, so a narrow fine range misses
       the band at ss.
     - serious
     - Fine range of at least 10 % at tt and 8.5 % at every corner, coarse step 1.5 to 2 %.
     - ``tune`` at four corners prints the code, both band edges and the fine range.
   * - 8
     - A tap rule taken modulo 32 feeds cell 0 its own conductor, so it damps.
     - serious
     - Rule stated on the 64-node loop and applied by ``rtwo/line.py``.
     - ``tests/test_line.py``; ``main`` prints the amplitude at the eight positions.
   * - 9
     - The frequency model sees neither the extracted core nor the ring's own DC level.
     - serious
     - Block runs on ``rtwo_core`` as simulated, DC solved for zero average cell current.
     - ``model.f_error_pct`` at every corner (row ``model_agreement``); ``tests/test_model.py``
       (a 50 mV shift of the level moves the prediction by its slope, the level found where the
       DC current balances).
   * - 10
     - Exchanging trigger and precharge inputs leaves a forward wave, so that fault is not caught.
     - serious
     - The planted fault counts the tap map downstream instead.
     - fault ``tap_downstream`` fails ``main.forward`` at every corner.
   * - 11
     - An imposed reverse wave decays below a fixed detector floor within a period, and under
       ``uic`` the supply and inner nodes start at 0 V, so ``imposed`` reads 0.
     - serious
     - Every node starts at its operating point and only the line carries the wave; ``imposed`` is
       read in the first period against the imposed amplitude.
     - ``reversal`` prints ``imposed`` and ``imposed_amp``; reader tests in
       ``tests/test_waves.py``.
   * - 12
     - Short tune runs read a ring-down or a growing swing 1 % low.
     - serious
     - Each run starts from a wave and is read only when the last two 1 ns windows agree within
       0.1 % in frequency and 1 % in amplitude; otherwise a failing value is printed.
     - reader tests (ring-down and chirp fail); ``tune`` prints the worst drift.
   * - 13
     - Eight equal slices cannot match a schematic whose slice 0 carries the buffer input.
     - serious
     - ``tap_stage`` on slice 0 and ``line_load`` on the seven others, same devices and the same
       metal on the line nodes.
     - ``signoff/rtwo_core.toml``: lvs, and the row ``line_cap_spread`` (at most 0.5 fF,
       ``doc/layout.md``).
   * - 14
     - Pulses 3 ns apart overlap their amplitude relaxation.
     - minor
     - Five relaxation times between pulses, the relaxation time taken from the model's lap, and
       the phase read only after them.
     - ``noise`` prints ``relax_ns``, ``pulse_spacing_ns`` and ``settle_check_pct`` (every step
       read again with half the quiet time); ``tests/test_noise.py`` (an LC tank against its
       closed form, steps out of a drifting phase).
   * - 15
     - 15 ns tune runs are shorter than the start-up.
     - minor
     - As 12.
     - As 12.
   * - R1
     - At code 7 with 1.6 V the node capacitance falls to about 508 fF and the tank loss to about
       0.89 mS, so a reverse gain set against the nominal loss could sustain a reverse wave.
     - serious
     - Reversal and start-up rows repeated at code 0 with 0.2 V and at code 7 with 1.6 V.
     - rows ``reversal_time_extremes`` and ``no_reverse_start_extremes``; ``cell_gain`` prints
       ``reverse_max_code7`` and ``forward_small_code0``.
   * - R2
     - A start-up that runs backwards and then turns over within 40 ns reads as forward.
     - serious
     - ``startup.forward`` is 0 when any window above 0.25 V differential reads reverse.
     - reader test of a reverse start that turns forward (``tests/test_waves.py``).
   * - S1
     - Found in simulation, not in review: a tap on the other conductor inverts the differential
       wave but not the common mode, so the precharge path near t + p = 16 to 18 segments gives
       common-mode feedback. A cell 1.27 times wider oscillated near 4.2 GHz at code 0.
     - serious
     - The wider cell was withdrawn. The short taps of case 16 put the precharge tap at 7
       segments, where the inverting stack gives the common mode negative feedback.
     - ``cell_gain`` prints ``common_max`` at four corners; case 20.
   * - R3
     - ``model.f_error_pct`` with a sign lets a model 5 % low pass the 1 % row.
     - serious
     - The figure is the magnitude of the error.
     - ``tests/test_model.py`` (a model 1 % above and 1 % below the transistors, in both orders).
   * - 16
     - The first cut left the tap wires out. On a ring of 470 um segments the trigger wire of
       t = 6 holds about 255 fF and the precharge wire of t + p = 16 about 680 fF, and each loses
       several mS through its gate load, so the ring would run near 1.8 GHz with too little gain.
     - serious
     - Ring geometry stated in ``rtwo/line.py``; every tap wire is an RLC ladder in
       ``rtwo_line``; short taps (t = 1, p = 6, now p = 7) chosen with the wires in place; segment length,
       cell widths and varactors chosen again (``doc/ring.md``, ``doc/design_failures.md``).
     - ``tests/test_line.py`` (lengths against the geometry, wires of a kind equal, one ladder
       section a segment); ``cell_gain`` and every ring bench run with the wires.
   * - 17
     - The trim fell on code 7 at tt, so layout had no coarse headroom.
     - serious
     - Nominal settings code 4 at 0.8 V, the middle of the fine range; the coarse step is 1.3 to
       1.5 % at 0.8 V on the extracted core.
     - ``tune`` prints ``spare_below`` and ``spare_above`` at every corner, rows
       ``codes_spare_below`` and ``codes_spare_above`` (at least 2); crossings (case 30).
   * - 18
     - Noise, model, wires and extraction would push CI past its limit on two cores.
     - serious
     - trap with reltol 1e-3 and a 3 ps ceiling, chosen by measurement; reversal runs 52 ns; each
       bench budgeted in core-seconds.
     - ``doc/runtime.md``: the settings measurement, the budget with the model and noise
       benches, and the timed runs on eight and two cores.
   * - 19
     - The sign-off tool's own extraction writes one device a finger and would run about 100 times
       slower.
     - serious
     - The project's own extracted netlist with fingers joined, through the ``extracted`` key.
     - ``tests/test_extracted.py``; signoff's pex check; the rate against the schematic in
       ``doc/runtime.md``.
   * - 20
     - The common mode had loop gain above one at ff_cold and no ring bench read it.
     - serious
     - Short precharge taps give the common mode negative feedback; the ring benches read the
       common mode that is not locked to the ring's harmonics.
     - ``cell_gain`` prints ``common_max`` (negative at the four corners); rows
       ``common_mode_main``, ``common_mode_startup``, ``common_mode_reversal`` and their
       extremes (at most 50 mV); reader tests with a 4.2 GHz tone beside a forward wave.
   * - 21
     - The tuning slope was read at 0.9 V, where the trimmed ring never ran.
     - minor
     - ``tune`` sweeps vtune at the trimmed code and reads the slope where 2.5 GHz falls and the
       largest slope of the sweep.
     - ``tune`` prints ``slope_target_mhz_per_v`` and ``slope_max_mhz_per_v``; the plan's
       300 MHz/V is missed and listed in ``signoff/pending``.
   * - 22
     - The reversal reader counted a mixed forward and reverse wave as turned.
     - minor
     - Every counted window and the end of the run must meet the 20 % amplitude spread.
     - reader test of a 0.6 V forward and 0.2 V reverse wave (``tests/test_waves.py``).
   * - 23
     - At 40 ohm with long taps the position budget cannot close within 14 mA.
     - serious
     - Short taps, the impedance the position's capacitance implies (about 22 ohm), swing floor
       of 0.55 V a conductor.
     - ``main.idd_ma`` at tt; ``main`` prints the amplitude at every position.
   * - 24
     - Wire loss and wire noise were missing from the loss and the noise sum.
     - serious
     - ``cell_gain`` takes every ratio against line, varactor and wire loss; the wires' resistors
       are the kit's, which make noise.
     - ``cell_gain`` prints ``wires_ms`` (tested against the generator's own ladder); ``noise``
       feeds every tap pin through its ladder and prints the wires' term (``pn_wires_dbc``).
   * - 25
     - The wires followed no corner or temperature.
     - serious
     - Kit metal4 resistors and capacitors scaled by ``wire_cap_scale``.
     - ``python3 -m rtwo.line --wires`` at four corners; ``tests/test_line.py``; ``tune`` at
       four corners.
   * - 26
     - The model's block runs would skip the wire delay.
     - serious
     - Block runs drive each tap pin through its ladder.
     - ``model.f_error_pct`` at every corner; the block deck of ``rtwo/model.py`` drives each
       trigger and precharge pin through ``tap_wire_trigger`` or ``tap_wire_precharge``.
   * - 27
     - Unequal wires break the ring's symmetry.
     - serious
     - Cells 2 and 6 segments from each corner; one length for every wire of a kind.
     - ``tests/test_line.py``; ``tests/test_drawing.py`` checks each drawn route's length.
   * - 28
     - Geometry figures mixed two placements.
     - minor
     - One placement and route, printed by the generator.
     - ``python3 -m rtwo.line --wires``; ``doc/ring.md``.
   * - 29
     - An imposed wave on the line alone leaves the wire nodes at their DC level.
     - minor
     - Wire nodes take their tap node's swing and wire inductors their charging current.
     - ``tests/test_ringrun.py`` (wire nodes and currents, a missing wire node fails).
   * - 30
     - Codes to spare at the crossings cannot be shown before the core is drawn.
     - minor
     - ``make crossings`` runs the block benches, main and tune at eight crossings.
     - ``doc/crossed_corners.md`` on the extracted core; ss_cold_rc_low keeps no code to spare
       below and is listed in ``signoff/pending``.
   * - 31
     - The fine control tuned only between 0.2 and 0.9 V, at 430 to 720 MHz/V, and its slope set
       the whole phase-noise estimate.
     - serious
     - Fine varactor as two staggered bands, a thin nfet_01v8 and a native nfet_03v3_nvt on one
       fine node; nominal vtune 0.8 V.
     - ``tune`` rows ``tuning_monotonic``, ``tuning_slope_max``, ``tuning_slope_target``,
       ``tuning_slope_ratio``, ``tuning_vtune_target``, ``tuning_margin_low`` and
       ``tuning_margin_high`` at every corner (``tuning_slope_target`` in ``signoff/pending`` at
       tt, ss_cold and ff_cold); ``noise`` prints the estimate with a noiseless vtune source.
   * - 32
     - The coarse steps alternated, and tune read before the fine nodes settled.
     - serious
     - Ring runs solve their operating point at their own code; tune prints the fine nodes'
       drift. Cause in ``doc/design_failures.md``.
     - ``tune`` rows ``coarse_step`` and ``coarse_step_ratio``; ``tests/test_ringrun.py`` (coarse
       pins held at their code); the datasheet's sweep at every code.
   * - 33
     - A start-up row passed on two seeds with 2.6 ns to spare; at ss_hot with code 0 and 0.2 V
       the slowest of 40 seeds would have needed about 42 ns.
     - serious
     - The start is budgeted as a time: the slowest of 40 seeds at either extreme setting under
       25 ns within the 14 mA row. Tap wires 4 um wide, precharge tap p = 7, cells 1.12 times
       wider with 27 ohm source resistors, the varactor bank grown to keep the tuning goals.
       Attempts in ``doc/design_failures.md``.
     - ``make startup-record`` (480 runs, ``doc/startup_record.md``); CI's
       ``no_reverse_start_extremes`` keeps its two seeds.
   * - 34
     - The varactors' channel loss was not simulated.
     - serious
     - ``varactor_channel`` switches on BSIM4's ``acnqsmod`` (and ``trnqsmod`` for the swing) by
       ngspice's alter on the slice's MOSFETs and prints the channel conductance a position at
       every corner; cell_gain counts it beside the simulated loss; ``startup_channel`` carries
       it as a bench-only conductance. With it the start at ss_hot with code 0 and 0.2 V takes
       about twice as long and misses 25 ns, which stands in ``signoff/pending``.
     - ``tests/test_varactor_channel.py``, ``tests/test_cell_gain.py``; ``doc/varactor.md``
       (Channel loss).
   * - 35
     - The noise bench took the slope from the model's chord, which read it low.
     - minor
     - Slope from two whole-ring runs at tune's trimmed code and vtune.
     - ``noise`` prints ``slope_trim_mhz_per_v``; ``tests/test_noise.py`` (trim point follows
       tune's code, slope of a straight and a concave ring, unsettled run fails).
   * - 36
     - The port table offered 0.2 to 1.6 V without saying the upper half did not tune.
     - minor
     - Port table and datasheet give the slope against vtune at every corner and the range that
       tunes.
     - ``doc/datasheet.rst`` slope section from ``make datasheet-runs``.
   * - 37
     - vdd at the pins is lower than the corner's supply.
     - minor
     - main prints ``vdd_pin_v``; the datasheet states it at every corner.
     - ``tests/test_main_deck.py``; ``doc/datasheet.rst``.
   * - 40
     - A waveform record of the datasheet runs was committed.
     - minor
     - Removed; ``build/`` is ignored.
     - ``git ls-files build`` is empty.
   * - 41
     - The start-up ratio could not be bought within the 14 mA row.
     - serious
     - Gain that costs no current first (wider tap wires), then 2.6 % more cell current for the
       rest; the supply current at tt is 13.67 mA.
     - ``main`` row ``supply_current``; ``make startup-record``; ``cell_gain`` at ss_hot.
   * - 42
     - The noise goals did not follow from the slope goals.
     - serious
     - Slope at the trim at most 200 MHz/V, fine range 8.5 to 11 %, coarse step 1.2 to 1.8 %,
       goals of -122 dBc/Hz for the fine-control term and -120 for the estimate.
     - ``noise`` rows ``fine_control_noise`` and ``phase_noise_goal``; ``tune`` rows
       ``fine_range``, ``coarse_step`` and ``coarse_step_ratio``; the fine range at every code
       from ``make datasheet-runs``, which misses 8.5 to 11 % at the end codes and is listed in
       ``signoff/pending``.
   * - 43
     - Threshold flavours alone cannot reach the top of the control range.
     - serious
     - Slope rules over 0.3 to 1.2 V; the kit's accumulation varactors joined the candidates.
     - ``varactor_bank`` at four corners, ``doc/varactor.md`` (Candidate fine banks).
   * - 44
     - A native sub-bank adds a large fixed capacitance.
     - serious
     - Every candidate budgeted by its fixed capacitance per fF of range, wiring included.
     - ``varactor_bank`` prints it for every bank and corner; native_a, which the drawn bank
       scales, holds 1.07 to 1.15 against 1.18 to 1.75 for the single device at the ring's swing.
   * - 45
     - A divider-fed sub-bank costs noise or a DC load.
     - minor
     - No divider is used; the fine node draws no DC current from vtune.
     - ``doc/varactor.md``.
   * - 46
     - The varactor Q budget was failed by the plan's own channel estimate.
     - minor
     - The Q is read with the channel counted at every vtune and at code 0 and 7; shorter
       channels for the thin and coarse devices were weighed (less than half the channel loss for
       about 80 fF more fixed capacitance a conductor) and not taken. The Q of 14.6 at ss_cold
       at code 0 stands in ``signoff/pending``.
     - ``varactor_channel``; ``doc/varactor.md`` (Shorter channels, weighed).
   * - 47
     - The 3:1 ratio needs a vtune grid near 0.1 V, too long for CI.
     - minor
     - CI's tune reads seven points and four chords; the 0.1 V grid is the datasheet's sweep.
     - ``make datasheet-runs``; ``doc/datasheet/tuning.csv``.
