cell_gain: one phased_cell driven by forward and reverse traveling waves through its tap wires
* tap offsets and wires as in rtwo/line.py; out_a is line node 0, trigger and precharge taps upstream on conductor B
* mode 1 is the differential wave (half a turn in 32 segments), mode 2 the common-mode wave (a whole turn)
.include ../spice/rtwo_line.spice
.param t=1 p=7 amp=0.1 dir=1 mode=1 vdc=0.9 f0=2.5g
.param ph_outb={-dir*180*mode} ph_trga={-dir*180*mode*(32-t)/32} ph_trgb={-dir*180*mode*(64-t)/32}
.param ph_prea={-dir*180*mode*(32-t-p)/32} ph_preb={-dir*180*mode*(64-t-p)/32}

vsupply vdd 0 {vdd}
vouta source_outa 0 dc {vdc} ac 1 sin({vdc} {amp} {f0} 0 0 90)
voutb source_outb 0 dc {vdc} ac 1 180 sin({vdc} {amp} {f0} 0 0 {ph_outb+90})
vtrga source_trga 0 sin({vdc} {amp} {f0} 0 0 {ph_trga+90})
vtrgb source_trgb 0 sin({vdc} {amp} {f0} 0 0 {ph_trgb+90})
vprea source_prea 0 sin({vdc} {amp} {f0} 0 0 {ph_prea+90})
vpreb source_preb 0 sin({vdc} {amp} {f0} 0 0 {ph_preb+90})

* 1 ohm sources stand for the line, which the cell loads by a few %
routa source_outa out_a 1
routb source_outb out_b 1
rtrga source_trga tap_trga 1
rtrgb source_trgb tap_trgb 1
rprea source_prea tap_prea 1
rpreb source_preb tap_preb 1
xwtrga tap_trga trg_a 0 tap_wire_trigger
xwtrgb tap_trgb trg_b 0 tap_wire_trigger
xwprea tap_prea pre_a 0 tap_wire_precharge
xwpreb tap_preb pre_b 0 tap_wire_precharge
xcell vdd 0 out_a out_b trg_a trg_b pre_a pre_b phased_cell

* varactor slices on the same out_a and out_b sources, each behind its own 1 ohm, as in
* varactor_channel: qs_ copies as the kit models them and nqs_ copies with acnqsmod = 1 in the
* .ac and trnqsmod = 1 in the transients
vtune02 tune02 0 dc 0.2
vtune08 tune08 0 dc 0.8
vtune16 tune16 0 dc 1.6
vlow low 0 dc 0
vhigh high 0 dc {vdd}
.subckt slice_point source_a source_b tune bus0 bus1 bus2 line_a
rline_a source_a line_a 1
rline_b source_b line_b 1
rtune tune control 1k
rbus0 bus0 cbus0 1k
rbus1 bus1 cbus1 1k
rbus2 bus2 cbus2 1k
xdut 0 line_a line_b control cbus0 cbus1 cbus2 varactor_slice
.ends
xqs_nominal source_outa source_outb tune08 low low high slice_qs_nominal slice_point
xnqs_nominal source_outa source_outb tune08 low low high slice_nqs_nominal slice_point
xqs_code0 source_outa source_outb tune02 low low low slice_qs_code0 slice_point
xnqs_code0 source_outa source_outb tune02 low low low slice_nqs_code0 slice_point
xqs_code7 source_outa source_outb tune16 high high high slice_qs_code7 slice_point
xnqs_code7 source_outa source_outb tune16 high high high slice_nqs_code7 slice_point

.control
* whole loss at one position and conductor: the line at Q of 10, the slice and the wires
* The line's share follows the position's capacitance: 1484 fF nominal (code 4, 0.8 V), 1775 fF
* at code 0 with 0.2 V, 1219 fF at code 7 with 1.6 V (rtwo/ringrun.py estimates).
* The slice's share is read from its nqs_ copy at the same setting, and its excess over the qs_
* copy is the channel allowance, from BSIM4's non-quasi-static options switched on by alter in
* this bench only; the kit's cards and every other bench stay quasi-static. At 50 mV the slice is
* read in the .ac with acnqsmod. The larger swings read it in their transients with trnqsmod,
* whose charge-deficit model drops the gate's depletion charge, so there the slice's loss reads
* up to a few hundredths of a mS low (below zero at code 7).
let loss_line = 2.330e-3
let loss_line_code7 = 1.915e-3
let loss_line_code0 = 2.788e-3
set settings = ( nominal code0 code7 )
set copies = ( qs_nominal nqs_nominal qs_code0 nqs_code0 qs_code7 nqs_code7 )
set devices = ( xm1.msky130_fd_pr__nfet_01v8 xm2.msky130_fd_pr__nfet_01v8 xm3.msky130_fd_pr__nfet_01v8 xm4.msky130_fd_pr__nfet_01v8 xm5.msky130_fd_pr__nfet_01v8 xm6.msky130_fd_pr__nfet_01v8 xm7.msky130_fd_pr__nfet_01v8 xm8.msky130_fd_pr__nfet_01v8 xm9.msky130_fd_pr__nfet_03v3_nvt xm10.msky130_fd_pr__nfet_03v3_nvt )
let worst_forward = 1e9
let worst_reverse = -1e9
let worst_reverse_code7 = -1e9
let worst_small = 0
let wires_small = 0
let small_no_channel = 0
let small_code0 = 0
let small_code0_no_channel = 0
foreach copy $copies
  let small_{$copy} = 0
