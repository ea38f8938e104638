varactor slice large-signal capacitance and q

* Thirteen copies of the slice, one per setting, share one transient. Runs 1 to 10 step vtune at
* code 4. Runs 11 to 13 pin the fine node to line_a at code 0, 4 and 7, so the fine bank carries
* no line current there and the line reads the coarse units alone.
.param vt1=0.2 vt2=0.4 vt3=0.6 vt4=0.75 vt5=0.8 vt6=0.85 vt7=1.0 vt8=1.2 vt9=1.4 vt10=1.6
.param vt11=0.8 vt12=0.8 vt13=0.8
.param lo=0 hi={vdd}

.subckt drive la lb
vla sa 0 dc 0.9 sin(0.9 0.8 2.5g)
rla sa la 1
vlb sb 0 dc 0.9 sin(0.9 -0.8 2.5g)
rlb sb lb 1
.ends

* line_b of a pinned run is line_a's mirror, so that the two halves' coarse currents still cancel on
* the buses while line_b's fine devices carry the pinned node's swing
.subckt drive_mirror la lb
vla sa 0 dc 0.9 sin(0.9 0.8 2.5g)
rla sa la 1
vcm cm 0 dc 0.9
elb lb cm la cm -1
.ends

* settings
xd1 la1 lb1 drive
vt1 t1s 0 dc {vt1}
rt1 t1s t1 1k
vb0_1 b0_1s 0 dc {lo}
rb0_1 b0_1s b0_1 1k
vb1_1 b1_1s 0 dc {lo}
rb1_1 b1_1s b1_1 1k
vb2_1 b2_1s 0 dc {hi}
rb2_1 b2_1s b2_1 1k
xdut1 0 la1 lb1 t1 b0_1 b1_1 b2_1 varactor_slice

xd2 la2 lb2 drive
vt2 t2s 0 dc {vt2}
rt2 t2s t2 1k
vb0_2 b0_2s 0 dc {lo}
rb0_2 b0_2s b0_2 1k
vb1_2 b1_2s 0 dc {lo}
rb1_2 b1_2s b1_2 1k
vb2_2 b2_2s 0 dc {hi}
rb2_2 b2_2s b2_2 1k
xdut2 0 la2 lb2 t2 b0_2 b1_2 b2_2 varactor_slice

xd3 la3 lb3 drive
vt3 t3s 0 dc {vt3}
rt3 t3s t3 1k
vb0_3 b0_3s 0 dc {lo}
rb0_3 b0_3s b0_3 1k
vb1_3 b1_3s 0 dc {lo}
rb1_3 b1_3s b1_3 1k
vb2_3 b2_3s 0 dc {hi}
rb2_3 b2_3s b2_3 1k
xdut3 0 la3 lb3 t3 b0_3 b1_3 b2_3 varactor_slice

xd4 la4 lb4 drive
vt4 t4s 0 dc {vt4}
rt4 t4s t4 1k
vb0_4 b0_4s 0 dc {lo}
rb0_4 b0_4s b0_4 1k
vb1_4 b1_4s 0 dc {lo}
rb1_4 b1_4s b1_4 1k
vb2_4 b2_4s 0 dc {hi}
rb2_4 b2_4s b2_4 1k
xdut4 0 la4 lb4 t4 b0_4 b1_4 b2_4 varactor_slice

xd5 la5 lb5 drive
vt5 t5s 0 dc {vt5} ac 1
rt5 t5s t5 1k
vb0_5 b0_5s 0 dc {lo}
rb0_5 b0_5s b0_5 1k
vb1_5 b1_5s 0 dc {lo}
rb1_5 b1_5s b1_5 1k
vb2_5 b2_5s 0 dc {hi}
rb2_5 b2_5s b2_5 1k
xdut5 0 la5 lb5 t5 b0_5 b1_5 b2_5 varactor_slice

xd6 la6 lb6 drive
vt6 t6s 0 dc {vt6}
rt6 t6s t6 1k
vb0_6 b0_6s 0 dc {lo}
rb0_6 b0_6s b0_6 1k
vb1_6 b1_6s 0 dc {lo}
rb1_6 b1_6s b1_6 1k
vb2_6 b2_6s 0 dc {hi}
rb2_6 b2_6s b2_6 1k
xdut6 0 la6 lb6 t6 b0_6 b1_6 b2_6 varactor_slice

xd7 la7 lb7 drive
vt7 t7s 0 dc {vt7}
rt7 t7s t7 1k
vb0_7 b0_7s 0 dc {lo}
rb0_7 b0_7s b0_7 1k
vb1_7 b1_7s 0 dc {lo}
rb1_7 b1_7s b1_7 1k
vb2_7 b2_7s 0 dc {hi}
rb2_7 b2_7s b2_7 1k
xdut7 0 la7 lb7 t7 b0_7 b1_7 b2_7 varactor_slice

