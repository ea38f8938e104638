* Included inside .control after a transient over whole periods of 2.5 GHz, on a uniform step. The
* deck must give la1 to la13 behind 1 ohm from xd1.sa to xd13.sa, gate_charge_R_M (the intrinsic gate
* charge of device M in run R: 1 the thin fine device, 2 to 4 the coarse units, 5 the native fine
* device), wcoarse (the three coarse widths), xdut11.fine to xdut13.fine pinned to line_a, and
* xdut5.fine fed from vt5 through t5. Runs 1 to 10 are vtune 0.2, 0.4, 0.6, 0.75, 0.8, 0.85, 1.0,
* 1.2, 1.4 and 1.6 V at code 4, and runs 11 to 13 are code 0, 4 and 7.

* inputs
let absent = 0
foreach r 1 2 3 4 5 6 7 8 9 10 11 12 13
  let found = 0
  let found = length(v(la{$r})) * length(v(xd{$r}.sa))
  let absent = absent + (found eq 0)
  foreach m 1 2 3 4 5
    let found = 0
    let found = length(gate_charge_{$r}_{$m})
    let absent = absent + (found eq 0)
  end
end
foreach r 11 12 13
  let found = 0
  let found = length(v(xdut{$r}.fine))
  let absent = absent + (found eq 0)
end
let found = 0
let found = length(wcoarse) eq 3
let absent = absent + (found eq 0)
if absent gt 0
  echo "varactor_q: $&absent inputs missing"
  quit 1
end

* pinned fine nodes
foreach r 11 12 13
  let drift = vecmax(abs(v(xdut{$r}.fine) - v(la{$r})))
  if drift gt 1e-3
    echo "varactor_q: the fine node of run $r is not pinned to line_a"
    quit 1
  end
end

* whole periods on a uniform step
let w0 = 2*pi*2.5e9
let n = length(time) - 1
let spacing = time[1,n] - time[0,n-1]
let periods = (time[n] - time[0])*w0/(2*pi)
if vecmax(spacing) - vecmin(spacing) gt 1e-6*mean(spacing)
  echo "varactor_q: the time step is not uniform"
  quit 1
end
if abs(periods - floor(periods + 0.5)) gt 1e-3 or periods lt 0.999
  echo "varactor_q: the window holds $&periods periods"
  quit 1
end
let s = sin(w0*time[0,n-1])
let c = cos(w0*time[0,n-1])

* fundamental of line_a and of each gate charge
let cline = vector(13)
let gline = vector(13)
let cgate = vector(65)
let ggate = vector(65)
foreach r 1 2 3 4 5 6 7 8 9 10 11 12 13
  let v = v(la{$r})[0,n-1]
  let i = v(xd{$r}.sa)[0,n-1] - v
  let vs = 2*mean(v*s)
  let vc = 2*mean(v*c)
  let den = vs*vs + vc*vc
  let cline[$r - 1] = (2*mean(i*c)*vs - 2*mean(i*s)*vc)/den/w0
  let gline[$r - 1] = (2*mean(i*s)*vs + 2*mean(i*c)*vc)/den
  foreach m 1 2 3 4 5
    let q = gate_charge_{$r}_{$m}[0,n-1]
    let qs = 2*mean(q*s)
    let qc = 2*mean(q*c)
    let cgate[5*$r + $m - 6] = (qc*vc + qs*vs)/den
    let ggate[5*$r + $m - 6] = w0*(qs*vc - qc*vs)/den
  end
end

* coarse units, from the pinned runs
* With the fine node on line_a the fine devices hold no gate-source voltage, so the line current
* holds only their gate-bulk charge, which qg holds. The rest is the coarse bank, whose overlap
* (what no gate charge holds) is shared out by width, exact because the units share L and oxide.
let cbank = vector(3)
let gbank = vector(3)
let ccoarse = vector(9)
let gcoarse = vector(9)
foreach r 11 12 13
  let cbank[$r - 11] = cline[$r - 1] - cgate[5*$r - 5] - cgate[5*$r - 1]
  let gbank[$r - 11] = gline[$r - 1] - ggate[5*$r - 5] - ggate[5*$r - 1]
  let cov = cbank[$r - 11] - cgate[5*$r - 4] - cgate[5*$r - 3] - cgate[5*$r - 2]
  let gov = gbank[$r - 11] - ggate[5*$r - 4] - ggate[5*$r - 3] - ggate[5*$r - 2]
  foreach m 2 3 4
    let share = wcoarse[$m - 2]/(3*mean(wcoarse))
    let ccoarse[3*$r + $m - 35] = cgate[5*$r + $m - 6] + cov*share
    let gcoarse[3*$r + $m - 35] = ggate[5*$r + $m - 6] + gov*share
  end
end
let qcoarse = w0*ccoarse/gcoarse

* fine bank, the line less the coarse bank at code 4
* The thin and native devices differ in oxide and overlap per width, so the bank is read whole.
let cfine = vector(10)
let gfine = vector(10)
let cthin = vector(10)
let cnative = vector(10)
foreach r 1 2 3 4 5 6 7 8 9 10
  let cfine[$r - 1] = cline[$r - 1] - cbank[1]
  let gfine[$r - 1] = gline[$r - 1] - gbank[1]
  let cthin[$r - 1] = cgate[5*$r - 5]*1e15
  let cnative[$r - 1] = cgate[5*$r - 1]*1e15
