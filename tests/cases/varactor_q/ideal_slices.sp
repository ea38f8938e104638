ideal capacitors in place of the varactor slice
.param vdd=1.8
.param vt1=0.2 vt2=0.85 vt3=0.9 vt4=0.95 vt5=1.6 vt6=0.9 vt7=0.9
.param lo=0 hi={vdd}

* Each device is a series R-C of Q q1 to q4 at 2.5 GHz, whose charge stands for the gate charge, and
* an overlap R-C that no charge holds, of overlap fF per um of width behind overlap_ohm_um ohm um.
.param overlap=0.5 overlap_ohm_um=1 rfine=2.5k
.param w0={2 * 3.14159265358979 * 2.5g}

.subckt drive la lb
vla sa 0 dc 0.9 sin(0.9 0.8 2.5g)
rla sa la 1
vlb sb 0 dc 0.9 sin(0.9 -0.8 2.5g)
rlb sb lb 1
.ends

.subckt varactor_slice vss line_a line_b vtune cbus0 cbus1 cbus2 c1=270 c2=45 c3=90 c4=60 q1=35 q2=100 q3=100 q4=100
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
ro1a line_a o1a {overlap_ohm_um / 195}
co1a o1a fine {overlap * 195e-15}
ro1b line_b o1b {overlap_ohm_um / 195}
co1b o1b fine {overlap * 195e-15}
ro2a line_a o2a {overlap_ohm_um / 14.4}
co2a o2a cbus0 {overlap * 14.4e-15}
ro2b line_b o2b {overlap_ohm_um / 14.4}
co2b o2b cbus0 {overlap * 14.4e-15}
ro3a line_a o3a {overlap_ohm_um / 28.8}
co3a o3a cbus1 {overlap * 28.8e-15}
ro3b line_b o3b {overlap_ohm_um / 28.8}
co3b o3b cbus1 {overlap * 28.8e-15}
ro4a line_a o4a {overlap_ohm_um / 57.6}
co4a o4a cbus2 {overlap * 57.6e-15}
ro4b line_b o4b {overlap_ohm_um / 57.6}
co4b o4b cbus2 {overlap * 57.6e-15}
.ends

* settings, as the bench's
xd1 la1 lb1 drive
vt1 t1s 0 dc {vt1}
rt1 t1s t1 1k
vb01 b01s 0 dc {lo}
rb01 b01s b01 1k
vb11 b11s 0 dc {lo}
rb11 b11s b11 1k
vb21 b21s 0 dc {hi}
rb21 b21s b21 1k
xdut1 0 la1 lb1 t1 b01 b11 b21 varactor_slice c1=500 q1=90

xd2 la2 lb2 drive
vt2 t2s 0 dc {vt2}
rt2 t2s t2 1k
vb02 b02s 0 dc {lo}
rb02 b02s b02 1k
vb12 b12s 0 dc {lo}
rb12 b12s b12 1k
vb22 b22s 0 dc {hi}
rb22 b22s b22 1k
xdut2 0 la2 lb2 t2 b02 b12 b22 varactor_slice c1=300 q1=40

xd3 la3 lb3 drive
vt3 t3s 0 dc {vt3} ac 1
rt3 t3s t3 1k
vb03 b03s 0 dc {lo}
rb03 b03s b03 1k
vb13 b13s 0 dc {lo}
rb13 b13s b13 1k
vb23 b23s 0 dc {hi}
rb23 b23s b23 1k
xdut3 0 la3 lb3 t3 b03 b13 b23 varactor_slice c1=270 q1=35

xd4 la4 lb4 drive
vt4 t4s 0 dc {vt4}
rt4 t4s t4 1k
vb04 b04s 0 dc {lo}
rb04 b04s b04 1k
vb14 b14s 0 dc {lo}
rb14 b14s b14 1k
vb24 b24s 0 dc {hi}
rb24 b24s b24 1k
xdut4 0 la4 lb4 t4 b04 b14 b24 varactor_slice c1=250 q1=32

xd5 la5 lb5 drive
vt5 t5s 0 dc {vt5}
rt5 t5s t5 1k
vb05 b05s 0 dc {lo}
rb05 b05s b05 1k
vb15 b15s 0 dc {lo}
rb15 b15s b15 1k
vb25 b25s 0 dc {hi}
rb25 b25s b25 1k
xdut5 0 la5 lb5 t5 b05 b15 b25 varactor_slice c1=200 q1=30

xd6 la6 lb6 drive
vt6 t6s 0 dc {vt6}
rt6 t6s t6 1k
vb06 b06s 0 dc {lo}
rb06 b06s b06 1k
vb16 b16s 0 dc {lo}
rb16 b16s b16 1k
vb26 b26s 0 dc {lo}
rb26 b26s b26 1k
xdut6 0 la6 lb6 t6 b06 b16 b26 varactor_slice c4=180 q2=120 q3=80 q4=150

xd7 la7 lb7 drive
vt7 t7s 0 dc {vt7}
rt7 t7s t7 1k
vb07 b07s 0 dc {hi}
rb07 b07s b07 1k
vb17 b17s 0 dc {hi}
rb17 b17s b17 1k
vb27 b27s 0 dc {hi}
rb27 b27s b27 1k
xdut7 0 la7 lb7 t7 b07 b17 b27 varactor_slice c2=15 c3=30 q2=110 q3=130 q4=90

.control
tran 1p 12n 10.4n
linearize

* gate charge from each ideal capacitor, and the widths
compose wdev values 195 14.4 28.8 57.6
foreach r 1 2 3 4 5 6 7
  let gate_charge_{$r}_1 = @c.xdut{$r}.c1a[capacitance] * (v(xdut{$r}.n1a) - v(xdut{$r}.fine))
  let gate_charge_{$r}_2 = @c.xdut{$r}.c2a[capacitance] * (v(xdut{$r}.n2a) - v(b0{$r}))
  let gate_charge_{$r}_3 = @c.xdut{$r}.c3a[capacitance] * (v(xdut{$r}.n3a) - v(b1{$r}))
  let gate_charge_{$r}_4 = @c.xdut{$r}.c4a[capacitance] * (v(xdut{$r}.n4a) - v(b2{$r}))
end

.include ../../../benches/varactor_q_measure.inc
.endc
.end
