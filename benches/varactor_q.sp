varactor slice large-signal capacitance and q

* Seven copies of the slice, one per setting, share one transient:
* vtune 0.2, 0.85, 0.9, 0.95 and 1.6 V at code 4, then code 0 and code 7 at 0.9 V.
.param vt1=0.2 vt2=0.85 vt3=0.9 vt4=0.95 vt5=1.6 vt6=0.9 vt7=0.9
.param lo=0 hi={vdd}

.subckt drive la lb
vla sa 0 dc 0.9 sin(0.9 0.8 2.5g)
rla sa la 1
vlb sb 0 dc 0.9 sin(0.9 -0.8 2.5g)
rlb sb lb 1
.ends

* settings
xd1 la1 lb1 drive
vt1 t1s 0 dc {vt1}
rt1 t1s t1 1k
vb01 b01s 0 dc {lo}
rb01 b01s b01 1k
vb11 b11s 0 dc {lo}
rb11 b11s b11 1k
vb21 b21s 0 dc {hi}
rb21 b21s b21 1k
xdut1 0 la1 lb1 t1 b01 b11 b21 varactor_slice

xd2 la2 lb2 drive
vt2 t2s 0 dc {vt2}
rt2 t2s t2 1k
vb02 b02s 0 dc {lo}
rb02 b02s b02 1k
vb12 b12s 0 dc {lo}
rb12 b12s b12 1k
vb22 b22s 0 dc {hi}
rb22 b22s b22 1k
xdut2 0 la2 lb2 t2 b02 b12 b22 varactor_slice

xd3 la3 lb3 drive
vt3 t3s 0 dc {vt3} ac 1
rt3 t3s t3 1k
vb03 b03s 0 dc {lo}
rb03 b03s b03 1k
vb13 b13s 0 dc {lo}
rb13 b13s b13 1k
vb23 b23s 0 dc {hi}
rb23 b23s b23 1k
xdut3 0 la3 lb3 t3 b03 b13 b23 varactor_slice

xd4 la4 lb4 drive
vt4 t4s 0 dc {vt4}
rt4 t4s t4 1k
vb04 b04s 0 dc {lo}
rb04 b04s b04 1k
vb14 b14s 0 dc {lo}
rb14 b14s b14 1k
vb24 b24s 0 dc {hi}
rb24 b24s b24 1k
xdut4 0 la4 lb4 t4 b04 b14 b24 varactor_slice

xd5 la5 lb5 drive
vt5 t5s 0 dc {vt5}
rt5 t5s t5 1k
vb05 b05s 0 dc {lo}
rb05 b05s b05 1k
vb15 b15s 0 dc {lo}
rb15 b15s b15 1k
vb25 b25s 0 dc {hi}
rb25 b25s b25 1k
xdut5 0 la5 lb5 t5 b05 b15 b25 varactor_slice

xd6 la6 lb6 drive
vt6 t6s 0 dc {vt6}
rt6 t6s t6 1k
vb06 b06s 0 dc {lo}
rb06 b06s b06 1k
vb16 b16s 0 dc {lo}
rb16 b16s b16 1k
vb26 b26s 0 dc {lo}
rb26 b26s b26 1k
xdut6 0 la6 lb6 t6 b06 b16 b26 varactor_slice

xd7 la7 lb7 drive
vt7 t7s 0 dc {vt7}
rt7 t7s t7 1k
vb07 b07s 0 dc {hi}
rb07 b07s b07 1k
vb17 b17s 0 dc {hi}
rb17 b17s b17 1k
vb27 b27s 0 dc {hi}
rb27 b27s b27 1k
xdut7 0 la7 lb7 t7 b07 b17 b27 varactor_slice

.control
set noaskquit
set runs = ( 1 2 3 4 5 6 7 )
save none
foreach r $runs
  save xd{$r}.sa la{$r}
  foreach m 1 2 3 4
    save @m.xdut{$r}.xm{$m}.msky130_fd_pr__nfet_01v8[qg]
  end
end

* four whole periods, once the fine node has settled through its resistor
tran 1p 12n 10.4n
linearize
let wdev = vector(4)
foreach m 1 2 3 4
  let wdev[$m - 1] = @m.xdut1.xm{$m}.msky130_fd_pr__nfet_01v8[w]
end
let w0 = 2*pi*2.5e9
let n = length(time) - 1
let s = sin(w0*time[0,n-1])
let c = cos(w0*time[0,n-1])

* fundamental of line_a and of each gate charge
* The model's gate charge leaves out the overlap charge, so what the line
* current holds beyond the four intrinsic parts is shared out by width.
let cdev = vector(28)
let gdev = vector(28)
let cline = vector(7)
foreach r $runs
  let v = v(la{$r})[0,n-1]
  let i = v(xd{$r}.sa)[0,n-1] - v
  let vs = 2*mean(v*s)
  let vc = 2*mean(v*c)
  let den = vs*vs + vc*vc
  let cline[$r - 1] = (2*mean(i*c)*vs - 2*mean(i*s)*vc)/den/w0
  let gline = (2*mean(i*s)*vs + 2*mean(i*c)*vc)/den
  let cin = vector(4)
  foreach m 1 2 3 4
    let q = @m.xdut{$r}.xm{$m}.msky130_fd_pr__nfet_01v8[qg][0,n-1]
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
* Each noise run leaves its integral over 100 kHz to 1 MHz as the current plot.
save all
noise v(xdut3.fine) vt3 dec 1 100k 1meg
let vn_fine = onoise_total/sqrt(900e3)
set vnfine = "$&vn_fine"
noise v(t3) vt3 dec 1 100k 1meg
let vn_pin = onoise_total/sqrt(900e3)
let vn_fine = $vnfine
let r_fine_noise_kohm = (vn_fine^2 - vn_pin^2)/vn_pin^2
let noise_fine_nv = vn_fine*1e9
echo "noise_fine_nv = $&noise_fine_nv"
echo "r_fine_noise_kohm = $&r_fine_noise_kohm"
.endc
.end
