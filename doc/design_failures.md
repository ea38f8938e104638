# Design failures

Each entry is a failure met while the circuit was designed, its cause, and the change that fixed it.

## Phased stack with standard devices had too little gain

The first phased_cell used nfet_01v8 and pfet_01v8 at L = 0.15 um (4 and 10 um wide). In cell_gain at t = 2, p = 8 its small-signal forward current was 0.35 of the tank loss at ss_cold and 0.62 at tt, with a quiescent current of 5 uA a cell at ss_cold.

Cause: the thresholds of the two standard devices add up to nearly the supply, so with the line at mid-rail both halves of each stack sit close to cut-off, and the series pair halves what overdrive is left.

Fix: lvt devices throughout the stack (nfet_01v8_lvt at 0.15 um, pfet_01v8_lvt at its minimum of 0.35 um).

## Equal trigger and precharge widths gave little direction

With equal widths the forward and reverse small-signal gains differed by only 1.3 to 1.5 times, so no width gave a forward gain of 1.5 at ss_cold with a reverse gain under 0.8 at ff_cold.

Cause: in small signal the stack's output current is the sum of the trigger and the precharge paths, and only the precharge path, whose input leads by t + p segments and lags through the stack, changes sign between the two directions. The trigger path adds the same in-phase current for both.

Fix: the trigger pair is twice as wide as the precharge pair, so the precharge gate sets the current and the trigger pair mostly gates it, and the taps were moved to t = 6 and p = 10. The sweep is kept as the cell_gain bench.

## Wider stacks oscillated in the common mode

With t = 6 and p = 10 the small-signal reverse current is 0.86 of the nominal loss at ff_cold, and 1.14 against the loss at code 7 with vtune 1.6 V (0.89 mS instead of 1.18 mS). A cell with t = 7, p = 11 and every stack device 1.27 times wider brought the reverse current down to 0.50 of the code-7 loss at every corner in cell_gain, and was run through the whole sign-off. At code 0 with vtune 0.2 V it failed start-up in four of eight seeds (tt, ss_cold and ff_cold): the forward wave grew to 0.45 V and then died while a common-mode oscillation near 4.2 GHz grew to 0.7 V on every node. The imposed reverse wave at ff_cold also decayed below the reader's threshold within the first period, so reversal.imposed read 0 there.

Cause: a tap on the other conductor inverts the differential wave but not the common mode. For the common mode, whose phase runs twice as fast along the line, the precharge tap at t + p = 18 segments lies near 200 degrees, so the precharge path of the inverting stack gives positive feedback, and the wider precharge pair raised that gain above the common-mode loss at the highest capacitance setting.

Fix: the change was withdrawn, and the cell stays at t = 6, p = 10 with its first widths, which started forward in every seed at both extreme settings. The reverse current above 0.8 of the code-7 loss stays listed in signoff/pending. A cell that lowers the reverse gain must also keep the common-mode gain below its loss. cell_gain now prints that gain (common_max), and the present cell reads 1.31 of the nominal loss at ff_cold, so the common mode is listed in signoff/pending too.

## Fine range lies below 0.9 V

The fine varactor's capacitance falls steeply between 0.2 and about 0.8 V and hardly moves above 0.9 V. At the code whose 0.9 V frequency is nearest 2.5 GHz, the fine range reached only 2.524 GHz at tt, so tuning_high was missed.

Cause: the varactor's channel sits on vtune with its body on vss. The body effect raises its threshold with vtune, so above about 0.9 V the line's swing no longer inverts the channel.

Fix: the trim search chooses the code from the fine range measured at code 4 and the measured coarse step, so that both edges of the specification's band are covered with the most even margin, and the line's own capacitance was lowered from 185 to 160 fF a position to move the whole range up by about 1.5 %. A body tied to the fine node (in a deep n-well) was tried at block level and rejected, because the capacitance then rises again above 1 V as the gate accumulates.

## Coarse unit ratio of 2.8 instead of 5

See doc/varactor.md. The overlap and depleted gate-body capacitance stay on with the bus at vdd, so the unit reads about 11.7 fF high and 33 fF low. The step was kept near 22 fF, which makes the code-4 bank about 146 fF.
