* whole rtwo with its supply, control pins and output loads
* the including deck sets tune_volts and the coarse code bits bit0, bit1 and bit2
.include ../spice/rtwo_line.spice
.include ../spice/rtwo_core.spice
.include ../spice/divider.spice
.include ../spice/rtwo.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vtune_source tune_source 0 {tune_volts}
rtune tune_source vtune 1k

* coarse pins through 1 kohm with 20 ps edges
vcoarse0 coarse0_source 0 pulse(0 {bit0*vdd} 0 20p 20p 1 2)
vcoarse1 coarse1_source 0 pulse(0 {bit1*vdd} 0 20p 20p 1 2)
vcoarse2 coarse2_source 0 pulse(0 {bit2*vdd} 0 20p 20p 1 2)
rcoarse0 coarse0_source coarse0 1k
rcoarse1 coarse1_source coarse1 1k
rcoarse2 coarse2_source coarse2 1k

xdut vdd 0 vtune coarse0 coarse1 coarse2 clk_p clk_n clk_div4 rtwo
cload_p clk_p 0 50f
cload_n clk_n 0 50f
cload_div clk_div4 0 50f