end

* small-signal slice loss at 2.5 GHz, before any transient
* The alter must come before the analysis, and the reset before each transient drops it.
foreach setting $settings
  foreach device $devices
    alter @m.xnqs_{$setting}.xdut.{$device}[acnqsmod]=1
  end
end
let wrong = 0
foreach setting $settings
  foreach device $devices
    let mode = -1
    let mode = @m.xnqs_{$setting}.xdut.{$device}[acnqsmod]
    let wrong = wrong + (mode ne 1)
    foreach selector acnqsmod trnqsmod
      let mode = -1
      let mode = @m.xqs_{$setting}.xdut.{$device}[$selector]
      let wrong = wrong + (mode ne 0)
    end
    let mode = -1
    let mode = @m.xnqs_{$setting}.xdut.{$device}[trnqsmod]
    let wrong = wrong + (mode ne 0)
  end
end
if wrong > 0
  echo "cell_gain: $&wrong slice selectors do not read as set for the .ac"
  quit 1
end
ac lin 1 2.5g 2.5g
let points = 0
let points = length(frequency)
if points ne 1
  echo "cell_gain: the small-signal run holds $&points points, not one"
  quit 1
end
if abs(real(frequency) - 2.5e9) gt 1
  echo "cell_gain: the small-signal run is not at 2.5 GHz"
  quit 1
end
let absent = 0
foreach copy $copies
  let found = 0
  let found = length(v(slice_{$copy}))
  let absent = absent + (found eq 0)
end
if absent > 0
  echo "cell_gain: $&absent slice copies missing from the .ac"
  quit 1
end
foreach copy $copies
  let drive = mag(v(slice_{$copy}))
  if drive lt 0.5
    echo "cell_gain: no small-signal drive on slice_$copy"
    quit 1
  end
  let small_{$copy} = real((v(source_outa) - v(slice_{$copy}))/v(slice_{$copy}))
end

