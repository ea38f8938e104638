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

* gate charge and width of each device
let wdev = vector(4)
foreach m 1 2 3 4
  let wdev[$m - 1] = @m.xdut1.xm{$m}.msky130_fd_pr__nfet_01v8[w]
end
foreach r $runs
  foreach m 1 2 3 4
    let gate_charge_{$r}_{$m} = @m.xdut{$r}.xm{$m}.msky130_fd_pr__nfet_01v8[qg]
  end
end

.include varactor_q_measure.inc
.endc
.end
