cell_gain: one phased_cell driven by forward and reverse traveling waves
* tap offsets as in rtwo/line.py; out_a is line node 0, trigger and precharge taps upstream on conductor B
* mode 1 is the differential wave (half a turn in 32 segments), mode 2 the common-mode wave (a whole turn)
.param t=6 p=10 amp=0.1 dir=1 mode=1 vdc=0.9 f0=2.5g
.param ph_outb={-dir*180*mode} ph_trga={-dir*180*mode*(32-t)/32} ph_trgb={-dir*180*mode*(64-t)/32}
.param ph_prea={-dir*180*mode*(32-t-p)/32} ph_preb={-dir*180*mode*(64-t-p)/32}

vsupply vdd 0 {vdd}
vouta source_outa 0 sin({vdc} {amp} {f0} 0 0 90)
voutb source_outb 0 sin({vdc} {amp} {f0} 0 0 {ph_outb+90})
vtrga source_trga 0 sin({vdc} {amp} {f0} 0 0 {ph_trga+90})
vtrgb source_trgb 0 sin({vdc} {amp} {f0} 0 0 {ph_trgb+90})
vprea source_prea 0 sin({vdc} {amp} {f0} 0 0 {ph_prea+90})
vpreb source_preb 0 sin({vdc} {amp} {f0} 0 0 {ph_preb+90})

* 1 ohm sources stand for the 40 ohm line, which the cell loads by under 5 %
routa source_outa out_a 1
routb source_outb out_b 1
rtrga source_trga trg_a 1
rtrgb source_trgb trg_b 1
rprea source_prea pre_a 1
rpreb source_preb pre_b 1
xcell vdd 0 out_a out_b trg_a trg_b pre_a pre_b phased_cell

.control
* tank loss at one position and conductor: line 0.98 mS, varactors 0.2 mS
* the loss follows the node capacitance, about 855 fF at code 0 with 0.2 V; code 7 with 1.6 V is taken
* at 508 fF, below the 547 fF that rtwo/ringrun.py estimates, so the code-7 reverse figure errs high
let loss = 1.18e-3
let loss_code7 = 0.89e-3
let loss_code0 = 1.37e-3
let worst_forward = 1e9
let worst_reverse = -1e9
let worst_small = 0
foreach direction 1 -1
  foreach level 50 300 600 850
    let volts = $level/1000
    alterparam amp=$&volts
    alterparam dir=$direction
    reset
    tran 1p 2.4n 0.8n
    linearize v(out_a) vouta#branch
    let swing = v(out_a) - mean(v(out_a))
    let ratio = mean(vouta#branch*swing)/mean(swing*swing)/loss
    if $direction > 0
      echo "forward_mv$level = $&ratio"
      if $level = 50
        let worst_small = ratio
      end
      if ratio < worst_forward
        let worst_forward = ratio
      end
    else
      echo "reverse_mv$level = $&ratio"
      if ratio > worst_reverse
        let worst_reverse = ratio
      end
    end
    setplot tran1
    destroy all
  end
end
let forward_code0 = worst_small*loss/loss_code0
let reverse_code7 = worst_reverse*loss/loss_code7
echo "forward_small = $&worst_small"
echo "forward_min = $&worst_forward"
echo "reverse_max = $&worst_reverse"
echo "forward_small_code0 = $&forward_code0"
echo "reverse_max_code7 = $&reverse_code7"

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
    linearize v(out_a) vouta#branch
    let swing = v(out_a) - mean(v(out_a))
    let ratio = mean(vouta#branch*swing)/mean(swing*swing)/loss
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
