RTWO 2.5 GHz datasheet
======================

The IP is a rotary traveling-wave oscillator on SKY130 that supplies the 2.5 GHz reference clock of
a SerDes. It runs from one supply of 1.71 to 1.89 V at 0 to 85 C. The resonator is a differential
line closed on itself with one crossover (a Moebius ring), so a wave makes two laps in each period.
Eight phased-amplifier cells are spread evenly around the ring. Each cell's precharge and trigger
gates take their inputs through short wires from taps upstream on the line, so a cell gives the
forward wave more gain than the reverse one, and a ring that starts or is pushed backwards turns
forward by itself. A MOS varactor bank with three binary coarse pins and one analog fine control
sets the frequency. The fine control drives two staggered bands on one fine node in every slice, a
thin-oxide nfet_01v8 whose capacitance falls mostly below 0.8 V and a native nfet_03v3_nvt whose
capacitance keeps falling up to 1.6 V, so the frequency rises evenly from 0.2 V to about 1.3 V and
keeps rising up to 1.6 V (``doc/varactor.md``). A tap buffer turns line node 0 into a CMOS clock,
and two TSPC flip-flops divide it by four.

The line is a lumped model with a Q of 10 and lies outside the drawn core. The core (the amplifier
cells, the varactor bank, the tap stage, the line loads and the coarse drivers) is drawn in Magic.
The tap buffer and the divider are schematics.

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
     - fine control, 0.2 to 1.6 V. A higher voltage gives a higher frequency at every code and
       corner. The range that tunes at every code is 0.2 to 1.5 V at tt, 0.2 to 1.4 V at ss_hot,
       0.2 to 1.3 V at ss_cold and 0.2 to 1.6 V at ff_cold, with slopes of 96 to 225, 126 to 250,
       124 to 253 and 86 to 215 MHz/V there (Frequency tuning, extracted). The least slope is
       28 MHz/V, at ss_cold and code 0 between 1.5 and 1.6 V.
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
loaded as in the port table. The nominal settings are code 4 and vtune 0.8 V, near the middle of
the control range. The vdd of a corner is the supply ahead of the 1 ohm, so the IP's pins see it
less the drop of the supply current. Main's mean of v(vdd) at the pins over 15 to 25 ns at the
nominal settings (``vdd_pin_v`` in ``current.csv``, extracted) reads 1.786, 1.700, 1.700 and
1.873 V at the four corners.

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
     - The Python model of frequency and phase noise, run on the extracted core.

Unless a section says otherwise, every figure comes from ``make datasheet-runs`` on this tree,
whose core was redrawn for the start at ss_hot. Its tap wires are 4 um wide, the precharge tap
lies one segment further upstream (p = 7), the phased cell is 1.12 times wider with 27 ohm source
resistors, the fine bank holds 12 thin fingers of 3.3 um and 22 native fingers of 10 um, the
coarse unit has fingers of 3.0 um and the segment is 198 um. The target runs
``python3 -m rtwo.datasheet runs``, which runs ``signoff sim`` in five parts. Tuning, main and
reversal run on ``signoff/datasheet/rtwo_datasheet.toml`` (main and reversal as in
``signoff/rtwo.toml`` but without rows, and a tuning bench). Startup and noise run on
``signoff/rtwo.toml``, because device mismatch is drawn only for a row with samples and the noise
estimate is that of the locked configuration. The runs end in ``python3 -m rtwo.datasheet
collect``, which writes the tables in ``doc/datasheet/`` (``tuning.csv``, ``current.csv``,
``noise.csv`` and ``merit.csv``, the figure of merit from the noise and current tables). The
reader checks in every run folder that the core was the extracted one (the core's subcircuit must
hold its extracted capacitors), and every run of these parts was. signoff's own notes list the
core's leaf cells as schematic in the command benches, because they are included beside the
extracted core, which does not use them.

The tuning part was kept from a first run of the target, made before the tap wires' inductance in
``rtwo/line.py`` was corrected from 0.485 to 0.368 pH/um, and was not repeated. The other four
parts were run again on the corrected tree by ``python3 -m rtwo.datasheet runs --parts
main,startup,reversal,noise``, which ends in the same ``collect``. The correction moved the
transistors' frequency at ff_cold at the nominal settings by 0.1 %, from 2.4741 to 2.4765 GHz in
the whole-ring run of the model bench (``signoff sim signoff/rtwo.toml model --corner ff_cold``,
extracted), read at 15 ns as that bench then did.

