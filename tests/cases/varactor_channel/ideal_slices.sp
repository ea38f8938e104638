ideal conductances and capacitors in place of the varactor slice
.param vdd=1.8 freq=2.5g

* line drive, as the bench's
blevel level 0 v = 0.754 + 0.30 * ({vdd} - 1.8) + 0.67m * (temper - 27)
bswing swing 0 v = 0.572 + 1.0 * ({vdd} - 1.8) - 1.16m * (temper - 27)
vphase phase 0 sin(0 1 {freq})
bsource_a wave_a 0 v = v(level) + v(swing) * v(phase)
bsource_b wave_b 0 v = v(level) - v(swing) * v(phase)
vac_a source_a wave_a dc 0 ac 1
vac_b source_b wave_b dc 0 ac 1 180

* Each copy is g (S) in parallel with c (F) on line_a, and skew times both on line_b, so a
* conductor's reading is g or skew times g and the mean of the two is (1 + skew)/2 times g.
.subckt point source_a source_b line_a line_b g=50u c=500f skew=1.5
rline_a source_a line_a 1
rline_b source_b line_b 1
rg_a line_a 0 {1 / g}
cc_a line_a 0 {c}
rg_b line_b 0 {1 / (skew * g)}
cc_b line_b 0 {skew * c}
.ends

* settings
xqs_vt02 source_a source_b la_qs_vt02 lb_qs_vt02 point g=50u c=600f
xnqs_vt02 source_a source_b la_nqs_vt02 lb_nqs_vt02 point g=400u c=592f
xswing_vt02 source_a source_b la_swing_vt02 lb_swing_vt02 point g=320u c=520f
xqs_vt08 source_a source_b la_qs_vt08 lb_qs_vt08 point g=45u c=500f
xnqs_vt08 source_a source_b la_nqs_vt08 lb_nqs_vt08 point g=300u c=495f
xswing_vt08 source_a source_b la_swing_vt08 lb_swing_vt08 point g=250u c=430f
xqs_vt16 source_a source_b la_qs_vt16 lb_qs_vt16 point g=40u c=400f
xnqs_vt16 source_a source_b la_nqs_vt16 lb_nqs_vt16 point g=250u c=396f
xswing_vt16 source_a source_b la_swing_vt16 lb_swing_vt16 point g=200u c=330f
xqs_code0_vt02 source_a source_b la_qs_code0_vt02 lb_qs_code0_vt02 point g=55u c=800f
xnqs_code0_vt02 source_a source_b la_nqs_code0_vt02 lb_nqs_code0_vt02 point g=700u c=790f
xswing_code0_vt02 source_a source_b la_swing_code0_vt02 lb_swing_code0_vt02 point g=600u c=700f
xqs_code7_vt16 source_a source_b la_qs_code7_vt16 lb_qs_code7_vt16 point g=30u c=320f
xnqs_code7_vt16 source_a source_b la_nqs_code7_vt16 lb_nqs_code7_vt16 point g=32u c=318f
xswing_code7_vt16 source_a source_b la_swing_code7_vt16 lb_swing_code7_vt16 point g=20u c=200f

.control
ac lin 1 2.5g 2.5g
tran 1p 12n 10.4n
linearize
.include ../../../benches/varactor_channel_measure.inc
.endc
.end
