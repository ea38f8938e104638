core_cap: small-signal capacitance of each line pin of rtwo_core, with every device off

* supply and control pins
vvdd vdd 0 0
vvss vss 0 0
vvtune vtune 0 0
vcoarse0 coarse0 0 0
vcoarse1 coarse1 0 0
vcoarse2 coarse2 0 0
vtap_a tap_a 0 0
vtap_b tap_b 0 0

* line pins, each driven in turn
* They sit 1 mV above the rest because at exactly 0 V the nodes inside the off stacks settle at
* about 1e-18 V of either sign, which swaps the model's source and drain and moved single pins by
* 2.1 fF steps (6.4 fF of spread on the schematic, none with the offset).
vdrv_a0 drv_a0 0 dc 1m ac 0
vdrv_b0 drv_b0 0 dc 1m ac 0
vdrv_a1 drv_a1 0 dc 1m ac 0
vdrv_b1 drv_b1 0 dc 1m ac 0
vdrv_a2 drv_a2 0 dc 1m ac 0
vdrv_b2 drv_b2 0 dc 1m ac 0
vdrv_a3 drv_a3 0 dc 1m ac 0
vdrv_b3 drv_b3 0 dc 1m ac 0
vdrv_a4 drv_a4 0 dc 1m ac 0
vdrv_b4 drv_b4 0 dc 1m ac 0
vdrv_a5 drv_a5 0 dc 1m ac 0
vdrv_b5 drv_b5 0 dc 1m ac 0
vdrv_a6 drv_a6 0 dc 1m ac 0
vdrv_b6 drv_b6 0 dc 1m ac 0
vdrv_a7 drv_a7 0 dc 1m ac 0
vdrv_b7 drv_b7 0 dc 1m ac 0

* tap pins
vtrg_a0 trg_a0 0 0
vtrg_b0 trg_b0 0 0
vpre_a0 pre_a0 0 0
vpre_b0 pre_b0 0 0
vtrg_a1 trg_a1 0 0
vtrg_b1 trg_b1 0 0
vpre_a1 pre_a1 0 0
vpre_b1 pre_b1 0 0
vtrg_a2 trg_a2 0 0
vtrg_b2 trg_b2 0 0
vpre_a2 pre_a2 0 0
vpre_b2 pre_b2 0 0
vtrg_a3 trg_a3 0 0
vtrg_b3 trg_b3 0 0
vpre_a3 pre_a3 0 0
vpre_b3 pre_b3 0 0
vtrg_a4 trg_a4 0 0
vtrg_b4 trg_b4 0 0
vpre_a4 pre_a4 0 0
vpre_b4 pre_b4 0 0
vtrg_a5 trg_a5 0 0
vtrg_b5 trg_b5 0 0
vpre_a5 pre_a5 0 0
vpre_b5 pre_b5 0 0
vtrg_a6 trg_a6 0 0
vtrg_b6 trg_b6 0 0
vpre_a6 pre_a6 0 0
vpre_b6 pre_b6 0 0
vtrg_a7 trg_a7 0 0
vtrg_b7 trg_b7 0 0
vpre_a7 pre_a7 0 0
vpre_b7 pre_b7 0 0

xcore vdd vss vtune coarse0 coarse1 coarse2 tap_a tap_b
+ drv_a0 drv_b0 trg_a0 trg_b0 pre_a0 pre_b0
+ drv_a1 drv_b1 trg_a1 trg_b1 pre_a1 pre_b1
+ drv_a2 drv_b2 trg_a2 trg_b2 pre_a2 pre_b2
+ drv_a3 drv_b3 trg_a3 trg_b3 pre_a3 pre_b3
+ drv_a4 drv_b4 trg_a4 trg_b4 pre_a4 pre_b4
+ drv_a5 drv_b5 trg_a5 trg_b5 pre_a5 pre_b5
+ drv_a6 drv_b6 trg_a6 trg_b6 pre_a6 pre_b6
+ drv_a7 drv_b7 trg_a7 trg_b7 pre_a7 pre_b7
+ rtwo_core

.control
set noaskquit
save none
set pins = ( drv_a0 drv_b0 drv_a1 drv_b1 drv_a2 drv_b2 drv_a3 drv_b3 drv_a4 drv_b4 drv_a5 drv_b5 drv_a6 drv_b6 drv_a7 drv_b7 )
set caps = ( )
foreach pin $pins
  save i(v{$pin})
  alter v{$pin} acmag = 1
  ac lin 1 2.5g 2.5g
  * ngspice gives the current into the source's positive terminal, the pin's current with its sign changed
  let cap = -imag(i(v{$pin}))/(2*pi*2.5e9)*1e15
  echo "cap_{$pin}_ff = $&cap"
  set caps = ( $caps $&cap )
  alter v{$pin} acmag = 0
  destroy all
end

* pins alternate a and b, so even entries are conductor a's eight slices and odd ones b's
let side_a = vector(8)
let side_b = vector(8)
let k = 0
foreach cap $caps
  if k % 2 = 0
    let side_a[floor(k/2)] = $cap
  else
    let side_b[floor(k/2)] = $cap
  end
  let k = k + 1
end
let spread_a = vecmax(side_a) - vecmin(side_a)
let spread_b = vecmax(side_b) - vecmin(side_b)
let line_cap_spread_ff = spread_a
if spread_b > spread_a
  let line_cap_spread_ff = spread_b
end
let line_cap_ab_ff = abs(mean(side_a) - mean(side_b))
let line_cap_mean_ff = (mean(side_a) + mean(side_b))/2
echo "line_cap_spread_ff = $&line_cap_spread_ff"
echo "line_cap_ab_ff = $&line_cap_ab_ff"
echo "line_cap_mean_ff = $&line_cap_mean_ff"
.endc
.end