The runs keep no waveform file in the repository. Each waveform is stored as an envelope of at most
300 points, the wave's direction period by period, and short stretches resampled at 150 points, in
``build/ds_runs/``, and only its plot is kept. ``make datasheet-plots`` draws the figures from those
tables and records, and ``python3 -m rtwo.datasheet figures`` prints the tuning figures of the
Frequency tuning section from ``tuning.csv`` and ``noise.csv``.

The parts ran with eight runs at a time on a machine shared with other work, and took
78 minutes and 13,723 core-seconds in all. The tuning part ran in the first run of the
target, and the other four in the rerun, each with a run of ``make startup-record`` beside it.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Time (s)
     - Core-seconds
   * - tuning
     - 2,566
     - 9,906
   * - main
     - 74
     - 143
   * - startup
     - 111
     - 136
   * - reversal
     - 139
     - 97
   * - noise
     - 1,790
     - 3,441

The target is not part of CI.

Frequency tuning
----------------

.. figure:: datasheet/tuning.png
   :width: 100%

   Extracted. Settled frequency against vtune at every coarse code and corner, with the
   specification's band of 2.5 GHz ±3 % shaded. Run: ``make datasheet-runs``, part tuning
   (``signoff sim signoff/datasheet/rtwo_datasheet.toml tuning --corner tt,ss_hot,ss_cold,ff_cold
   --at code=0,1,2,3,4,5,6,7 -j 8``), table ``doc/datasheet/tuning.csv``.

Each point is a 10 ns run of the whole circuit started from a forward wave on the operating point
solved at its own code, read as the trim search of ``rtwo/tune.py`` reads it. The frequency of the
last 1 ns counts only when it moved by less than 0.1 % and the swing by less than 1 % from the
nanosecond before. The sweep runs from 0.2 to 1.6 V in steps of 0.1 V at every code and corner, and
all 480 points settled. Every curve rises over every interval.

The trimmed code in the tables below is the one that the noise bench of the rerun chose, as
``rtwo/tune.py`` chooses it (``trim_code`` in ``noise.csv``). Every figure of this section is
extracted and was printed by ``python3 -m rtwo.datasheet figures`` from ``tuning.csv``.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Lowest, code 0 at 0.2 V (GHz)
     - Highest, code 7 at 1.6 V (GHz)
     - Codes that cover the band
     - Trimmed code
   * - tt
     - 2.285
     - 2.750
     - 3 to 5
     - 4
   * - ss_hot
     - 2.289
     - 2.766
     - 3 and 4
     - 4
   * - ss_cold
     - 2.333
     - 2.798
     - 1 to 3
     - 2
   * - ff_cold
     - 2.269
     - 2.726
     - 4 and 5
     - 5

A code covers the band when its frequency at 0.2 V is at most 2.425 GHz and at 1.6 V at least
2.575 GHz. Every corner has such a code, and the trimmed code is one of them.

The fine range of a code is its frequency at 1.6 V less that at 0.2 V, in % of 2.5 GHz. It falls as
the code adds capacitance, so code 0 has the smallest and code 7 the largest at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 10 10

   * - Fine range (%)
     - code 0
     - code 1
     - code 2
     - code 3
     - code 4
     - code 5
     - code 6
     - code 7
   * - tt
     - 8.07
     - 8.33
     - 8.62
     - 8.94
     - 9.29
     - 9.67
     - 10.10
     - 10.55
   * - ss_hot
     - 8.27
     - 8.53
     - 8.83
     - 9.15
     - 9.50
     - 9.88
     - 10.30
     - 10.76
   * - ss_cold
     - 8.49
     - 8.71
     - 8.96
     - 9.25
     - 9.58
     - 9.94
     - 10.35
     - 10.80
   * - ff_cold
     - 7.82
     - 8.05
     - 8.33
     - 8.63
     - 8.98
     - 9.36
     - 9.78
     - 10.24

