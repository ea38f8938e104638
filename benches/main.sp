main: whole rtwo at the nominal settings from a small fixed kick
.param tune_volts=0.8 bit0=0 bit1=0 bit2=1
.include fixture.sp

* kick: one 50 ps current pulse into line node 0, which favours neither direction
ikick 0 xdut.l0 pulse(0 2m 0.2n 20p 20p 50p 1)

.control
save v(xdut.l0) v(xdut.l32) v(xdut.l4) v(xdut.l36) v(xdut.l8) v(xdut.l40) v(xdut.l12) v(xdut.l44) v(xdut.l16) v(xdut.l48) v(xdut.l20) v(xdut.l52) v(xdut.l24) v(xdut.l56) v(xdut.l28) v(xdut.l60) v(clk_div4) v(clk_p) i(vsupply) v(vdd)
tran 1p 25n 0 3p
meas tran idd_avg avg i(vsupply) from=15n to=25n
let idd_ma = -idd_avg*1000
echo "idd_ma = $&idd_ma"
meas tran vdd_pin_v avg v(vdd) from=15n to=25n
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
let clk_div4 = v(clk_div4)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wave.txt l0 l32 l4 l36 l8 l40 l12 l44 l16 l48 l20 l52 l24 l56 l28 l60 clk_div4
.endc
.end
