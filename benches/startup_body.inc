* kick: 50 ps pulses of seeded gaussian height into all sixteen drive nodes
.param kick0 = agauss(0, 1, 1)
.param kick32 = agauss(0, 1, 1)
.param kick4 = agauss(0, 1, 1)
.param kick36 = agauss(0, 1, 1)
.param kick8 = agauss(0, 1, 1)
.param kick40 = agauss(0, 1, 1)
.param kick12 = agauss(0, 1, 1)
.param kick44 = agauss(0, 1, 1)
.param kick16 = agauss(0, 1, 1)
.param kick48 = agauss(0, 1, 1)
.param kick20 = agauss(0, 1, 1)
.param kick52 = agauss(0, 1, 1)
.param kick24 = agauss(0, 1, 1)
.param kick56 = agauss(0, 1, 1)
.param kick28 = agauss(0, 1, 1)
.param kick60 = agauss(0, 1, 1)
ikick0 0 xdut.l0 pulse(0 {0.3m*kick0} 0.2n 20p 20p 50p 1)
ikick32 0 xdut.l32 pulse(0 {0.3m*kick32} 0.2n 20p 20p 50p 1)
ikick4 0 xdut.l4 pulse(0 {0.3m*kick4} 0.2n 20p 20p 50p 1)
ikick36 0 xdut.l36 pulse(0 {0.3m*kick36} 0.2n 20p 20p 50p 1)
ikick8 0 xdut.l8 pulse(0 {0.3m*kick8} 0.2n 20p 20p 50p 1)
ikick40 0 xdut.l40 pulse(0 {0.3m*kick40} 0.2n 20p 20p 50p 1)
ikick12 0 xdut.l12 pulse(0 {0.3m*kick12} 0.2n 20p 20p 50p 1)
ikick44 0 xdut.l44 pulse(0 {0.3m*kick44} 0.2n 20p 20p 50p 1)
ikick16 0 xdut.l16 pulse(0 {0.3m*kick16} 0.2n 20p 20p 50p 1)
ikick48 0 xdut.l48 pulse(0 {0.3m*kick48} 0.2n 20p 20p 50p 1)
ikick20 0 xdut.l20 pulse(0 {0.3m*kick20} 0.2n 20p 20p 50p 1)
ikick52 0 xdut.l52 pulse(0 {0.3m*kick52} 0.2n 20p 20p 50p 1)
ikick24 0 xdut.l24 pulse(0 {0.3m*kick24} 0.2n 20p 20p 50p 1)
ikick56 0 xdut.l56 pulse(0 {0.3m*kick56} 0.2n 20p 20p 50p 1)
ikick28 0 xdut.l28 pulse(0 {0.3m*kick28} 0.2n 20p 20p 50p 1)
ikick60 0 xdut.l60 pulse(0 {0.3m*kick60} 0.2n 20p 20p 50p 1)

.control
* a failed operating point falls back to a transient one, 10 us by default, which an oscillating
* ring turns into a run of half an hour, so the fallback is cut to 2 ns
optran 1 1 1 10p 2n 0
save v(xdut.l0) v(xdut.l32) v(xdut.l4) v(xdut.l36) v(xdut.l8) v(xdut.l40) v(xdut.l12) v(xdut.l44) v(xdut.l16) v(xdut.l48) v(xdut.l20) v(xdut.l52) v(xdut.l24) v(xdut.l56) v(xdut.l28) v(xdut.l60)
tran 1p 40n 0 3p
let l0 = v(xdut.l0)
let l32 = v(xdut.l32)
let l4 = v(xdut.l4)
let l36 = v(xdut.l36)
let l8 = v(xdut.l8)
let l40 = v(xdut.l40)
let l12 = v(xdut.l12)
let l44 = v(xdut.l44)
let l16 = v(xdut.l16)
let l48 = v(xdut.l48)
let l20 = v(xdut.l20)
let l52 = v(xdut.l52)
let l24 = v(xdut.l24)
let l56 = v(xdut.l56)
let l28 = v(xdut.l28)
let l60 = v(xdut.l60)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt l0 l32 l4 l36 l8 l40 l12 l44 l16 l48 l20 l52 l24 l56 l28 l60
.endc