The coarse step between two adjacent codes is read at the nominal vtune of 0.8 V, in % of the lower
code's frequency. The steps grow with the code at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 10 10 10 14

   * - Coarse step (%)
     - 0 to 1
     - 1 to 2
     - 2 to 3
     - 3 to 4
     - 4 to 5
     - 5 to 6
     - 6 to 7
     - Largest over smallest
   * - tt
     - 1.22
     - 1.25
     - 1.28
     - 1.33
     - 1.35
     - 1.39
     - 1.43
     - 1.17
   * - ss_hot
     - 1.29
     - 1.31
     - 1.33
     - 1.38
     - 1.39
     - 1.42
     - 1.45
     - 1.13
   * - ss_cold
     - 1.19
     - 1.21
     - 1.23
     - 1.28
     - 1.28
     - 1.32
     - 1.34
     - 1.13
   * - ff_cold
     - 1.21
     - 1.24
     - 1.28
     - 1.33
     - 1.36
     - 1.40
     - 1.44
     - 1.20

.. figure:: datasheet/slope.png
   :width: 100%

   Extracted. Tuning slope between adjacent points of the sweep at every coarse code and corner,
   drawn at the middle of each interval, with the vtune range that tunes at every code shaded.
   Run and table as for the tuning figure.

The slope of an interval is the change of the settled frequency over the change of vtune between
two adjacent points of the sweep, 0.1 V apart. At a corner and code, the range that tunes is the
run of intervals around the steepest one in which each slope is at least half the steepest, so a
PLL's loop gain changes by at most a factor of two over it. The slope rises from 0.2 V to a broad
peak between 0.6 and 1.0 V and falls towards 1.6 V, most steeply at ss_cold and least at ff_cold.
The vtune of 2.5 GHz is interpolated between the points at the trimmed code, and the
slope there is that of the interval that holds it. The ratio is the largest over the smallest slope
of the intervals between 0.3 and 1.2 V.

.. list-table::
   :header-rows: 1
   :widths: 14 14 20 18 18 16

   * - Corner
     - Steepest slope, any code (MHz/V)
     - 2.5 GHz at the trimmed code, vtune (V) and slope (MHz/V)
     - Slope ratio, 0.3 to 1.2 V, trimmed code and any code
     - Range that tunes at every code (V)
     - Slope there (MHz/V)
   * - tt
     - 225
     - 0.818, 198.6
     - 1.38, 1.41
     - 0.2 to 1.5
     - 96 to 225
   * - ss_hot
     - 250
     - 0.788, 197.3
     - 1.49, 1.52
     - 0.2 to 1.4
     - 126 to 250
   * - ss_cold
     - 253
     - 0.813, 219.3
     - 1.38, 1.46
     - 0.2 to 1.3
     - 124 to 253
   * - ff_cold
     - 215
     - 0.752, 198.7
     - 1.38, 1.44
     - 0.2 to 1.6
     - 86 to 215

The project holds the tuning curve at the trimmed code to goals of its own for a charge-pump PLL,
rows of ``signoff/rtwo.toml`` that the tune bench judges on its own sweep (0.2, 0.3, 0.5, 0.8,
1.0, 1.2 and 1.6 V). Read on this sweep's 0.1 V grid at the trimmed code, they give the following.

.. list-table::
   :header-rows: 1
   :widths: 30 18 13 13 13 13

   * - Goal (row)
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - rises over every interval (``tuning_monotonic``)
     - yes
     - yes
     - yes
     - yes
     - yes
   * - steepest slope (``tuning_slope_max``, MHz/V)
     - at most 300
     - 201
     - 225
     - 221
     - 199
   * - slope where 2.5 GHz falls (``tuning_slope_target``, MHz/V)
     - at most 200
     - 198.6
     - 197.3
     - 219.3, missed
     - 198.7
   * - slope ratio, 0.3 to 1.2 V (``tuning_slope_ratio``)
     - at most 3
     - 1.38
     - 1.49
     - 1.38
     - 1.38
   * - vtune where 2.5 GHz falls (``tuning_vtune_target``, V)
     - 0.6 to 1.0
     - 0.818
     - 0.788
     - 0.813
     - 0.752
   * - below 2.5 GHz at 0.3 V (``tuning_margin_low``, %)
     - at least 2.5
     - 3.73
     - 3.33
     - 4.02
     - 3.20
   * - above 2.5 GHz at 1.2 V (``tuning_margin_high``, %)
     - at least 2.5
     - 2.95
     - 3.59
     - 3.05
     - 3.33
   * - fine range (``fine_range``, %)
     - 8.5 to 11
     - 9.29
     - 9.50
     - 8.96
     - 9.36
   * - coarse steps to the neighbours (``coarse_step``, %)
     - 1.2 to 1.8
     - 1.33, 1.35
     - 1.38, 1.39
     - 1.21, 1.23
     - 1.36, 1.40
   * - their ratio (``coarse_step_ratio``)
     - at most 1.5
     - 1.02
     - 1.01
     - 1.01
     - 1.03

