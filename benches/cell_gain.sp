cell_gain: one phased_cell driven by forward and reverse traveling waves through its tap wires
* tap offsets and wires as in rtwo/line.py; out_a is line node 0, trigger and precharge taps upstream on conductor B
* mode 1 is the differential wave (half a turn in 32 segments), mode 2 the common-mode wave (a whole turn)
.include ../spice/rtwo_line.spice
.param t=1 p=6 amp=0.1 dir=1 mode=1 vdc=0.9 f0=2.5g
.param ph_outb={-dir*180*mode} ph_trga={-dir*180*mode*(32-t)/32} ph_trgb={-dir*180*mode*(64-t)/32}
.param ph_prea={-dir*180*mode*(32-t-p)/32} ph_preb={-dir*180*mode*(64-t-p)/32}

vsupply vdd 0 {vdd}
vouta source_outa 0 sin({vdc} {amp} {f0} 0 0 90)
voutb source_outb 0 sin({vdc} {amp} {f0} 0 0 {ph_outb+90})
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

.control
* tank loss at one position and conductor without the wires: line at Q of 10 and varactors 0.2 mS
* the line's share follows the position's capacitance: 1360 fF nominal (code 4, 0.8 V), 1629 fF at
* code 0 with 0.2 V, 1116 fF at code 7 with 1.6 V (rtwo/ringrun.py estimates)
* The varactors' share is the budgeted 0.2 mS, not varactor_q's 0.053 mS at most, because the kit's
* MOSFETs hold no channel resistance and the simulated loss is a lower bound.
let loss_tank = 2.136e-3 + 0.2e-3
let loss_tank_code7 = 1.753e-3 + 0.2e-3
let loss_tank_code0 = 2.558e-3 + 0.2e-3
let worst_forward = 1e9
let worst_reverse = -1e9
let worst_reverse_code7 = -1e9
let worst_small = 0
let wires_small = 0
foreach direction 1 -1
  foreach level 50 300 600 850
    let volts = $level/1000
    alterparam amp=$&volts
    alterparam dir=$direction
    reset
    tran 1p 2.4n 0.8n
    linearize v(out_a) v(tap_trga) v(tap_prea) vouta#branch vtrga#branch vprea#branch
    let swing = v(out_a) - mean(v(out_a))
    let trigger = v(tap_trga) - mean(v(tap_trga))
    let precharge = v(tap_prea) - mean(v(tap_prea))

    * the wires and the gates behind them, seen at their tap nodes
    let wires = -mean(vtrga#branch*trigger)/mean(trigger*trigger) - mean(vprea#branch*precharge)/mean(precharge*precharge)
    let current = mean(vouta#branch*swing)/mean(swing*swing)
    let ratio = current/(loss_tank + wires)
    let ratio_code7 = current/(loss_tank_code7 + wires)
    if $direction > 0
      echo "forward_mv$level = $&ratio"
      if $level = 50
        let worst_small = ratio
        let wires_small = wires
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
let forward_code0 = worst_small*(loss_tank + wires_small)/(loss_tank_code0 + wires_small)
let wires_ms = wires_small*1000
echo "forward_small = $&worst_small"
echo "forward_min = $&worst_forward"
echo "reverse_max = $&worst_reverse"
echo "forward_small_code0 = $&forward_code0"
echo "reverse_max_code7 = $&worst_reverse_code7"
echo "wires_ms = $&wires_ms"

* common-mode wave, near 4.2 GHz at code 0 and 5 GHz at code 4, small signal
let worst_common = -1e9
alterparam mode=2
alterparam amp=0.05
foreach frequency 4200 5000
  foreach direction 1 -1
    let hertz = $frequency*1e6
    alterparam f0=$&hertz
    alterparam dir=$direction
    reset
    * read over five whole periods, so the quadrature current does not leak in
    let stop = 0.8e-9 + 5/hertz
    tran 0.5p $&stop 0.8n
    linearize v(out_a) v(tap_trga) v(tap_prea) vouta#branch vtrga#branch vprea#branch
    let swing = v(out_a) - mean(v(out_a))
    let trigger = v(tap_trga) - mean(v(tap_trga))
    let precharge = v(tap_prea) - mean(v(tap_prea))
    let wires = -mean(vtrga#branch*trigger)/mean(trigger*trigger) - mean(vprea#branch*precharge)/mean(precharge*precharge)
    let ratio = mean(vouta#branch*swing)/mean(swing*swing)/(loss_tank + wires)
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
