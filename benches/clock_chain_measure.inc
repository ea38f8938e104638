* Included inside .control after the nominal transient, which runs to stop (52 input periods) with
* the input frequency in f and start 12 periods in. The sweep reruns the deck with alterparam freq.

* inputs
let absent = 0
foreach signal v(clk_div4) v(clk_p) v(clk_n) v(vdd_buffer) i(vbuffer) i(vdivider) i(vload) v(line_a) v(line_b) v(line_a_load) v(line_b_load) i(vprobe_a) i(vprobe_b) i(vprobe_a_load) i(vprobe_b_load) f start stop
  let found = 0
  let found = length($signal)
  let absent = absent + (found eq 0)
end
if absent gt 0
  echo "clock_chain: $&absent inputs missing"
  quit 1
end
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
* A failed measure keeps its old value, so each one starts at 0, and any that stays 0 makes both
* duty cycles print as 0 and the skew as the run length.
let p_first = 0
let p_fifth = 0
meas tran p_first when v(clk_p)=$&half rise=1 td=$&start
meas tran p_fifth when v(clk_p)=$&half rise=5 td=$&start
let missed = (p_first eq 0) + (p_fifth eq 0)
let p_period = (p_fifth - p_first) / 4
let high_p = 0
let high_n = 0
let gap = 0
foreach k 1 2 3 4
  let p_up = 0
  let p_down = 0
  let n_up = 0
  let n_down = 0
  meas tran p_up when v(clk_p)=$&half rise=$k td=$&start
  meas tran p_down when v(clk_p)=$&half fall=1 td=$&p_up
  meas tran n_up when v(clk_n)=$&half rise=1 td=$&p_up
  meas tran n_down when v(clk_n)=$&half fall=1 td=$&n_up
  let missed = missed + (p_up eq 0) + (p_down eq 0) + (n_up eq 0) + (n_down eq 0)
  let high_p = high_p + p_down - p_up
  let high_n = high_n + n_down - n_up
  let gap = gap + (n_up - p_down) + (p_up + p_period - n_down)
end
if missed eq 0
  let clkp_duty_pct = 25 * high_p / p_period
  let clkn_duty_pct = 25 * high_n / p_period
  let clk_skew_ps = 1e12 * gap / 8
else
  let clkp_duty_pct = 0
  let clkn_duty_pct = 0
  let clk_skew_ps = 1e12 * stop
end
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