The slope where 2.5 GHz falls misses its goal of 200 MHz/V at ss_cold on this grid, with 219.3
MHz/V, and holds at tt, ss_hot and ff_cold by 1.3 to 2.7 MHz/V. Read as the tune bench of the row
reads it, from two runs 50 mV either side of the target, it is over 200 MHz/V at every corner in the
noise bench of the rerun, with 200.8, 201.4, 222.9 and 203.7 MHz/V (Phase noise). The row
``tuning_slope_target`` stands in ``signoff/pending``. Every other goal holds at every corner. The
closest are the headroom above 2.5 GHz at 1.2 V at tt, 2.95 % against 2.5 %, and the coarse step
below the trim at ss_cold, 1.21 % against 1.2 %. The plan's budget of an 8.5 to 11 % fine range at
every code (``budget_fine_range`` in ``signoff/pending``) is missed at every corner, at the low end
only. The range runs from 8.07 to 10.55 % at tt, 8.27 to 10.76 % at ss_hot, 8.49 to 10.80 % at
ss_cold and 7.82 to 10.24 % at ff_cold, because code 7 holds 1.27 to 1.31 times the range of code 0.
Code 0 misses at every corner, code 1 at tt and ff_cold and code 2 at ff_cold.

Start-up
--------

.. figure:: datasheet/startup.png
   :width: 100%

   Extracted. Start-up at tt with the nominal settings, mismatch sample 1, from the startup
   bench's seeded kick. Top: envelope of the differential voltage at positions 0 and 4, with the
   start-up time marked. Middle: mean spacing of adjacent positions in each period, positive for a
   forward wave. Bottom: the last nanosecond, where position 4 lags position 0 by a quarter
   period. Run: ``make datasheet-runs``, part startup (``signoff sim signoff/rtwo.toml startup
   --corner tt --samples 2 --at setting=0 -j 8``), reduced record ``build/ds_runs/startup.json``
   (not kept in the repository).

The ring started forward and no period read reverse. Every period from the first one read, at
4.0 ns, was forward. It started in 6.37 ns, the time after which every period reads forward with
each position's swing within 90 % of its final value. The second sample of the same run started
forward in 5.65 ns.

The kit's varactor models are quasi-static and leave the channel's loss out (``doc/varactor.md``,
Channel loss), so every start-up time of this datasheet is a lower bound. The allowance at the
slowest setting is the small-signal channel conductance of varactor_channel at ss_hot with code 0
and 0.2 V, read at the start's quiescent line level of 0.842 V, 0.684 mS a conductor.
``benches/startup_channel.sp`` adds it to the startup bench as a conductor between each slice's
two line nodes. With it, at ss_hot with code 0 and 0.2 V, sample 1 had not started by the end
of the 40 ns run, its swing still growing, and sample 2 started forward in 37.39 ns. The same
seeds without it started in 20.02 and 17.05 ns in the runs of ``make startup-record`` at setting
-1. Run: ``signoff sim signoff/rtwo.toml startup_channel --corner ss_hot --samples 2 -j 2``,
extracted. The allowance stands in ``signoff/pending`` (row ``startup_channel_ss_hot``).

Reversal
--------

.. figure:: datasheet/reversal.png
   :width: 100%

   Extracted. A reverse wave of 1.2 V differential imposed at t = 0 on every line node, inductor
   and tap wire, at tt with the nominal settings. Panels as in the start-up figure. The bottom
   left panel is the first nanosecond, where position 4 leads position 0, and the bottom right
   the last. Run: ``make datasheet-runs``, part reversal (``signoff sim
   signoff/datasheet/rtwo_datasheet.toml reversal --corner tt -j 8``), reduced record
   ``build/ds_runs/reversal.json`` (not kept in the repository).

