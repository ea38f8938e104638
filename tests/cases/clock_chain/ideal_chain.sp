ideal sources in place of the clock chain
.param vdd=1.8 amplitude=0.6 freq=2.5g edge=10p

* clock timing in input periods
* The divided clock divides by 3 instead of ratio between band_low and band_high.
.param ratio=4 div_duty=0.3 band_low=0 band_high=0
.param p_rise=0.1 p_duty=0.4 n_rise=0.55 n_duty=0.52
.param div_period={(freq > band_low && freq < band_high ? 3 : ratio) / freq}

* supplies with 1.5 mA, 0.1 mA and 0.5 uA of load
vbuffer vdd_buffer 0 {vdd}
rbuffer vdd_buffer 0 1.2k
vdivider vdd_divider 0 {vdd}
rdivider vdd_divider 0 18k
vload vdd_load 0 {vdd}
rload vdd_load 0 3.6meg

* line nodes through 40 ohm into 12, 13, 14 and 15 fF
vsource_a source_a 0 sin(0.9 {amplitude} {freq})
vsource_b source_b 0 sin(0.9 {-amplitude} {freq})
vsource_a_load source_a_load 0 sin(0.9 {amplitude} {freq})
vsource_b_load source_b_load 0 sin(0.9 {-amplitude} {freq})
rline_a source_a line_a 40
rline_b source_b line_b 40
rline_a_load source_a_load line_a_load 40
rline_b_load source_b_load line_b_load 40
vprobe_a line_a tap_a 0
vprobe_b line_b tap_b 0
vprobe_a_load line_a_load load_a 0
vprobe_b_load line_b_load load_b 0
ctap_a tap_a 0 12f
ctap_b tap_b 0 13f
cload_a load_a 0 14f
cload_b load_b 0 15f

* clocks, each crossing vdd/2 in the middle of its edge
vclk_div4 clk_div4 0 pulse(0 {vdd} {0.2 / freq} {edge} {edge} {div_duty * div_period - edge} {div_period})
vclk_p clk_p 0 pulse(0 {vdd} {p_rise / freq - edge / 2} {edge} {edge} {p_duty / freq - edge} {1 / freq})
vclk_n clk_n 0 pulse(0 {vdd} {n_rise / freq - edge / 2} {edge} {edge} {n_duty / freq - edge} {1 / freq})

.control
let f = @vsource_a[sin][2]
let start = 12 / f
let stop = 52 / f
tran 0.5p $&stop 0 1p
.include ../../../benches/clock_chain_measure.inc
.endc
.end
