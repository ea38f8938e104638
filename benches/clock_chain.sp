clock chain from the line tap to the divided output
.param amplitude=0.6 freq=2.5g
.include ../spice/divider.spice

* supplies
vbuffer vdd_buffer 0 {vdd}
vdivider vdd_divider 0 {vdd}
vload vdd_load 0 {vdd}

* line nodes 0 and 32 through 40 ohm
vsource_a source_a 0 sin(0.9 {amplitude} {freq})
vsource_b source_b 0 sin(0.9 {-amplitude} {freq})
rline_a source_a line_a 40
rline_b source_b line_b 40
vprobe_a line_a tap_a 0
vprobe_b line_b tap_b 0
xtap vdd_buffer 0 tap_a tap_b out_a out_b tap_stage

* one line load on its own copy of the drive
vsource_a_load source_a_load 0 sin(0.9 {amplitude} {freq})
vsource_b_load source_b_load 0 sin(0.9 {-amplitude} {freq})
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
save v(line_a) v(line_b) v(line_a_load) v(line_b_load) v(clk_p) v(clk_n) v(clk_div4) v(vdd_buffer)
+ i(vbuffer) i(vdivider) i(vload) i(vprobe_a) i(vprobe_b) i(vprobe_a_load) i(vprobe_b_load)

* nominal run, 12 periods to settle and 40 to measure
let f = @vsource_a[sin][2]
let start = 12 / f
let stop = 52 / f
tran 0.5p $&stop 0 1p
let half = v(vdd_buffer)[0] / 2

* divided output
* The edges are counted before any measure, so a stopped divider prints zeros instead of failing.
let high = v(clk_div4) gt half
let last = length(high) - 1
let before = length(high) - 2
let rising = (high[1,$&last] gt high[0,$&before]) * (time[1,$&last] gt start)
let edges = mean(rising) * last
echo "div_edges = $&edges"
if edges ge 9
  meas tran div_first when v(clk_div4)=$&half rise=1 td=$&start
  meas tran div_eighth when v(clk_div4)=$&half rise=8 td=$&start
  meas tran div_ninth when v(clk_div4)=$&half rise=9 td=$&start
  meas tran div_fall when v(clk_div4)=$&half fall=1 td=$&div_first
  meas tran div_fall_last when v(clk_div4)=$&half fall=1 td=$&div_eighth
  let period = (div_ninth - div_first) / 8
  let div_ratio = f * period
  let div_duty_pct = 50 * (div_fall - div_first + div_fall_last - div_eighth) / period
  meas tran buffer_avg avg i(vbuffer) from=$&div_first to=$&div_ninth
  meas tran divider_avg avg i(vdivider) from=$&div_first to=$&div_ninth
  meas tran load_avg avg i(vload) from=$&div_first to=$&div_ninth
  let idd_buffer_ma = -1000 * buffer_avg
  let idd_divider_ma = -1000 * divider_avg
  let idd_load_ua = -1e6 * load_avg
else
  let div_ratio = 0
  let div_duty_pct = 0
  let idd_buffer_ma = 0
  let idd_divider_ma = 0
  let idd_load_ua = 0
end
echo "div_ratio = $&div_ratio"
echo "div_duty_pct = $&div_duty_pct"
echo "idd_buffer_ma = $&idd_buffer_ma"
echo "idd_divider_ma = $&idd_divider_ma"
echo "idd_line_load_ua = $&idd_load_ua"

* clk_p and clk_n over four periods
meas tran p_first when v(clk_p)=$&half rise=1 td=$&start
meas tran p_fifth when v(clk_p)=$&half rise=5 td=$&start
let p_period = (p_fifth - p_first) / 4
let high_p = 0
let high_n = 0
let gap = 0
foreach k 1 2 3 4
  meas tran p_up when v(clk_p)=$&half rise=$k td=$&start
  meas tran p_down when v(clk_p)=$&half fall=1 td=$&p_up
  meas tran n_up when v(clk_n)=$&half rise=1 td=$&p_up
  meas tran n_down when v(clk_n)=$&half fall=1 td=$&n_up
  let high_p = high_p + p_down - p_up
  let high_n = high_n + n_down - n_up
  let gap = gap + (n_up - p_down) + (p_up + p_period - n_down)
end
let clkp_duty_pct = 25 * high_p / p_period
let clkn_duty_pct = 25 * high_n / p_period
let clk_skew_ps = 1e12 * gap / 8
echo "clkp_duty_pct = $&clkp_duty_pct"
echo "clkn_duty_pct = $&clkn_duty_pct"
echo "clk_skew_ps = $&clk_skew_ps"

* input capacitance from the fundamental of the probe current
let w = 2 * pi * f
let last = length(time) - 1
let before = length(time) - 2
let step = (time[1,$&last] - time[0,$&before]) * (time[0,$&before] ge start) * (time[1,$&last] le stop)
let phase = w * (time[1,$&last] + time[0,$&before]) / 2
let c_wt = cos(phase) * step
let s_wt = sin(phase) * step
foreach p a b a_load b_load
  let i_in = (i(vprobe_$p)[1,$&last] + i(vprobe_$p)[0,$&before]) / 2
  let v_in = (v(line_$p)[1,$&last] + v(line_$p)[0,$&before]) / 2
  let ic = mean(i_in * c_wt)
  let is = mean(i_in * s_wt)
  let vc = mean(v_in * c_wt)
  let vs = mean(v_in * s_wt)
  let cin = 1e15 * (ic * vs - is * vc) / (vc * vc + vs * vs) / w
  echo "cin_{$p}_ff = $&cin"
end

* highest input frequency that still divides by four
* The sweep starts at the low end of the band and stops at the first miss, so every frequency below the figure passed.
set passed = 0
foreach fsweep 2.2e9 2.4e9 2.6e9 2.8e9 3.0e9 3.2e9 3.4e9 3.6e9 3.8e9 4.0e9 4.2e9 4.4e9 4.6e9 4.8e9 5.0e9 5.2e9 5.4e9 5.6e9 5.8e9 6.0e9
  alterparam freq = $fsweep
  reset
  let sweep_stop = 52 / $fsweep
  tran 0.5p $&sweep_stop 0 1p
  let sweep_start = 12 / $fsweep
  let half = v(vdd_buffer)[0] / 2
  let high = v(clk_div4) gt half
  let last = length(high) - 1
  let before = length(high) - 2
  let rising = (high[1,$&last] gt high[0,$&before]) * (time[1,$&last] gt sweep_start)
  let edges = mean(rising) * last
  let sweep_ratio = 0
  if edges ge 9
    meas tran sweep_first when v(clk_div4)=$&half rise=1 td=$&sweep_start
    meas tran sweep_ninth when v(clk_div4)=$&half rise=9 td=$&sweep_start
    let sweep_ratio = $fsweep * (sweep_ninth - sweep_first) / 8
  end
  echo "ratio at $fsweep Hz: $&sweep_ratio"
  if abs(sweep_ratio - 4) gt 0.01
    break
  end
  set passed = $fsweep
end
let f_max_ghz = $passed / 1e9
echo "div4_fmax_ghz = $&f_max_ghz"
.endc
.end