The smallest position amplitude in the first period was 1.00 V differential, so the reverse wave
was set up. It ran reverse for about 4 ns, and every period read forward from 4.4 ns. The ring
turned forward at 6.31 ns, from when every period reads forward with the eight positions' swings
above 0.5 V and within 20 % of each other, against the specification's 50 ns.

Supply current
--------------

.. figure:: datasheet/current.png
   :width: 70%

   Extracted. Supply current of the whole IP (core, tap buffer and divider with their loads) at
   the nominal settings, averaged over 15 to 25 ns. Run: ``make datasheet-runs``, part main
   (``signoff sim signoff/datasheet/rtwo_datasheet.toml main --corner tt,ss_hot,ss_cold,ff_cold -j
   8``), table ``doc/datasheet/current.csv``.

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
     - 13.66
     - 1.786
     - 2.500
     - 1.292
     - yes
   * - ss_hot
     - 10.17
     - 1.700
     - 2.508
     - 0.969
     - yes
   * - ss_cold
     - 10.46
     - 1.700
     - 2.566
     - 1.151
     - yes
   * - ff_cold
     - 16.76
     - 1.873
     - 2.478
     - 1.501
     - yes

The specification sets at most 14 mA at typical, which tt meets. It sets no limit at the other
corners, and ff_cold draws 16.76 mA. The pin voltage is the mean of v(vdd) at the IP's pins over
the same window, 10 to 17 mV below the corner's supply. The frequency is that of code 4 at 0.8 V,
not of the trimmed code, so ss_cold runs 2.6 % above 2.5 GHz here and trims at code 2.

Start-up record
---------------

Extracted. ``make startup-record`` runs 40 mismatch start-ups at every corner at each of three
settings, code 0 with vtune 0.2 V (setting -1), the nominal code 4 with 0.8 V (setting 0) and
code 7 with 1.6 V (setting 1). Each is a 40 ns run of the startup bench from a seeded kick, and
sample n draws its mismatch and its kick from seed n at every setting. The record holds every run,
failures included, in ``doc/startup_record.md``. Run: ``make startup-record RECORD_JOBS=8`` on
this tree, which issues ``signoff sim signoff/rtwo.toml startup --corner
tt,ss_hot,ss_cold,ff_cold --samples 40 --at setting=-1,0,1 -j 8 --out
build/record_startup/signoff``.

The 480 runs took 109 minutes with eight at a time, on a copy of this tree, with the clean-clone
CI run and the datasheet's noise runs sharing the machine for most of that time.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 20 20 20

   * - Corner
     - Setting
     - Forward
     - Slowest start (ns)
     - Fastest start (ns)
     - Reverse windows
   * - tt
     - 0
     - 40 of 40
     - 7.40 (sample 29)
     - 5.00 (sample 39)
     - none
   * - ss_hot
     - 0
     - 40 of 40
     - 14.99 (sample 29)
     - 9.41 (sample 39)
     - none
   * - ss_cold
     - 0
     - 40 of 40
     - 12.01 (sample 29)
     - 7.68 (sample 39)
     - none
   * - ff_cold
     - 0
     - 40 of 40
     - 5.42 (sample 29)
     - 3.49 (sample 12)
     - none
   * - tt
     - -1
     - 40 of 40
     - 10.21 (sample 29)
     - 6.71 (sample 39)
     - none
   * - ss_hot
     - -1
     - 40 of 40
     - 23.77 (sample 29)
     - 14.67 (sample 12)
     - none
   * - ss_cold
     - -1
     - 40 of 40
     - 18.74 (sample 29)
     - 11.90 (sample 12)
     - none
   * - ff_cold
     - -1
     - 40 of 40
     - 6.73 (sample 29)
     - 4.53 (sample 39)
     - none
   * - tt
     - 1
     - 40 of 40
     - 5.20 (sample 29)
     - 3.51 (sample 12)
     - none
   * - ss_hot
     - 1
     - 40 of 40
     - 9.84 (sample 29)
     - 6.03 (sample 12)
     - none
   * - ss_cold
     - 1
     - 40 of 40
     - 7.97 (sample 29)
     - 5.17 (sample 39)
     - none
   * - ff_cold
     - 1
     - 40 of 40
     - 3.78 (sample 29)
     - 2.67 (sample 35)
     - none