xd8 la8 lb8 drive
vt8 t8s 0 dc {vt8}
rt8 t8s t8 1k
vb0_8 b0_8s 0 dc {lo}
rb0_8 b0_8s b0_8 1k
vb1_8 b1_8s 0 dc {lo}
rb1_8 b1_8s b1_8 1k
vb2_8 b2_8s 0 dc {hi}
rb2_8 b2_8s b2_8 1k
xdut8 0 la8 lb8 t8 b0_8 b1_8 b2_8 varactor_slice

xd9 la9 lb9 drive
vt9 t9s 0 dc {vt9}
rt9 t9s t9 1k
vb0_9 b0_9s 0 dc {lo}
rb0_9 b0_9s b0_9 1k
vb1_9 b1_9s 0 dc {lo}
rb1_9 b1_9s b1_9 1k
vb2_9 b2_9s 0 dc {hi}
rb2_9 b2_9s b2_9 1k
xdut9 0 la9 lb9 t9 b0_9 b1_9 b2_9 varactor_slice

xd10 la10 lb10 drive
vt10 t10s 0 dc {vt10}
rt10 t10s t10 1k
vb0_10 b0_10s 0 dc {lo}
rb0_10 b0_10s b0_10 1k
vb1_10 b1_10s 0 dc {lo}
rb1_10 b1_10s b1_10 1k
vb2_10 b2_10s 0 dc {hi}
rb2_10 b2_10s b2_10 1k
xdut10 0 la10 lb10 t10 b0_10 b1_10 b2_10 varactor_slice

xd11 la11 lb11 drive_mirror
vt11 t11s 0 dc {vt11}
rt11 t11s t11 1k
vb0_11 b0_11s 0 dc {lo}
rb0_11 b0_11s b0_11 1k
vb1_11 b1_11s 0 dc {lo}
rb1_11 b1_11s b1_11 1k
vb2_11 b2_11s 0 dc {lo}
rb2_11 b2_11s b2_11 1k
xdut11 0 la11 lb11 t11 b0_11 b1_11 b2_11 varactor_slice
epin11 xdut11.fine 0 la11 0 1

xd12 la12 lb12 drive_mirror
vt12 t12s 0 dc {vt12}
rt12 t12s t12 1k
vb0_12 b0_12s 0 dc {lo}
rb0_12 b0_12s b0_12 1k
vb1_12 b1_12s 0 dc {lo}
rb1_12 b1_12s b1_12 1k
vb2_12 b2_12s 0 dc {hi}
rb2_12 b2_12s b2_12 1k
xdut12 0 la12 lb12 t12 b0_12 b1_12 b2_12 varactor_slice
epin12 xdut12.fine 0 la12 0 1

xd13 la13 lb13 drive_mirror
vt13 t13s 0 dc {vt13}
rt13 t13s t13 1k
vb0_13 b0_13s 0 dc {hi}
rb0_13 b0_13s b0_13 1k
vb1_13 b1_13s 0 dc {hi}
rb1_13 b1_13s b1_13 1k
vb2_13 b2_13s 0 dc {hi}
rb2_13 b2_13s b2_13 1k
xdut13 0 la13 lb13 t13 b0_13 b1_13 b2_13 varactor_slice
epin13 xdut13.fine 0 la13 0 1

.control
set noaskquit
set runs = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 )
save none
foreach r $runs
  save xd{$r}.sa la{$r} xdut{$r}.fine
  foreach m 1 2 3 4
    save @m.xdut{$r}.xm{$m}.msky130_fd_pr__nfet_01v8[qg]
  end
  save @m.xdut{$r}.xm9.msky130_fd_pr__nfet_03v3_nvt[qg]
end

* four whole periods, once the fine node has settled through its resistor
tran 1p 12n 10.4n
linearize

* gate charge of each device (the native M9 as device 5), and the coarse units' widths
let wcoarse = vector(3)
foreach m 2 3 4
  let wcoarse[$m - 2] = @m.xdut1.xm{$m}.msky130_fd_pr__nfet_01v8[w]
end
foreach r $runs
  foreach m 1 2 3 4
    let gate_charge_{$r}_{$m} = @m.xdut{$r}.xm{$m}.msky130_fd_pr__nfet_01v8[qg]
  end
  let gate_charge_{$r}_5 = @m.xdut{$r}.xm9.msky130_fd_pr__nfet_03v3_nvt[qg]
end

.include varactor_q_measure.inc
.endc
.end
