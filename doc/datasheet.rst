RTWO 2.5 GHz datasheet
======================

The IP is a rotary traveling-wave oscillator on SKY130 that supplies the 2.5 GHz reference clock of
a SerDes. It runs from one supply of 1.71 to 1.89 V at 0 to 85 C. The resonator is a differential
line closed on itself with one crossover (a Moebius ring), so a wave makes two laps in each period.
Eight phased-amplifier cells are spread evenly around the ring. Each cell's precharge and trigger
gates take their inputs through short wires from taps upstream on the line, so a cell gives the
forward wave more gain than the reverse one, and a ring that starts or is pushed backwards turns
forward by itself. A MOS varactor bank with three binary coarse pins and one
analog fine control sets the frequency. A tap buffer turns line node 0 into a CMOS clock, and two
TSPC flip-flops divide it by four.

The line is a lumped model with a Q of 10 and lies outside the drawn core. The core (the amplifier
cells, the varactor bank, the tap stage, the line loads and the coarse drivers) is drawn in Magic. The tap buffer and
the divider are schematics.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
   * - coarse0, coarse1, coarse2
     - input, CMOS
     - coarse code, a higher code gives a higher frequency. The pins drive gates only.
   * - vtune
     - input, analog
     - fine control, 0.2 to 1.6 V. A higher voltage gives a higher frequency. The ring tunes
       between 0.2 and 0.6 V at tt, ss_hot and ss_cold and between 0.2 and 0.9 V at ff_cold
       (Frequency tuning). Above 0.9 V the frequency barely moves.
   * - clk_p, clk_n
     - output
     - 2.5 GHz CMOS clock, each pin loaded with 50 fF
   * - clk_div4
     - output
     - 625 MHz CMOS clock, loaded with 50 fF

There is no enable or reset. The ring starts by itself once vdd is present, and every state of the
divider is in its count sequence.

Operating conditions
--------------------

Every figure below was taken with vdd fed through 1 ohm to the IP's own 20 pF of decoupling, vtune
driven through 1 kohm, the coarse pins driven through 1 kohm with 20 ps edges, and the outputs
loaded as in the port table. The nominal settings are code 4 and vtune 0.45 V. The vdd of a
corner is the supply ahead of the 1 ohm, so the IP's pins see it less the drop of the supply
current (Supply current): 1.787, 1.701, 1.700 and 1.874 V at the four corners.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 42

   * - Corner
     - Process
     - vdd (V)
     - Temp (C)
     - Resistors, wire capacitance
   * - tt
     - tt
     - 1.80
     - 27
     - nominal
   * - ss_hot
     - ss
     - 1.71
     - 85
     - high, 1.18 of typical
   * - ss_cold
     - ss
     - 1.71
     - 0
     - high, 1.18 of typical
   * - ff_cold
     - ff
     - 1.89
     - 0
     - low, 0.88 of typical

Sources of the figures
----------------------

Each figure is marked with the netlist that it comes from.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Mark
     - Netlist
   * - extracted
     - The drawn core from its extracted netlist (Magic's extraction with each device's fingers
       joined and the wiring capacitors kept, ``doc/layout.md``), with the line and its tap wires,
       the tap buffer and the divider from their schematics. This is the circuit that
       ``signoff run signoff/rtwo.toml`` judges.
   * - schematic
     - The same tree with the core from ``spice/rtwo_core.spice``.
   * - model
     - The Python model of frequency and phase noise.