Every start-up ran forward at every corner and setting, none read a reverse window, and every run
gave its figures. Seed 29 gives the slowest start in every group. The slowest start at either
extreme setting is 23.77 ns, at ss_hot with code 0 and 0.2 V, under the plan's budget of 25 ns;
the next are 18.74 ns at ss_cold and 10.21 ns at tt, both at code 0. These times leave out the
varactors' channel loss (Start-up above).

Crossed corners
---------------

Extracted. The benches cell_gain, varactor_q, clock_chain, main and tune also ran once at eight
crossed corners of process, supply, temperature and the passives (``make crossings``,
``doc/crossed_corners.md``). Those runs were made on the core before its redesign for the start at
ss_hot (segment 216 um, tap wires 2 um wide) and were not repeated on this core. Every crossing
started forward from the bench's kick, divided by four with its duty within 45 to 55 %, and covered
2.5 GHz ±3 % at its trimmed code with at least one code to spare on each side, as the crossings are
held to. ss_cold_rc_low, the fastest crossing, trims at code 1 with one code to spare below. The
supply current passes 14 mA at fs_cold_1v89 and ff_cold_rc_high, where the specification sets no
limit.

The project's goals on the tuning curve are set for the locked corners and are not judged at the
crossings. There the tune bench, which then read the slope on the sweep's chord around the target,
read 194 to 218 MHz/V where 2.5 GHz falls, over 200 MHz/V at five of the eight, and ff_cold_rc_high
keeps 2.47 % above 2.5 GHz at 1.2 V against the 2.5 % asked at the locked corners. The eight
clock_chain runs are recorded as incomplete, because the bench prints more figures than signoff's
summary line names (``signoff/pending``), and 32 of the 40 runs gave all their figures.

Phase noise
-----------

Model, on the extracted core. Estimate of the single-sideband phase noise at 1 MHz offset at the
nominal settings, with the fine-control term at the code that tune trims and the vtune where the
ring gives 2.5 GHz there. The tuning slope of that term is read from two whole-ring runs at the
same code, 50 mV below and above that vtune. Run: ``make datasheet-runs``, part noise (``signoff
sim signoff/rtwo.toml noise --corner tt,ss_hot,ss_cold,ff_cold -j 8``, bench ``noise``,
``python3 -m rtwo.noise``), table ``doc/datasheet/noise.csv`` and the terms as the run printed
them in ``build/ds_runs/noise.log``. The method, and what it leaves out, are in ``doc/model.md``.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Term (dBc/Hz at 1 MHz)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - estimate, all terms, vtune through 1 kohm
     - -122.91
     - -121.54
     - -122.32
     - -123.49
   * - estimate, all terms, vtune from a noiseless source
     - -127.51
     - -125.23
     - -126.76
     - -128.70
   * - fine control, 1 kohm source and slice resistors
     - -123.58
     - -122.63
     - -122.97
     - -124.01
   * - fine control, slice resistors only
     - -129.80
     - -128.40
     - -128.87
     - -130.74
   * - amplifiers, white
     - -133.78
     - -130.47
     - -133.75
     - -135.11
   * - amplifiers, flicker
     - -142.70
     - -141.97
     - -143.97
     - -144.76
   * - line resistance
     - -136.45
     - -133.19
     - -135.27
     - -138.23
   * - tap wires
     - -145.86
     - -139.89
     - -143.79
     - -149.23
   * - varactors
     - -156.56
     - -152.14
     - -153.78
     - -159.02
   * - coarse drivers
     - -158.76
     - -153.70
     - -152.82
     - -165.24
   * - fine-control resistors, direct
     - -160.48
     - -157.32
     - -157.15
     - -161.97
   * - line loads
     - -175.86
     - -165.68
     - -169.40
     - -178.52
   * - tap buffer
     - -224.90
     - -203.09
     - -206.67
     - -236.20

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Trim of the fine-control term
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - trimmed code
     - 4
     - 4
     - 2
     - 5
   * - vtune for 2.5 GHz (V)
     - 0.807
     - 0.773
     - 0.813
     - 0.731
   * - transistors' tuning slope there (MHz/V)
     - 200.8
     - 201.4
     - 222.9
     - 203.7
   * - slice resistor (kohm)
     - 2.504
     - 2.880
     - 2.772
     - 2.154
   * - ring amplitude, a conductor (V)
     - 0.701
     - 0.502
     - 0.598
     - 0.822

