* Included inside .control after a transient over whole periods of 2.5 GHz, on a uniform step. The
* deck must give la1 to la7 behind 1 ohm from xd1.sa to xd7.sa, gate_charge_R_M (the intrinsic gate
* charge of device M in run R), wdev (the four widths) and xdut3.fine fed from vt3 through t3.

* inputs
let absent = 0
foreach r 1 2 3 4 5 6 7
  let found = 0
  let found = length(v(la{$r})) * length(v(xd{$r}.sa))
  let absent = absent + (found eq 0)
  foreach m 1 2 3 4
    let found = 0
    let found = length(gate_charge_{$r}_{$m})
    let absent = absent + (found eq 0)
  end
end
let found = 0
let found = length(wdev) eq 4
let absent = absent + (found eq 0)
if absent gt 0
  echo "varactor_q: $&absent inputs missing"
  quit 1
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
* The model's gate charge leaves out the overlap charge, so what the line
* current holds beyond the four intrinsic parts is shared out by width.
let cdev = vector(28)
let gdev = vector(28)
let cline = vector(7)
foreach r 1 2 3 4 5 6 7
  let v = v(la{$r})[0,n-1]
  let i = v(xd{$r}.sa)[0,n-1] - v
  let vs = 2*mean(v*s)
  let vc = 2*mean(v*c)
  let den = vs*vs + vc*vc
  let cline[$r - 1] = (2*mean(i*c)*vs - 2*mean(i*s)*vc)/den/w0
  let gline = (2*mean(i*s)*vs + 2*mean(i*c)*vc)/den
  let cin = vector(4)
  foreach m 1 2 3 4
    let q = gate_charge_{$r}_{$m}[0,n-1]
    let qs = 2*mean(q*s)
    let qc = 2*mean(q*c)
    let cin[$m - 1] = (qc*vc + qs*vs)/den
    let gdev[4*$r + $m - 5] = w0*(qs*vc - qc*vs)/den
  end
  let cov = cline[$r - 1] - 4*mean(cin)
  let gov = gline - gdev[4*$r - 4] - gdev[4*$r - 3] - gdev[4*$r - 2] - gdev[4*$r - 1]
  foreach m 1 2 3 4
    let share = wdev[$m - 1]/(4*mean(wdev))
    let cdev[4*$r + $m - 5] = cin[$m - 1] + cov*share
    let gdev[4*$r + $m - 5] = gdev[4*$r + $m - 5] + gov*share
  end
end
let qdev = w0*cdev/gdev
let cdev = cdev*1e15

* fine varactor
let c_fine_ff_vt02 = cdev[0]
let c_fine_ff_vt09 = cdev[8]
let c_fine_ff_vt16 = cdev[16]
let q_fine_vt02 = qdev[0]
let q_fine_vt09 = qdev[8]
let q_fine_vt16 = qdev[16]
let c_slope_ff_per_v = (cdev[4] - cdev[12])/0.1
let c_fine_range_ff = cdev[0] - cdev[16]

* coarse units, every bit low (code 0) and high (code 7)
let c_unit_low_ff = (cdev[21] + cdev[22] + cdev[23])/7
let c_unit_high_ff = (cdev[25] + cdev[26] + cdev[27])/7
let q_coarse_min = vecmin(qdev[21,23])
if vecmin(qdev[25,27]) < q_coarse_min
  let q_coarse_min = vecmin(qdev[25,27])
end
let c_bank_code4_ff = cdev[9] + cdev[10] + cdev[11]
let c_line_ff = cline[2]*1e15

echo "c_fine_ff_vt02 = $&c_fine_ff_vt02"
echo "c_fine_ff_vt09 = $&c_fine_ff_vt09"
echo "c_fine_ff_vt16 = $&c_fine_ff_vt16"
echo "q_fine_vt02 = $&q_fine_vt02"
echo "q_fine_vt09 = $&q_fine_vt09"
echo "q_fine_vt16 = $&q_fine_vt16"
echo "c_slope_ff_per_v = $&c_slope_ff_per_v"
echo "c_fine_range_ff = $&c_fine_range_ff"
echo "c_unit_high_ff = $&c_unit_high_ff"
echo "c_unit_low_ff = $&c_unit_low_ff"
echo "q_coarse_min = $&q_coarse_min"
echo "c_bank_code4_ff = $&c_bank_code4_ff"
echo "c_line_ff = $&c_line_ff"

* fine-control resistor noise
* The pin sees only the 1 kohm source resistor, so the excess noise at the
* fine node gives the resistance that the slice's own resistor shows in noise.
* Each noise run leaves its integral over 100 kHz to 1 MHz as the current plot, and a run that
* fails leaves the plot as it was, so each result is set to 0 first.
save all
let vn_fine = 0
noise v(xdut3.fine) vt3 dec 1 100k 1meg
let vn_fine = onoise_total/sqrt(900e3)
set vnfine = "$&vn_fine"
let vn_pin = 0
noise v(t3) vt3 dec 1 100k 1meg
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
