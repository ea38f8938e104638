ideal capacitors in place of the varactor slice
.param vdd=1.8
.param vt1=0.2 vt2=0.4 vt3=0.6 vt4=0.75 vt5=0.8 vt6=0.85 vt7=1.0 vt8=1.2 vt9=1.4 vt10=1.6
.param vt11=0.8 vt12=0.8 vt13=0.8
.param lo=0 hi={vdd}

* Each device is a series R-C of Q q1 to q5 at 2.5 GHz, whose charge stands for the gate charge, and
* an overlap R-C that no charge holds, of overlap fF per um of width behind overlap_ohm_um ohm um.
* Device 5, the native fine device, has overlap5 fF per um instead.
.param overlap=0.5 overlap5=0.25 overlap_ohm_um=1 rfine=2.5k
.param w0={2 * 3.14159265358979 * 2.5g}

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

.subckt varactor_slice vss line_a line_b vtune cbus0 cbus1 cbus2 c1=70 c2=45 c3=90 c4=60 c5=175 q1=33 q2=100 q3=100 q4=100 q5=210
rfine vtune fine {rfine}
r1a line_a n1a {1 / (q1 * w0 * c1 * 1e-15)}
c1a n1a fine {c1 * 1e-15}
r1b line_b n1b {1 / (q1 * w0 * c1 * 1e-15)}
c1b n1b fine {c1 * 1e-15}
r2a line_a n2a {1 / (q2 * w0 * c2 * 1e-15)}
c2a n2a cbus0 {c2 * 1e-15}
r2b line_b n2b {1 / (q2 * w0 * c2 * 1e-15)}
c2b n2b cbus0 {c2 * 1e-15}
r3a line_a n3a {1 / (q3 * w0 * c3 * 1e-15)}
c3a n3a cbus1 {c3 * 1e-15}
r3b line_b n3b {1 / (q3 * w0 * c3 * 1e-15)}
c3b n3b cbus1 {c3 * 1e-15}
r4a line_a n4a {1 / (q4 * w0 * c4 * 1e-15)}
c4a n4a cbus2 {c4 * 1e-15}
r4b line_b n4b {1 / (q4 * w0 * c4 * 1e-15)}
c4b n4b cbus2 {c4 * 1e-15}
r5a line_a n5a {1 / (q5 * w0 * c5 * 1e-15)}
c5a n5a fine {c5 * 1e-15}
r5b line_b n5b {1 / (q5 * w0 * c5 * 1e-15)}
c5b n5b fine {c5 * 1e-15}
ro1a line_a o1a {overlap_ohm_um / 36}
co1a o1a fine {overlap * 36e-15}
ro1b line_b o1b {overlap_ohm_um / 36}
co1b o1b fine {overlap * 36e-15}
ro2a line_a o2a {overlap_ohm_um / 16.8}
co2a o2a cbus0 {overlap * 16.8e-15}
ro2b line_b o2b {overlap_ohm_um / 16.8}
co2b o2b cbus0 {overlap * 16.8e-15}
ro3a line_a o3a {overlap_ohm_um / 33.6}
co3a o3a cbus1 {overlap * 33.6e-15}
ro3b line_b o3b {overlap_ohm_um / 33.6}
co3b o3b cbus1 {overlap * 33.6e-15}
ro4a line_a o4a {overlap_ohm_um / 67.2}
co4a o4a cbus2 {overlap * 67.2e-15}
ro4b line_b o4b {overlap_ohm_um / 67.2}
co4b o4b cbus2 {overlap * 67.2e-15}
ro5a line_a o5a {overlap_ohm_um / 200}
co5a o5a fine {overlap5 * 200e-15}
ro5b line_b o5b {overlap_ohm_um / 200}
co5b o5b fine {overlap5 * 200e-15}
.ends

* settings, as the bench's
xd1 la1 lb1 drive
vt1 t1s 0 dc {vt1}
rt1 t1s t1 1k
vb0_1 b0_1s 0 dc {lo}
rb0_1 b0_1s b0_1 1k
vb1_1 b1_1s 0 dc {lo}
rb1_1 b1_1s b1_1 1k
vb2_1 b2_1s 0 dc {hi}
rb2_1 b2_1s b2_1 1k
xdut1 0 la1 lb1 t1 b0_1 b1_1 b2_1 varactor_slice c1=300 q1=90 c5=260 q5=300

xd2 la2 lb2 drive
vt2 t2s 0 dc {vt2}
rt2 t2s t2 1k
vb0_2 b0_2s 0 dc {lo}
rb0_2 b0_2s b0_2 1k
vb1_2 b1_2s 0 dc {lo}
rb1_2 b1_2s b1_2 1k
vb2_2 b2_2s 0 dc {hi}
rb2_2 b2_2s b2_2 1k
xdut2 0 la2 lb2 t2 b0_2 b1_2 b2_2 varactor_slice c1=200 q1=60 c5=250 q5=280

xd3 la3 lb3 drive
vt3 t3s 0 dc {vt3}
rt3 t3s t3 1k
vb0_3 b0_3s 0 dc {lo}
rb0_3 b0_3s b0_3 1k
vb1_3 b1_3s 0 dc {lo}
rb1_3 b1_3s b1_3 1k
vb2_3 b2_3s 0 dc {hi}
rb2_3 b2_3s b2_3 1k
xdut3 0 la3 lb3 t3 b0_3 b1_3 b2_3 varactor_slice c1=120 q1=40 c5=230 q5=250