The flicker terms of the varactors, coarse drivers, line loads and tap buffer lie at
-208 dBc/Hz or below, the highest being the line loads' at ss_cold. The noise bench finds the
vtune for 2.5 GHz on code 4's runs shifted by the measured coarse step, as tune predicts the other
codes. It lies below the vtune read on the 0.1 V grid of the tuning sweep (Frequency tuning) by
0.011, 0.015 and 0.021 V at tt, ss_hot and ff_cold, and matches it at ss_cold. The sweep predates
the correction of the tap wires' inductance, whose 0.1 % in frequency alone is worth about
0.012 V at 200 MHz/V.

The specification asks for at most -108 dBc/Hz at the worst corner and sets -112 dBc/Hz at tt as a
goal. ss_hot is the worst corner at -121.54 dBc/Hz, and tt reads -122.91 dBc/Hz.
``signoff/rtwo.toml`` holds two goals of the project beyond the specification, at every corner,
both with vtune through 1 kohm: the fine-control term at most -122 dBc/Hz (``fine_control_noise``)
and the estimate at most -120 dBc/Hz (``phase_noise_goal``). Both hold at every corner, the first
by 0.63 dB at ss_hot (-122.63 dBc/Hz) and the second by 1.54 dB at ss_hot (-121.54 dBc/Hz). The
fine-control path is still the largest term at every corner. A noiseless vtune source leaves only
the slice resistors in it and lowers the estimate by 3.7 to 5.2 dB. Next come the white noise of
the amplifiers and the line resistance. The sensitivity at the stack nodes scatters between
neighbouring phases by about its own size, so the amplifier terms are upper estimates
(``doc/model.md``).

Figure of merit
---------------

Model and extracted. FoM = L - 20 log10(f / df) + 10 log10(P / 1 mW) at df = 1 MHz, with L the
estimate above, f the ring's frequency in main at the nominal settings and P main's supply current
times the corner's supply voltage ahead of the bench's 1 ohm (Supply current). Counting the pin
voltage instead would lower P by at most 1 % (0.04 dB). Run: ``make datasheet-runs``, parts noise
and main, table ``doc/datasheet/merit.csv``, computed by ``python3 -m rtwo.datasheet collect``
from ``noise.csv`` and ``current.csv``.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - supply voltage (V)
     - 1.80
     - 1.71
     - 1.71
     - 1.89
   * - power (mW)
     - 24.59
     - 17.39
     - 17.88
     - 31.67
   * - FoM, vtune through 1 kohm (dB)
     - -177.0
     - -177.1
     - -178.0
     - -176.4
   * - FoM, vtune from a noiseless source (dB)
     - -181.6
     - -180.8
     - -182.4
     - -181.6

Model agreement
---------------

The model bench (``python3 -m rtwo.model``), which predicts the frequency from block runs of the
extracted core, a harmonic balance of the ring's second to fifth harmonics and the lap of the
loaded line, and runs the whole circuit in the same bench for the transistor frequency, is not one
of the parts of ``make datasheet-runs``. Its figures below were printed by ``.ci/run`` on a clean
clone of dbcccbc (extracted core, model figures), at the nominal settings. The transistor
frequency is read after 50 ns, once the fine-control nodes have settled. The row
``model_agreement`` allows an error of at most 1 % at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - Model (GHz)
     - Fundamental alone (GHz)
     - Transistors (GHz)
     - Error (%)
   * - tt
     - 2.4983
     - 2.5136
     - 2.4983
     - 0.0006
   * - ss_hot
     - 2.5084
     - 2.5145
     - 2.5080
     - 0.018
   * - ss_cold
     - 2.5644
     - 2.5723
     - 2.5642
     - 0.009
   * - ff_cold
     - 2.4737
     - 2.5010
     - 2.4744
     - 0.025

The fundamental alone, from block runs driven with pure sines, reads 0.26 to 1.08 % above the
settled transistors, most at ff_cold, where the settled ring carries 7 % of second and 16 % of
third harmonic. With the harmonics balanced the model lies within 0.03 % at every corner
(``doc/model.md``, Harmonics).
