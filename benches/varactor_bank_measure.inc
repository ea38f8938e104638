* Included inside .control after a transient over whole periods of 2.5 GHz, on a uniform step. The
* deck must set banks (the candidates) and points (vtNN, vtune in tenths of a volt),
* and give la_NAME_POINT behind 1 ohm from source_a and gate_area_NAME for every bank.

* inputs
let absent = 0
let count = 0
foreach name $banks
  let count = count + 1
  foreach p $points
    let found = 0
    let found = length(v(la_{$name}_{$p})) * length(v(source_a))
    let absent = absent + (found eq 0)
  end
  let found = 0
  let found = length(gate_area_{$name})
  let absent = absent + (found eq 0)
end
if count eq 0
  echo "varactor_bank: no bank in this run"
  quit 1
end
if absent gt 0
  echo "varactor_bank: $&absent inputs missing"
  quit 1
end

* whole periods on a uniform step
let w0 = 2*pi*2.5e9
let n = length(time) - 1
let spacing = time[1,n] - time[0,n-1]
let periods = (time[n] - time[0])*w0/(2*pi)
if vecmax(spacing) - vecmin(spacing) gt 1e-6*mean(spacing)
  echo "varactor_bank: the time step is not uniform"
  quit 1
end
if abs(periods - floor(periods + 0.5)) gt 1e-3 or periods lt 0.999
  echo "varactor_bank: the window holds $&periods periods"
  quit 1
end
let s = sin(w0*time[0,n-1])
let c = cos(w0*time[0,n-1])

* fundamental of line_a at each point
* The line current holds the whole bank on one conductor, overlap and the kit varactors'
* behavioural charge included, so no device charge is needed.
foreach name $banks
  let area = gate_area_{$name}
  echo "gate_area_um2_{$name} = $&area"
  foreach p $points
    let v = v(la_{$name}_{$p})[0,n-1]
    let i = v(source_a)[0,n-1] - v
    let vs = 2*mean(v*s)
    let vc = 2*mean(v*c)
    let den = vs*vs + vc*vc
    let cline = (2*mean(i*c)*vs - 2*mean(i*s)*vc)/den/w0
    let gline = (2*mean(i*s)*vs + 2*mean(i*c)*vc)/den
    let cff = cline*1e15
    let quality = w0*cline/gline
    echo "c_{$name}_{$p} = $&cff"
    echo "q_{$name}_{$p} = $&quality"
  end
end