xd4 la4 lb4 drive
vt4 t4s 0 dc {vt4}
rt4 t4s t4 1k
vb0_4 b0_4s 0 dc {lo}
rb0_4 b0_4s b0_4 1k
vb1_4 b1_4s 0 dc {lo}
rb1_4 b1_4s b1_4 1k
vb2_4 b2_4s 0 dc {hi}
rb2_4 b2_4s b2_4 1k
xdut4 0 la4 lb4 t4 b0_4 b1_4 b2_4 varactor_slice c1=80 q1=35 c5=190 q5=220

xd5 la5 lb5 drive
vt5 t5s 0 dc {vt5} ac 1
rt5 t5s t5 1k
vb0_5 b0_5s 0 dc {lo}
rb0_5 b0_5s b0_5 1k
vb1_5 b1_5s 0 dc {lo}
rb1_5 b1_5s b1_5 1k
vb2_5 b2_5s 0 dc {hi}
rb2_5 b2_5s b2_5 1k
xdut5 0 la5 lb5 t5 b0_5 b1_5 b2_5 varactor_slice c1=70 q1=33 c5=175 q5=210

xd6 la6 lb6 drive
vt6 t6s 0 dc {vt6}
rt6 t6s t6 1k
vb0_6 b0_6s 0 dc {lo}
rb0_6 b0_6s b0_6 1k
vb1_6 b1_6s 0 dc {lo}
rb1_6 b1_6s b1_6 1k
vb2_6 b2_6s 0 dc {hi}
rb2_6 b2_6s b2_6 1k
xdut6 0 la6 lb6 t6 b0_6 b1_6 b2_6 varactor_slice c1=62 q1=32 c5=160 q5=200

xd7 la7 lb7 drive
vt7 t7s 0 dc {vt7}
rt7 t7s t7 1k
vb0_7 b0_7s 0 dc {lo}
rb0_7 b0_7s b0_7 1k
vb1_7 b1_7s 0 dc {lo}
rb1_7 b1_7s b1_7 1k
vb2_7 b2_7s 0 dc {hi}
rb2_7 b2_7s b2_7 1k
xdut7 0 la7 lb7 t7 b0_7 b1_7 b2_7 varactor_slice c1=50 q1=30 c5=120 q5=180

xd8 la8 lb8 drive
vt8 t8s 0 dc {vt8}
rt8 t8s t8 1k
vb0_8 b0_8s 0 dc {lo}
rb0_8 b0_8s b0_8 1k
vb1_8 b1_8s 0 dc {lo}
rb1_8 b1_8s b1_8 1k
vb2_8 b2_8s 0 dc {hi}
rb2_8 b2_8s b2_8 1k
xdut8 0 la8 lb8 t8 b0_8 b1_8 b2_8 varactor_slice c1=45 q1=30 c5=80 q5=160

xd9 la9 lb9 drive
vt9 t9s 0 dc {vt9}
rt9 t9s t9 1k
vb0_9 b0_9s 0 dc {lo}
rb0_9 b0_9s b0_9 1k
vb1_9 b1_9s 0 dc {lo}
rb1_9 b1_9s b1_9 1k
vb2_9 b2_9s 0 dc {hi}
rb2_9 b2_9s b2_9 1k
xdut9 0 la9 lb9 t9 b0_9 b1_9 b2_9 varactor_slice c1=42 q1=30 c5=60 q5=150

xd10 la10 lb10 drive
vt10 t10s 0 dc {vt10}
rt10 t10s t10 1k
vb0_10 b0_10s 0 dc {lo}
rb0_10 b0_10s b0_10 1k
vb1_10 b1_10s 0 dc {lo}
rb1_10 b1_10s b1_10 1k
vb2_10 b2_10s 0 dc {hi}
rb2_10 b2_10s b2_10 1k
xdut10 0 la10 lb10 t10 b0_10 b1_10 b2_10 varactor_slice c1=40 q1=30 c5=55 q5=150

xd11 la11 lb11 drive_mirror
vt11 t11s 0 dc {vt11}
rt11 t11s t11 1k
vb0_11 b0_11s 0 dc {lo}
rb0_11 b0_11s b0_11 1k
vb1_11 b1_11s 0 dc {lo}
rb1_11 b1_11s b1_11 1k
vb2_11 b2_11s 0 dc {lo}
rb2_11 b2_11s b2_11 1k
xdut11 0 la11 lb11 t11 b0_11 b1_11 b2_11 varactor_slice c4=180 q2=120 q3=80 q4=150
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
xdut13 0 la13 lb13 t13 b0_13 b1_13 b2_13 varactor_slice c2=15 c3=30 q2=110 q3=130 q4=90
epin13 xdut13.fine 0 la13 0 1

.control
tran 1p 12n 10.4n
linearize

* gate charge from each ideal capacitor, and the coarse widths
compose wcoarse values 16.8 33.6 67.2
foreach r 1 2 3 4 5 6 7 8 9 10 11 12 13
  let gate_charge_{$r}_1 = @c.xdut{$r}.c1a[capacitance] * (v(xdut{$r}.n1a) - v(xdut{$r}.fine))
  let gate_charge_{$r}_2 = @c.xdut{$r}.c2a[capacitance] * (v(xdut{$r}.n2a) - v(b0_{$r}))
  let gate_charge_{$r}_3 = @c.xdut{$r}.c3a[capacitance] * (v(xdut{$r}.n3a) - v(b1_{$r}))
  let gate_charge_{$r}_4 = @c.xdut{$r}.c4a[capacitance] * (v(xdut{$r}.n4a) - v(b2_{$r}))
  let gate_charge_{$r}_5 = @c.xdut{$r}.c5a[capacitance] * (v(xdut{$r}.n5a) - v(xdut{$r}.fine))
end

.include ../../../benches/varactor_q_measure.inc
.endc
.end