The tables behind the tuning, current and noise figures are in ``doc/datasheet/``. ``make datasheet-runs`` writes them with
``python3 -m rtwo.datasheet runs``, which runs ``signoff sim`` on
``signoff/datasheet/rtwo_datasheet.toml`` (main and reversal as in ``signoff/rtwo.toml`` but
without rows, and a tuning bench) and on ``signoff/rtwo.toml`` for the start-up, because device
mismatch is drawn only for a row with samples, and for the noise estimate at every corner
(``noise.csv``), from which with ``current.csv`` it computes the figure of merit (``merit.csv``). The runs keep no waveform
file in the repository. Each waveform is stored as an envelope of at most 300 points, the wave's
direction period by period, and short stretches resampled at 150 points, in ``build/ds_runs/``,
and only its plot is kept. ``make datasheet-plots`` draws the figures from those tables and
records. The reader checks in every run folder that the core was the
extracted one (the core's subcircuit must hold its extracted capacitors), so a run on the
schematic core is marked as such. signoff's own notes list the core's leaf cells as schematic in
the command benches, because they are included beside the extracted core, which does not use them.

The phase noise and the model's frequency are model figures on the extracted core, and every other
figure is extracted. The four parts of ``make
datasheet-runs`` that wrote these tables took 31 minutes and 3,480 core-seconds with two runs at a
time, on a machine shared with other work, and 3,090 of the core-seconds went to the tuning sweep.
The noise part, added since, runs the noise bench once at each corner, about 2,600 core-seconds
more (``doc/runtime.md`` and the tt run of the Phase noise section). The target is not part of CI.

Frequency tuning
----------------

.. figure:: datasheet/tuning.png
   :width: 100%

   Extracted. Settled frequency against vtune at every coarse code and corner, with the
   specification's band of 2.5 GHz ±3 % shaded. Run: ``make datasheet-runs``, part tuning
   (``signoff sim signoff/datasheet/rtwo_datasheet.toml tuning --corner tt,ss_hot,ss_cold,ff_cold
   --at code=0,1,2,3,4,5,6,7 -j 2``), table ``doc/datasheet/tuning.csv``.

Each point is a 10 ns run of the whole circuit started from a forward wave, read as the trim search
of ``rtwo/tune.py`` reads it: the frequency of the last 1 ns counts only when it moved by less than
0.1 % and the swing by less than 1 % from the nanosecond before. Of the 192 points, 191 settled.
The one that did not (ff_cold, code 7, 0.4 V, 2.544 GHz in its last nanosecond) is drawn as a
cross and left out of its curve.

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 20 22

   * - Corner
     - Lowest, code 0 at 0.2 V (GHz)
     - Highest, code 7 at 1.6 V (GHz)
     - Codes that cover the band
     - Fine range at code 4 (GHz)
   * - tt
     - 2.273
     - 2.740
     - 3 to 6
     - 2.370 to 2.632
   * - ss_hot
     - 2.244
     - 2.770
     - 2 to 6
     - 2.352 to 2.654
   * - ss_cold
     - 2.318
     - 2.781
     - 1 to 3
     - 2.435 to 2.676
   * - ff_cold
     - 2.259
     - 2.720
     - 3 to 6
     - 2.354 to 2.612

A code covers the band when its frequency at 0.2 V is at most 2.425 GHz and at 1.6 V at least
2.575 GHz. Every corner has such a code, and the trimmed code that the tune bench chooses is one of
them. At 0.6 V the coarse steps alternate between about 0.9 and 1.6 %, because bit 1 weighs
less than twice bit 0.

.. figure:: datasheet/slope.png
   :width: 100%

   Extracted. Tuning slope between adjacent points of the sweep at every coarse code and corner,
   drawn at the middle of each interval, with the vtune range that tunes at every code shaded.
   Run and table as for the tuning figure.

The slope of an interval is the change of the settled frequency over the change of vtune between
two adjacent points of the sweep, so it reads the grid that ``tuning.csv`` holds. At a corner and
code, the range that tunes is the run of intervals around the steepest one in which each slope is
at least a third of the steepest. The fine varactor does its tuning at the bottom of the control
range (``doc/varactor.md``).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - Steepest slope, any code (MHz/V)
     - Slope at code 4, 0.2 to 0.4 V / 0.9 to 1.2 V (MHz/V)
     - Range that tunes at every code (V)
   * - tt
     - 609
     - 560 / 16
     - 0.2 to 0.6
   * - ss_hot
     - 765
     - 718 / 14
     - 0.2 to 0.6
   * - ss_cold
     - 727
     - 669 / 4
     - 0.2 to 0.6
   * - ff_cold
     - 508
     - 481 / 31
     - 0.2 to 0.9

Above 0.9 V the slope is at most 34 MHz/V at every corner and code, so a control loop that drives
vtune there sees its gain fall by more than ten times.

Start-up
--------

.. figure:: datasheet/startup.png
   :width: 100%

   Extracted. Start-up at tt with the nominal settings, mismatch sample 1, from the startup
   bench's seeded kick. Top: envelope of the differential voltage at positions 0 and 4, with the
   start-up time marked. Middle: mean spacing of adjacent positions in each period, positive for a
   forward wave. Bottom: the last nanosecond, where position 4 lags position 0 by a quarter
   period. Run: ``make datasheet-runs``, part startup (``signoff sim signoff/rtwo.toml startup
   --corner tt --samples 2 --at setting=0 -j 2``), reduced record ``build/ds_runs/startup.json`` (not kept in the repository).

The ring started forward and no period read reverse. It started in 6.2 ns, the time after which
every period reads forward with each position's swing within 90 % of its final value. The second
sample of the same run started forward in 7.2 ns.

Reversal
--------

.. figure:: datasheet/reversal.png
   :width: 100%

   Extracted. A reverse wave of 1.2 V differential imposed at t = 0 on every line node, inductor
   and tap wire, at tt with the nominal settings. Panels as in the start-up figure. The bottom
   left panel is the first nanosecond, where position 4 leads position 0, and the bottom right
   the last. Run: ``make datasheet-runs``, part reversal (``signoff sim
   signoff/datasheet/rtwo_datasheet.toml reversal --corner tt -j 2``), table
   reduced record ``build/ds_runs/reversal.json`` (not kept in the repository).

The smallest position swing in the first period was 0.93 V differential, so the reverse wave was
set up. It ran reverse for about 3 ns, and every period read forward from 3.3 ns. The ring turned
forward at 6.0 ns, from when every period reads forward with the eight positions' swings above
0.5 V and within 20 % of each other, against the specification's 50 ns.

Supply current
--------------

.. figure:: datasheet/current.png
   :width: 70%

   Extracted. Supply current of the whole IP (core, tap buffer and divider with their loads) at
   the nominal settings, averaged over 15 to 25 ns. Run: ``make datasheet-runs``, part main
   (``signoff sim signoff/datasheet/rtwo_datasheet.toml main --corner tt,ss_hot,ss_cold,ff_cold -j
   2``), table ``doc/datasheet/current.csv``.

.. list-table::
   :header-rows: 1
   :widths: 16 16 17 17 17 17

   * - Corner
     - Supply current (mA)
     - vdd at the IP's pins (V)
     - Frequency (GHz)
     - Differential swing, position 0 (V)
     - Forward wave
   * - tt
     - 13.14
     - 1.787
     - 2.520
     - 1.146
     - yes
   * - ss_hot
     - 9.10
     - 1.701
     - 2.550
     - 0.802
     - yes
   * - ss_cold
     - 9.85
     - 1.700
     - 2.608
     - 1.010
     - yes
   * - ff_cold
     - 16.15
     - 1.874
     - 2.475
     - 1.365
     - yes

The specification sets at most 14 mA at typical, which tt meets. It sets no limit at the other
corners, and ff_cold draws 16.15 mA. The pin voltage is the mean of v(vdd) at the IP's pins over
the same window (``vdd_pin_v`` of main), 9 to 16 mV below the corner's supply. Its column was
added by a run of the main part alone (``signoff sim signoff/datasheet/rtwo_datasheet.toml main
--corner tt,ss_hot,ss_cold,ff_cold -j 1``), which printed the other figures of the table
unchanged.

Start-up record
---------------

Extracted. ``make startup-record`` runs 40 mismatch start-ups at every corner at the nominal
settings, each 40 ns from a seeded kick, and records every one, failures included, in
``doc/startup_record.md``. Run: ``make startup-record`` on this tree, 160 runs in 45 minutes with
three at a time on six cores.

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 22 24

   * - Corner
     - Forward
     - Slowest start (ns)
     - Fastest start (ns)
     - Reverse windows
   * - tt
     - 40 of 40
     - 7.76
     - 5.09
     - none
   * - ss_hot
     - 40 of 40
     - 19.95
     - 12.35
     - none
   * - ss_cold
     - 40 of 40
     - 13.27
     - 8.40
     - none
   * - ff_cold
     - 40 of 40
     - 4.92
     - 3.54
     - none

Every start-up ran forward and none read a reverse window. Seed 35 gives the slowest start at tt,
ss_hot and ss_cold. At ff_cold its operating point failed every stepping method, and an earlier
record stopped there, because ngspice's fallback, a transient of 10 us on the oscillating ring, ran
past signoff's 30-minute limit; benches/startup.sp now bounds that fallback at 2 ns, and the run
started forward in 4.74 ns. The fallback also served ss_cold seed 30, which started forward.

Crossed corners
---------------

The benches also ran once at eight crossed corners on the extracted core (``make crossings``,
``doc/crossed_corners.md``). Every crossing started forward, divided by four and covered
2.5 GHz ±3 % at its trimmed code. ss_cold_rc_low trims at code 0 and keeps no code to spare below,
where the crossings are held to one on each side, and it stands in ``signoff/pending``.

Phase noise
-----------

Model, on the extracted core. Estimate of the single-sideband phase noise at 1 MHz offset at the
nominal settings, with the fine-control term at the code and vtune where the model puts 2.5 GHz.
Run: ``signoff run signoff/rtwo.toml`` (bench ``noise``, ``python3 -m rtwo.noise``) in
``.ci/run`` on a clean clone of 9f7b04c. The method, and what it leaves out, are in
``doc/model.md``.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Term (dBc/Hz at 1 MHz)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - estimate, all terms
     - -116.7
     - -113.7
     - -113.8
     - -118.1
   * - fine control (1 kohm source and the slice resistors)
     - -116.9
     - -114.1
     - -113.9
     - -118.3
   * - amplifiers, white
     - -132.0
     - -125.5
     - -131.6
     - -132.7
   * - amplifiers, flicker
     - -144.9
     - -137.0
     - -139.5
     - -140.9
   * - line resistance
     - -135.0
     - -131.0
     - -133.9
     - -137.0
   * - tap wires
     - -142.4
     - -135.2
     - -140.3
     - -145.2
   * - varactors
     - -148.7
     - -143.3
     - -145.5
     - -151.7
   * - fine-control resistors, direct
     - -154.5
     - -150.1
     - -152.2
     - -156.6
   * - coarse drivers
     - -154.4
     - -149.2
     - -149.6
     - -160.5
   * - model's tuning slope at its trim (MHz/V)
     - 433
     - 537
     - 630
     - 392
   * - vtune of that trim at code 4 (V)
     - 0.419
     - 0.356
     - 0.266
     - 0.516

In this run the fine-control term went through the model's 50 mV chord at its trim. The noise bench
now reads that slope from two whole-ring runs at the same code, 50 mV below and above the same
vtune, and also prints the estimate with vtune held by a noiseless source, which leaves only the
slice resistors in the fine-control term (``doc/model.md``). At tt it printed the following. Run:
``signoff sim signoff/rtwo.toml noise --corner tt`` on the extracted core of this tree, with the
two slope runs started with the fine-control nodes at vtune.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Figure at tt
     - Value
   * - tuning slope at the trim (code 4, 0.419 V), transistors / model's chord (MHz/V)
     - 541 / 433
   * - fine control, 1 kohm source and slice resistors (dBc/Hz)
     - -115.0
   * - fine control, slice resistors only (dBc/Hz)
     - -121.2
   * - estimate, all terms, vtune through 1 kohm (dBc/Hz)
     - -114.8
   * - estimate, all terms, vtune from a noiseless source (dBc/Hz)
     - -120.4

The transistors' slope is 25 % above the model's chord, so the fine-control term reads 1.9 dB
higher (20 log10 of 541 / 433). The bench with the model's chord, run the same way on this tree,
printed -116.9 dBc/Hz for that term, an estimate of -116.6 dBc/Hz, and every other term the same
as the run above to 0.01 dB.

The specification asks for at most -108 dBc/Hz at the worst corner and sets -112 dBc/Hz at tt as a
goal; ss_hot is the worst corner at -113.7 dBc/Hz. ``signoff/rtwo.toml`` holds two goals of the
project beyond the specification, at every corner: the fine-control term at most -122 dBc/Hz
(``fine_control_noise``) and the estimate at most -120 dBc/Hz (``phase_noise_goal``), both with
vtune through 1 kohm. At tt the run above misses them, at -115.0 and -114.8 dBc/Hz. The
fine-control path sets the estimate at every corner: the bench's 1 kohm vtune source and one eighth
of a 2.2 to 2.9 kohm slice resistor reach the phase through the model's tuning slope of 390 to
630 MHz/V in the clean-clone run. The line loads, tap buffer and divider add less
than -160 dBc/Hz. The sensitivity at the stack nodes scatters between neighbouring phases by about
its own size, so the amplifier terms are upper estimates, and a second clean-clone run moved them by
up to 3 dB (white) and 6 dB (flicker) and the estimate by at most 0.13 dB.

Figure of merit
---------------

Model and extracted. FoM = L - 20 log10(f / df) + 10 log10(P / 1 mW) at df = 1 MHz, with L the
estimate above, f the ring's frequency in main at the nominal settings and P main's supply current
times the corner's supply voltage ahead of the bench's 1 ohm (Supply current). Counting the pin
voltage instead would lower P by at most 1 % (0.04 dB). ``python3 -m rtwo.datasheet`` computes it
(``merit.csv``) from ``noise.csv`` and ``current.csv``; the figures below were computed by its
``figure_of_merit`` from the estimate of the clean-clone run of 9f7b04c and ``current.csv``.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - L at 1 MHz (dBc/Hz), vtune through 1 kohm
     - -116.7
     - -113.7
     - -113.8
     - -118.1
   * - supply voltage (V)
     - 1.80
     - 1.71
     - 1.71
     - 1.89
   * - power (mW)
     - 23.65
     - 15.56
     - 16.85
     - 30.52
   * - FoM (dB)
     - -171.0
     - -169.9
     - -169.9
     - -171.1

With the transistors' tuning slope, the tt run of the Phase noise section gives a FoM of -169.0 dB
with vtune through 1 kohm and -174.7 dB with vtune held by a noiseless source, the IP's own.

Model agreement
---------------

Model against extracted. The model predicts the frequency from block runs of the extracted core
(every line node held on a forward wave, each tap pin through its wire) and the lap of the loaded
line; the same bench runs the whole circuit for the transistor frequency. Nominal settings. Run:
``signoff run signoff/rtwo.toml`` (bench ``model``, ``python3 -m rtwo.model``) in ``.ci/run`` on a
clean clone of 9f7b04c.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - model frequency (GHz)
     - 2.5132
     - 2.5436
     - 2.6007
     - 2.4774
   * - transistor frequency (GHz)
     - 2.5046
     - 2.5286
     - 2.5946
     - 2.4649
   * - error (%)
     - 0.34
     - 0.59
     - 0.24
     - 0.51
   * - amplitude where the lap balances, a conductor (V)
     - 0.636
     - 0.423
     - 0.542
     - 0.754
   * - DC level where the core's current balances (V)
     - 0.802
     - 0.785
     - 0.751
     - 0.840

The specification allows 1 %. The model runs high at every corner, by 0.24 to 0.59 %. Its amplitude
lies within 2 % of the ring's fundamental at tt (0.648 V a conductor in the noise bench's run).
