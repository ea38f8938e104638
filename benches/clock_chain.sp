clock chain from the line tap to the divided output
.param level=0.754 amplitude=0.572 freq=2.5g
.include ../spice/divider.spice

* supplies
vbuffer vdd_buffer 0 {vdd}
vdivider vdd_divider 0 {vdd}
vload vdd_load 0 {vdd}

* line drive
* Level and swing follow line nodes 0 and 32 in main (where they cross, and their amplitude), fitted
* in vdd and temperature over the four corners to within 9 mV of each. Both are B sources because a
* .param cannot read the temperature. The swing follows the corner as well, because a fixed 0.6 V
* put clk_p duty 0.2 to 2.0 points further from main.
blevel level 0 v = {level} + 0.30 * ({vdd} - 1.8) + 0.67m * (temper - 27)
bswing swing 0 v = {amplitude} + 1.0 * ({vdd} - 1.8) - 1.16m * (temper - 27)
vphase phase 0 sin(0 1 {freq})

* line nodes 0 and 32 through 40 ohm
bsource_a source_a 0 v = v(level) + v(swing) * v(phase)
bsource_b source_b 0 v = v(level) - v(swing) * v(phase)
rline_a source_a line_a 40
rline_b source_b line_b 40
vprobe_a line_a tap_a 0
vprobe_b line_b tap_b 0
xtap vdd_buffer 0 tap_a tap_b out_a out_b tap_stage

* one line load on its own copy of the drive
bsource_a_load source_a_load 0 v = v(level) + v(swing) * v(phase)
bsource_b_load source_b_load 0 v = v(level) - v(swing) * v(phase)
rline_a_load source_a_load line_a_load 40
rline_b_load source_b_load line_b_load 40
vprobe_a_load line_a_load load_a 0
vprobe_b_load line_b_load load_b 0
xload vdd_load 0 load_a load_b line_load

* buffer and divider
xbuffer vdd_buffer 0 out_a out_b clk_p clk_n clk_div tap_buffer
xdivider vdd_divider 0 clk_div clk_div4 divider

* wiring estimates and outside loads
cwire_a out_a 0 10f
cwire_b out_b 0 10f
cwire_div clk_div 0 5f
cclk_p clk_p 0 50f
cclk_n clk_n 0 50f
cclk_div4 clk_div4 0 50f

.control
set num_threads=1
save v(level) v(swing) v(line_a) v(line_b) v(line_a_load) v(line_b_load) v(clk_p) v(clk_n) v(clk_div4) v(vdd_buffer)
+ i(vbuffer) i(vdivider) i(vload) i(vprobe_a) i(vprobe_b) i(vprobe_a_load) i(vprobe_b_load)

* nominal run, 12 periods to settle and 40 to measure
let f = @vphase[sin][2]
let start = 12 / f
let stop = 52 / f
tran 0.5p $&stop 0 1p
let line_level = v(level)[0]
let line_amplitude = v(swing)[0]
echo "line_level_v = $&line_level"
echo "line_amplitude_v = $&line_amplitude"
.include clock_chain_measure.inc
.endc
.end
