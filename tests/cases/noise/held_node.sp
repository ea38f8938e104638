held node with one noisy resistor, weighed by a fixed sensitivity
vheld held 0 0.5
rsource held 0 {resistance}
bphase rate 0 v = 2e12*i(vheld)
vreference reference 0 dc 0 ac 1
rreference reference 0 1 noisy=0
.control
option numdgt=8
noise v(rate) vreference lin 1 1e6 1e6 1
setplot noise1
echo "section offset"
print all
noise v(rate) vreference lin 1 2.5e9 2.5e9 1
setplot noise3
echo "section carrier"
print all
.endc
.end
