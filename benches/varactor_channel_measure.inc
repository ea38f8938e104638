* Included inside .control after an .ac at 2.5 GHz (plot ac1) and then a transient over whole
* periods of 2.5 GHz on a uniform step, whose plot is the current one. The deck must give source_a and source_b, driven
* in antiphase, and la_COPY and lb_COPY behind 1 ohm from them, for the copies qs_SETTING,
* nqs_SETTING and swing_SETTING of the settings vt02, vt08, vt16, code0_vt02 and code7_vt16.

set settings = ( vt02 vt08 vt16 code0_vt02 code7_vt16 )
set large = $curplot

* small-signal inputs
setplot ac1
let w0 = 2*pi*2.5e9
let points = 0
let points = length(frequency)
if points ne 1
  echo "varactor_channel: the small-signal run holds $&points points, not one"
  quit 1
end
let hertz = real(frequency)
if abs(hertz - 2.5e9) gt 1
  echo "varactor_channel: the small-signal run is at $&hertz Hz"
  quit 1
end
let absent = 0
let found = 0
let found = length(v(source_a)) * length(v(source_b))
let absent = absent + (found eq 0)
foreach setting $settings
  foreach copy qs nqs
    let found = 0
    let found = length(v(la_{$copy}_{$setting})) * length(v(lb_{$copy}_{$setting}))
    let absent = absent + (found eq 0)
  end
end
if absent gt 0
  echo "varactor_channel: $&absent small-signal inputs missing"
  quit 1
end

* admittance of each conductor, mean of the two
foreach setting $settings
  foreach copy qs nqs
    let g_{$copy}_{$setting} = 0
    let c_{$copy}_{$setting} = 0
    foreach side a b
      let node = v(l{$side}_{$copy}_{$setting})
      if mag(node) lt 0.5
        echo "varactor_channel: no small-signal drive on l$side of $copy $setting"
        quit 1
      end
      let admittance = (v(source_{$side}) - node)/node
      let g_{$copy}_{$setting} = g_{$copy}_{$setting} + real(admittance)/2
      let c_{$copy}_{$setting} = c_{$copy}_{$setting} + imag(admittance)/w0/2
    end
  end
end

* large-signal inputs
setplot $large
let w0 = 2*pi*2.5e9
let absent = 0
let found = 0
let found = length(time) * length(v(source_a)) * length(v(source_b))
let absent = absent + (found eq 0)
foreach setting $settings
  foreach copy qs swing
    let found = 0
    let found = length(v(la_{$copy}_{$setting})) * length(v(lb_{$copy}_{$setting}))
    let absent = absent + (found eq 0)
  end
end
if absent gt 0
  echo "varactor_channel: $&absent large-signal inputs missing"
  quit 1
end

* whole periods on a uniform step
let n = length(time) - 1
let spacing = time[1,n] - time[0,n-1]
let periods = (time[n] - time[0])*w0/(2*pi)
if vecmax(spacing) - vecmin(spacing) gt 1e-6*mean(spacing)
  echo "varactor_channel: the time step is not uniform"
  quit 1
end
if abs(periods - floor(periods + 0.5)) gt 1e-3 or periods lt 0.999
  echo "varactor_channel: the window holds $&periods periods"
  quit 1
end
let s = sin(w0*time[0,n-1])
let c = cos(w0*time[0,n-1])

* fundamental of each conductor, mean of the two
foreach setting $settings
  foreach copy qs swing
    let large_g_{$copy}_{$setting} = 0
    let large_c_{$copy}_{$setting} = 0
    foreach side a b
      let v = v(l{$side}_{$copy}_{$setting})[0,n-1]
      let i = v(source_{$side})[0,n-1] - v
      let vs = 2*mean(v*s)
      let vc = 2*mean(v*c)
      let den = vs*vs + vc*vc
      if den lt 1e-4
        echo "varactor_channel: no fundamental swing on l$side of $copy $setting"
        quit 1
      end
      let large_g_{$copy}_{$setting} = large_g_{$copy}_{$setting} + (2*mean(i*s)*vs + 2*mean(i*c)*vc)/den/2
      let large_c_{$copy}_{$setting} = large_c_{$copy}_{$setting} + (2*mean(i*c)*vs - 2*mean(i*s)*vc)/den/w0/2
    end
  end
end

* figures
* Every figure is printed before the checks, so that a failed run still shows them. The
* small-signal channel conductance may read below zero by at most tolerance (1 uS), and the nqs_
* copy's capacitance may differ from the qs_ copy's by at most 3 %, beyond which the depletion
* charge is being lost.
setplot ac1
let tolerance = 1e-6
let drift_limit = 0.03
let negative = 0
let drifting = 0
foreach setting $settings
  let g_qs = g_qs_{$setting}
  let g_nqs = g_nqs_{$setting}
  let c_qs = c_qs_{$setting}
  let c_nqs = c_nqs_{$setting}
  let value = g_qs*1e3
  echo "varactor_ms_$setting = $&value"
  let value = (g_nqs - g_qs)*1e3
  echo "channel_ms_$setting = $&value"
  let value = w0*c_nqs/g_nqs
  echo "q_channel_$setting = $&value"
  let value = c_qs*1e15
  echo "c_qs_ff_$setting = $&value"
  let value = c_nqs*1e15
  echo "c_nqs_ff_$setting = $&value"
  let negative = negative + (g_nqs - g_qs lt -tolerance)
  let drifting = drifting + (abs(c_nqs/c_qs - 1) gt drift_limit)
end
setplot $large
foreach setting $settings
  let value = (large_g_swing_{$setting} - large_g_qs_{$setting})*1e3
  echo "channel_swing_ms_$setting = $&value"
  let value = large_c_swing_{$setting}*1e15
  echo "c_swing_ff_$setting = $&value"
  let value = large_c_qs_{$setting}*1e15
  echo "c_qs_swing_ff_$setting = $&value"
end

* checks on the small-signal reading
setplot ac1
if negative gt 0
  echo "varactor_channel: $&negative settings read a negative channel conductance"
  quit 1
end
if drifting gt 0
  echo "varactor_channel: $&drifting settings read the nqs_ capacitance more than 3 % from the qs_ one"
  quit 1
end