foreach direction 1 -1
  foreach level 50 300 600 850
    let volts = $level/1000
    alterparam amp=$&volts
    alterparam dir=$direction
    reset

    * trnqsmod on the nqs_ copies, after the reset and before the transient
    let wrong = 0
    foreach setting $settings
      foreach device $devices
        alter @m.xnqs_{$setting}.xdut.{$device}[trnqsmod]=1
        let mode = -1
        let mode = @m.xnqs_{$setting}.xdut.{$device}[trnqsmod]
        let wrong = wrong + (mode ne 1)
        let mode = -1
        let mode = @m.xqs_{$setting}.xdut.{$device}[trnqsmod]
        let wrong = wrong + (mode ne 0)
        let mode = -1
        let mode = @m.xnqs_{$setting}.xdut.{$device}[acnqsmod]
        let wrong = wrong + (mode ne 0)
      end
    end
    if wrong > 0
      echo "cell_gain: $&wrong slice devices do not hold their trnqsmod"
      quit 1
    end

    * four whole periods, read without the closing sample
    tran 1p 2.4n 0.8n
    linearize v(out_a) v(source_outa) v(tap_trga) v(tap_prea) vtrga#branch vprea#branch v(slice_qs_nominal) v(slice_nqs_nominal) v(slice_qs_code0) v(slice_nqs_code0) v(slice_qs_code7) v(slice_nqs_code7)
    let n = length(time) - 1
    let out = v(out_a)[0,n-1]
    let swing = out - mean(out)
    let trigger = v(tap_trga)[0,n-1] - mean(v(tap_trga)[0,n-1])
    let precharge = v(tap_prea)[0,n-1] - mean(v(tap_prea)[0,n-1])

    * the wires and the gates behind them, seen at their tap nodes
    let wires = -mean(vtrga#branch[0,n-1]*trigger)/mean(trigger*trigger) - mean(vprea#branch[0,n-1]*precharge)/mean(precharge*precharge)
    let current = mean((out - v(source_outa)[0,n-1])*swing)/mean(swing*swing)

    * each slice copy, seen at its line_a
    let absent = 0
    foreach copy $copies
      let found = 0
      let found = length(v(slice_{$copy}))
      let absent = absent + (found eq 0)
    end
    if absent > 0
      echo "cell_gain: $&absent slice copies missing"
      quit 1
    end
    foreach copy $copies
      if $level = 50
        let loss_{$copy} = small_{$copy}
      else
        let node = v(slice_{$copy})[0,n-1]
        let slice = node - mean(node)
        let loss_{$copy} = mean((v(source_outa)[0,n-1] - node)*slice)/mean(slice*slice)
      end
    end
    let ratio = current/(loss_line + loss_nqs_nominal + wires)
    let ratio_code7 = current/(loss_line_code7 + loss_nqs_code7 + wires)
    if $direction > 0
      echo "forward_mv$level = $&ratio"
      if $level = 50
        let worst_small = ratio
        let wires_small = wires
        let small_no_channel = current/(loss_line + loss_qs_nominal + wires)
        let small_code0 = current/(loss_line_code0 + loss_nqs_code0 + wires)
        let small_code0_no_channel = current/(loss_line_code0 + loss_qs_code0 + wires)
      end
      if ratio < worst_forward
        let worst_forward = ratio
      end
    else
      echo "reverse_mv$level = $&ratio"
      if ratio > worst_reverse
        let worst_reverse = ratio
      end
      if ratio_code7 > worst_reverse_code7
        let worst_reverse_code7 = ratio_code7
      end
    end
    setplot tran1
    destroy all
  end
end
let wires_ms = wires_small*1000
let varactor_ms = small_qs_nominal*1000
let channel_ms = (small_nqs_nominal - small_qs_nominal)*1000
let channel_ms_code0 = (small_nqs_code0 - small_qs_code0)*1000
let channel_ms_code7 = (small_nqs_code7 - small_qs_code7)*1000
echo "forward_small = $&worst_small"
echo "forward_min = $&worst_forward"
echo "reverse_max = $&worst_reverse"
echo "forward_small_code0 = $&small_code0"
echo "reverse_max_code7 = $&worst_reverse_code7"
echo "forward_small_no_channel = $&small_no_channel"
echo "forward_small_code0_no_channel = $&small_code0_no_channel"
echo "wires_ms = $&wires_ms"
echo "varactor_ms = $&varactor_ms"
echo "channel_ms = $&channel_ms"
echo "channel_ms_code0 = $&channel_ms_code0"
echo "channel_ms_code7 = $&channel_ms_code7"

* common-mode wave, near 4.2 GHz at code 0 and 5 GHz at code 4, small signal
* The slice is read in each transient with trnqsmod, so its loss reads low as above.
let worst_common = -1e9
alterparam mode=2
alterparam amp=0.05
foreach frequency 4200 5000
  foreach direction 1 -1
    let hertz = $frequency*1e6
    alterparam f0=$&hertz
    alterparam dir=$direction
    reset

    * trnqsmod on the nqs_ copies, after the reset and before the transient
    let wrong = 0
    foreach setting $settings
      foreach device $devices
        alter @m.xnqs_{$setting}.xdut.{$device}[trnqsmod]=1
        let mode = -1
        let mode = @m.xnqs_{$setting}.xdut.{$device}[trnqsmod]
        let wrong = wrong + (mode ne 1)
        let mode = -1
        let mode = @m.xqs_{$setting}.xdut.{$device}[trnqsmod]
        let wrong = wrong + (mode ne 0)
      end
    end
    if wrong > 0
      echo "cell_gain: $&wrong slice devices do not hold their trnqsmod"
      quit 1
    end

    * five whole periods, so the quadrature current does not leak in
    let stop = 0.8e-9 + 5/hertz
    tran 0.5p $&stop 0.8n
    linearize v(out_a) v(source_outa) v(tap_trga) v(tap_prea) vtrga#branch vprea#branch v(slice_qs_nominal) v(slice_nqs_nominal) v(slice_qs_code0) v(slice_nqs_code0) v(slice_qs_code7) v(slice_nqs_code7)
    let n = length(time) - 1
    let out = v(out_a)[0,n-1]
    let swing = out - mean(out)
    let trigger = v(tap_trga)[0,n-1] - mean(v(tap_trga)[0,n-1])
    let precharge = v(tap_prea)[0,n-1] - mean(v(tap_prea)[0,n-1])
    let wires = -mean(vtrga#branch[0,n-1]*trigger)/mean(trigger*trigger) - mean(vprea#branch[0,n-1]*precharge)/mean(precharge*precharge)

    * the nominal slice copy, seen at its line_a
    let found = 0
    let found = length(v(slice_nqs_nominal))
    if found eq 0
      echo "cell_gain: slice copy nqs_nominal missing"
      quit 1
    end
    let node = v(slice_nqs_nominal)[0,n-1]
    let slice = node - mean(node)
    let loss_slice = mean((v(source_outa)[0,n-1] - node)*slice)/mean(slice*slice)
    let ratio = mean((out - v(source_outa)[0,n-1])*swing)/mean(swing*swing)/(loss_line + loss_slice + wires)
    if ratio > worst_common
      let worst_common = ratio
    end
    setplot tran1
    destroy all
  end
end
echo "common_max = $&worst_common"
.endc
.end