end
let qfine = w0*cfine/gfine
let cfine = cfine*1e15

let c_fine_ff_vt02 = cfine[0]
let c_fine_ff_vt04 = cfine[1]
let c_fine_ff_vt06 = cfine[2]
let c_fine_ff_vt08 = cfine[4]
let c_fine_ff_vt10 = cfine[6]
let c_fine_ff_vt12 = cfine[7]
let c_fine_ff_vt14 = cfine[8]
let c_fine_ff_vt16 = cfine[9]
let q_fine_vt02 = qfine[0]
let q_fine_vt08 = qfine[4]
let q_fine_vt16 = qfine[9]
let q_fine_min = vecmin(qfine)
let c_slope_ff_per_v = (cfine[3] - cfine[5])/0.1
let c_fine_range_ff = cfine[0] - cfine[9]
let c_thin_gate_ff_vt02 = cthin[0]
let c_thin_gate_ff_vt08 = cthin[4]
let c_thin_gate_ff_vt16 = cthin[9]
let c_native_gate_ff_vt02 = cnative[0]
let c_native_gate_ff_vt08 = cnative[4]
let c_native_gate_ff_vt16 = cnative[9]
let c_fine_overlap_ff = cfine[4] - cthin[4] - cnative[4]

* coarse units, every bit low (code 0) and high (code 7)
let c_unit_low_ff = (ccoarse[0] + ccoarse[1] + ccoarse[2])*1e15/7
let c_unit_high_ff = (ccoarse[6] + ccoarse[7] + ccoarse[8])*1e15/7
let q_coarse_min = vecmin(qcoarse[0,2])
if vecmin(qcoarse[6,8]) < q_coarse_min
  let q_coarse_min = vecmin(qcoarse[6,8])
end
let c_bank_code4_ff = cbank[1]*1e15

* line_a whole at the nominal settings, code 4 and vtune 0.8 V
let c_line_ff = cline[4]*1e15
let g_line_us = gline[4]*1e6

echo "c_fine_ff_vt02 = $&c_fine_ff_vt02"
echo "c_fine_ff_vt04 = $&c_fine_ff_vt04"
echo "c_fine_ff_vt06 = $&c_fine_ff_vt06"
echo "c_fine_ff_vt08 = $&c_fine_ff_vt08"
echo "c_fine_ff_vt10 = $&c_fine_ff_vt10"
echo "c_fine_ff_vt12 = $&c_fine_ff_vt12"
echo "c_fine_ff_vt14 = $&c_fine_ff_vt14"
echo "c_fine_ff_vt16 = $&c_fine_ff_vt16"
echo "q_fine_vt02 = $&q_fine_vt02"
echo "q_fine_vt08 = $&q_fine_vt08"
echo "q_fine_vt16 = $&q_fine_vt16"
echo "q_fine_min = $&q_fine_min"
echo "c_slope_ff_per_v = $&c_slope_ff_per_v"
echo "c_fine_range_ff = $&c_fine_range_ff"
echo "c_thin_gate_ff_vt02 = $&c_thin_gate_ff_vt02"
echo "c_thin_gate_ff_vt08 = $&c_thin_gate_ff_vt08"
echo "c_thin_gate_ff_vt16 = $&c_thin_gate_ff_vt16"
echo "c_native_gate_ff_vt02 = $&c_native_gate_ff_vt02"
echo "c_native_gate_ff_vt08 = $&c_native_gate_ff_vt08"
echo "c_native_gate_ff_vt16 = $&c_native_gate_ff_vt16"
echo "c_fine_overlap_ff = $&c_fine_overlap_ff"
echo "c_unit_high_ff = $&c_unit_high_ff"
echo "c_unit_low_ff = $&c_unit_low_ff"
echo "q_coarse_min = $&q_coarse_min"
echo "c_bank_code4_ff = $&c_bank_code4_ff"
echo "c_line_ff = $&c_line_ff"
echo "g_line_us = $&g_line_us"

* fine-control resistor noise
* The pin sees only the 1 kohm source resistor, so the excess noise at the
* fine node gives the resistance that the slice's own resistor shows in noise.
* Each noise run leaves its integral over 100 kHz to 1 MHz as the current plot, and a run that
* fails leaves the plot as it was, so each result is set to 0 first.
save all
let vn_fine = 0
noise v(xdut5.fine) vt5 dec 1 100k 1meg
let vn_fine = onoise_total/sqrt(900e3)
set vnfine = "$&vn_fine"
let vn_pin = 0
noise v(t5) vt5 dec 1 100k 1meg
let vn_pin = onoise_total/sqrt(900e3)
let vn_fine = $vnfine
if vn_fine le 0 or vn_pin le 0
  echo "varactor_q: a noise run failed"
  quit 1
end
let r_fine_noise_kohm = (vn_fine^2 - vn_pin^2)/vn_pin^2
let noise_fine_nv = vn_fine*1e9
echo "noise_fine_nv = $&noise_fine_nv"
echo "r_fine_noise_kohm = $&r_fine_noise_kohm"
