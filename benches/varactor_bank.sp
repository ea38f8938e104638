varactor bank candidates, large-signal capacitance and q against vtune

* Each candidate fine bank drives both conductors of one slice through 1 ohm, and its fine node is
* fed from vtune through the slice resistor and 1 kohm, at 15 points of vtune in one transient. The
* post script times each bank alone in a copy of this deck without the other banks' blocks, so each
* block runs from its label to the next blank line and the control names the banks on one line.
.param freq=2.5g

* line drive
* Level and swing are the fits that clock_chain uses for line nodes 0 and 32 in main on the
* extracted core. Both are B sources because a .param cannot read the temperature.
blevel level 0 v = 0.754 + 0.30 * ({vdd} - 1.8) + 0.67m * (temper - 27)
bswing swing 0 v = 0.572 + 1.0 * ({vdd} - 1.8) - 1.16m * (temper - 27)
vphase phase 0 sin(0 1 {freq})
bsource_a source_a 0 v = v(level) + v(swing) * v(phase)
bsource_b source_b 0 v = v(level) - v(swing) * v(phase)

* vtune points
vvt02 tune_vt02 0 dc 0.2
vvt03 tune_vt03 0 dc 0.3
vvt04 tune_vt04 0 dc 0.4
vvt05 tune_vt05 0 dc 0.5
vvt06 tune_vt06 0 dc 0.6
vvt07 tune_vt07 0 dc 0.7
vvt08 tune_vt08 0 dc 0.8
vvt09 tune_vt09 0 dc 0.9
vvt10 tune_vt10 0 dc 1.0
vvt11 tune_vt11 0 dc 1.1
vvt12 tune_vt12 0 dc 1.2
vvt13 tune_vt13 0 dc 1.3
vvt14 tune_vt14 0 dc 1.4
vvt15 tune_vt15 0 dc 1.5
vvt16 tune_vt16 0 dc 1.6

* bank single
.include varactor_bank/single.sp
.subckt point_single source_a source_b tune line_a
rline_a source_a line_a 1
rline_b source_b line_b 1
rsource tune control 1k
xr fine control 0 sky130_fd_pr__res_high_po_0p69 L=4.2 mult=1 m=1
xbank 0 line_a line_b fine bank_single
.ends
xsingle_vt02 source_a source_b tune_vt02 la_single_vt02 point_single
xsingle_vt03 source_a source_b tune_vt03 la_single_vt03 point_single
xsingle_vt04 source_a source_b tune_vt04 la_single_vt04 point_single
xsingle_vt05 source_a source_b tune_vt05 la_single_vt05 point_single
xsingle_vt06 source_a source_b tune_vt06 la_single_vt06 point_single
xsingle_vt07 source_a source_b tune_vt07 la_single_vt07 point_single
xsingle_vt08 source_a source_b tune_vt08 la_single_vt08 point_single
xsingle_vt09 source_a source_b tune_vt09 la_single_vt09 point_single
xsingle_vt10 source_a source_b tune_vt10 la_single_vt10 point_single
xsingle_vt11 source_a source_b tune_vt11 la_single_vt11 point_single
xsingle_vt12 source_a source_b tune_vt12 la_single_vt12 point_single
xsingle_vt13 source_a source_b tune_vt13 la_single_vt13 point_single
xsingle_vt14 source_a source_b tune_vt14 la_single_vt14 point_single
xsingle_vt15 source_a source_b tune_vt15 la_single_vt15 point_single
xsingle_vt16 source_a source_b tune_vt16 la_single_vt16 point_single

* bank native_a
.include varactor_bank/native_a.sp
.subckt point_native_a source_a source_b tune line_a
rline_a source_a line_a 1
rline_b source_b line_b 1
rsource tune control 1k
xr fine control 0 sky130_fd_pr__res_high_po_0p69 L=4.2 mult=1 m=1
xbank 0 line_a line_b fine bank_native_a
.ends
xnative_a_vt02 source_a source_b tune_vt02 la_native_a_vt02 point_native_a
xnative_a_vt03 source_a source_b tune_vt03 la_native_a_vt03 point_native_a
xnative_a_vt04 source_a source_b tune_vt04 la_native_a_vt04 point_native_a
xnative_a_vt05 source_a source_b tune_vt05 la_native_a_vt05 point_native_a
xnative_a_vt06 source_a source_b tune_vt06 la_native_a_vt06 point_native_a
xnative_a_vt07 source_a source_b tune_vt07 la_native_a_vt07 point_native_a
xnative_a_vt08 source_a source_b tune_vt08 la_native_a_vt08 point_native_a
xnative_a_vt09 source_a source_b tune_vt09 la_native_a_vt09 point_native_a
xnative_a_vt10 source_a source_b tune_vt10 la_native_a_vt10 point_native_a
xnative_a_vt11 source_a source_b tune_vt11 la_native_a_vt11 point_native_a
xnative_a_vt12 source_a source_b tune_vt12 la_native_a_vt12 point_native_a
xnative_a_vt13 source_a source_b tune_vt13 la_native_a_vt13 point_native_a
xnative_a_vt14 source_a source_b tune_vt14 la_native_a_vt14 point_native_a
xnative_a_vt15 source_a source_b tune_vt15 la_native_a_vt15 point_native_a
xnative_a_vt16 source_a source_b tune_vt16 la_native_a_vt16 point_native_a

* bank native_b
.include varactor_bank/native_b.sp
.subckt point_native_b source_a source_b tune line_a
rline_a source_a line_a 1
rline_b source_b line_b 1
rsource tune control 1k
xr fine control 0 sky130_fd_pr__res_high_po_0p69 L=4.2 mult=1 m=1
xbank 0 line_a line_b fine bank_native_b
.ends
xnative_b_vt02 source_a source_b tune_vt02 la_native_b_vt02 point_native_b
xnative_b_vt03 source_a source_b tune_vt03 la_native_b_vt03 point_native_b
xnative_b_vt04 source_a source_b tune_vt04 la_native_b_vt04 point_native_b
xnative_b_vt05 source_a source_b tune_vt05 la_native_b_vt05 point_native_b
xnative_b_vt06 source_a source_b tune_vt06 la_native_b_vt06 point_native_b
xnative_b_vt07 source_a source_b tune_vt07 la_native_b_vt07 point_native_b
xnative_b_vt08 source_a source_b tune_vt08 la_native_b_vt08 point_native_b
xnative_b_vt09 source_a source_b tune_vt09 la_native_b_vt09 point_native_b
xnative_b_vt10 source_a source_b tune_vt10 la_native_b_vt10 point_native_b
xnative_b_vt11 source_a source_b tune_vt11 la_native_b_vt11 point_native_b
xnative_b_vt12 source_a source_b tune_vt12 la_native_b_vt12 point_native_b
xnative_b_vt13 source_a source_b tune_vt13 la_native_b_vt13 point_native_b
xnative_b_vt14 source_a source_b tune_vt14 la_native_b_vt14 point_native_b
xnative_b_vt15 source_a source_b tune_vt15 la_native_b_vt15 point_native_b
xnative_b_vt16 source_a source_b tune_vt16 la_native_b_vt16 point_native_b

* bank native_c
.include varactor_bank/native_c.sp
.subckt point_native_c source_a source_b tune line_a
rline_a source_a line_a 1
rline_b source_b line_b 1
rsource tune control 1k
xr fine control 0 sky130_fd_pr__res_high_po_0p69 L=4.2 mult=1 m=1
xbank 0 line_a line_b fine bank_native_c
.ends
xnative_c_vt02 source_a source_b tune_vt02 la_native_c_vt02 point_native_c
xnative_c_vt03 source_a source_b tune_vt03 la_native_c_vt03 point_native_c
xnative_c_vt04 source_a source_b tune_vt04 la_native_c_vt04 point_native_c
xnative_c_vt05 source_a source_b tune_vt05 la_native_c_vt05 point_native_c
xnative_c_vt06 source_a source_b tune_vt06 la_native_c_vt06 point_native_c
xnative_c_vt07 source_a source_b tune_vt07 la_native_c_vt07 point_native_c
xnative_c_vt08 source_a source_b tune_vt08 la_native_c_vt08 point_native_c
xnative_c_vt09 source_a source_b tune_vt09 la_native_c_vt09 point_native_c
xnative_c_vt10 source_a source_b tune_vt10 la_native_c_vt10 point_native_c
xnative_c_vt11 source_a source_b tune_vt11 la_native_c_vt11 point_native_c
xnative_c_vt12 source_a source_b tune_vt12 la_native_c_vt12 point_native_c
xnative_c_vt13 source_a source_b tune_vt13 la_native_c_vt13 point_native_c
xnative_c_vt14 source_a source_b tune_vt14 la_native_c_vt14 point_native_c
xnative_c_vt15 source_a source_b tune_vt15 la_native_c_vt15 point_native_c
xnative_c_vt16 source_a source_b tune_vt16 la_native_c_vt16 point_native_c

* bank short_native
.include varactor_bank/short_native.sp
.subckt point_short_native source_a source_b tune line_a
rline_a source_a line_a 1
rline_b source_b line_b 1
rsource tune control 1k
xr fine control 0 sky130_fd_pr__res_high_po_0p69 L=4.2 mult=1 m=1
xbank 0 line_a line_b fine bank_short_native
.ends
xshort_native_vt02 source_a source_b tune_vt02 la_short_native_vt02 point_short_native
xshort_native_vt03 source_a source_b tune_vt03 la_short_native_vt03 point_short_native
xshort_native_vt04 source_a source_b tune_vt04 la_short_native_vt04 point_short_native
xshort_native_vt05 source_a source_b tune_vt05 la_short_native_vt05 point_short_native
xshort_native_vt06 source_a source_b tune_vt06 la_short_native_vt06 point_short_native
xshort_native_vt07 source_a source_b tune_vt07 la_short_native_vt07 point_short_native
xshort_native_vt08 source_a source_b tune_vt08 la_short_native_vt08 point_short_native
xshort_native_vt09 source_a source_b tune_vt09 la_short_native_vt09 point_short_native
xshort_native_vt10 source_a source_b tune_vt10 la_short_native_vt10 point_short_native
xshort_native_vt11 source_a source_b tune_vt11 la_short_native_vt11 point_short_native
xshort_native_vt12 source_a source_b tune_vt12 la_short_native_vt12 point_short_native
xshort_native_vt13 source_a source_b tune_vt13 la_short_native_vt13 point_short_native
xshort_native_vt14 source_a source_b tune_vt14 la_short_native_vt14 point_short_native
xshort_native_vt15 source_a source_b tune_vt15 la_short_native_vt15 point_short_native
xshort_native_vt16 source_a source_b tune_vt16 la_short_native_vt16 point_short_native

* bank two_native
.include varactor_bank/two_native.sp
.subckt point_two_native source_a source_b tune line_a
rline_a source_a line_a 1
rline_b source_b line_b 1
rsource tune control 1k
xr fine control 0 sky130_fd_pr__res_high_po_0p69 L=4.2 mult=1 m=1
xbank 0 line_a line_b fine bank_two_native
.ends
xtwo_native_vt02 source_a source_b tune_vt02 la_two_native_vt02 point_two_native
xtwo_native_vt03 source_a source_b tune_vt03 la_two_native_vt03 point_two_native
xtwo_native_vt04 source_a source_b tune_vt04 la_two_native_vt04 point_two_native
xtwo_native_vt05 source_a source_b tune_vt05 la_two_native_vt05 point_two_native
xtwo_native_vt06 source_a source_b tune_vt06 la_two_native_vt06 point_two_native
xtwo_native_vt07 source_a source_b tune_vt07 la_two_native_vt07 point_two_native
xtwo_native_vt08 source_a source_b tune_vt08 la_two_native_vt08 point_two_native
xtwo_native_vt09 source_a source_b tune_vt09 la_two_native_vt09 point_two_native
xtwo_native_vt10 source_a source_b tune_vt10 la_two_native_vt10 point_two_native
xtwo_native_vt11 source_a source_b tune_vt11 la_two_native_vt11 point_two_native
xtwo_native_vt12 source_a source_b tune_vt12 la_two_native_vt12 point_two_native
xtwo_native_vt13 source_a source_b tune_vt13 la_two_native_vt13 point_two_native
xtwo_native_vt14 source_a source_b tune_vt14 la_two_native_vt14 point_two_native
xtwo_native_vt15 source_a source_b tune_vt15 la_two_native_vt15 point_two_native
xtwo_native_vt16 source_a source_b tune_vt16 la_two_native_vt16 point_two_native

* bank lvt
.include varactor_bank/lvt.sp
.subckt point_lvt source_a source_b tune line_a
rline_a source_a line_a 1
rline_b source_b line_b 1
rsource tune control 1k
xr fine control 0 sky130_fd_pr__res_high_po_0p69 L=4.2 mult=1 m=1
xbank 0 line_a line_b fine bank_lvt
.ends
xlvt_vt02 source_a source_b tune_vt02 la_lvt_vt02 point_lvt
xlvt_vt03 source_a source_b tune_vt03 la_lvt_vt03 point_lvt
xlvt_vt04 source_a source_b tune_vt04 la_lvt_vt04 point_lvt
xlvt_vt05 source_a source_b tune_vt05 la_lvt_vt05 point_lvt
xlvt_vt06 source_a source_b tune_vt06 la_lvt_vt06 point_lvt
xlvt_vt07 source_a source_b tune_vt07 la_lvt_vt07 point_lvt
xlvt_vt08 source_a source_b tune_vt08 la_lvt_vt08 point_lvt
xlvt_vt09 source_a source_b tune_vt09 la_lvt_vt09 point_lvt
xlvt_vt10 source_a source_b tune_vt10 la_lvt_vt10 point_lvt
xlvt_vt11 source_a source_b tune_vt11 la_lvt_vt11 point_lvt
xlvt_vt12 source_a source_b tune_vt12 la_lvt_vt12 point_lvt
xlvt_vt13 source_a source_b tune_vt13 la_lvt_vt13 point_lvt
xlvt_vt14 source_a source_b tune_vt14 la_lvt_vt14 point_lvt
xlvt_vt15 source_a source_b tune_vt15 la_lvt_vt15 point_lvt
xlvt_vt16 source_a source_b tune_vt16 la_lvt_vt16 point_lvt

* bank hvt
.include varactor_bank/hvt.sp
.subckt point_hvt source_a source_b tune line_a
rline_a source_a line_a 1
rline_b source_b line_b 1
rsource tune control 1k
xr fine control 0 sky130_fd_pr__res_high_po_0p69 L=4.2 mult=1 m=1
xbank 0 line_a line_b fine bank_hvt
.ends
xhvt_vt02 source_a source_b tune_vt02 la_hvt_vt02 point_hvt
xhvt_vt03 source_a source_b tune_vt03 la_hvt_vt03 point_hvt
xhvt_vt04 source_a source_b tune_vt04 la_hvt_vt04 point_hvt
xhvt_vt05 source_a source_b tune_vt05 la_hvt_vt05 point_hvt
xhvt_vt06 source_a source_b tune_vt06 la_hvt_vt06 point_hvt
xhvt_vt07 source_a source_b tune_vt07 la_hvt_vt07 point_hvt
xhvt_vt08 source_a source_b tune_vt08 la_hvt_vt08 point_hvt
xhvt_vt09 source_a source_b tune_vt09 la_hvt_vt09 point_hvt
xhvt_vt10 source_a source_b tune_vt10 la_hvt_vt10 point_hvt
xhvt_vt11 source_a source_b tune_vt11 la_hvt_vt11 point_hvt
xhvt_vt12 source_a source_b tune_vt12 la_hvt_vt12 point_hvt
xhvt_vt13 source_a source_b tune_vt13 la_hvt_vt13 point_hvt
xhvt_vt14 source_a source_b tune_vt14 la_hvt_vt14 point_hvt
xhvt_vt15 source_a source_b tune_vt15 la_hvt_vt15 point_hvt
xhvt_vt16 source_a source_b tune_vt16 la_hvt_vt16 point_hvt

* bank lvt_native
.include varactor_bank/lvt_native.sp
.subckt point_lvt_native source_a source_b tune line_a
rline_a source_a line_a 1
rline_b source_b line_b 1
rsource tune control 1k
xr fine control 0 sky130_fd_pr__res_high_po_0p69 L=4.2 mult=1 m=1
xbank 0 line_a line_b fine bank_lvt_native
.ends
xlvt_native_vt02 source_a source_b tune_vt02 la_lvt_native_vt02 point_lvt_native
xlvt_native_vt03 source_a source_b tune_vt03 la_lvt_native_vt03 point_lvt_native
xlvt_native_vt04 source_a source_b tune_vt04 la_lvt_native_vt04 point_lvt_native
xlvt_native_vt05 source_a source_b tune_vt05 la_lvt_native_vt05 point_lvt_native
xlvt_native_vt06 source_a source_b tune_vt06 la_lvt_native_vt06 point_lvt_native
xlvt_native_vt07 source_a source_b tune_vt07 la_lvt_native_vt07 point_lvt_native
xlvt_native_vt08 source_a source_b tune_vt08 la_lvt_native_vt08 point_lvt_native
xlvt_native_vt09 source_a source_b tune_vt09 la_lvt_native_vt09 point_lvt_native
xlvt_native_vt10 source_a source_b tune_vt10 la_lvt_native_vt10 point_lvt_native
xlvt_native_vt11 source_a source_b tune_vt11 la_lvt_native_vt11 point_lvt_native
xlvt_native_vt12 source_a source_b tune_vt12 la_lvt_native_vt12 point_lvt_native
xlvt_native_vt13 source_a source_b tune_vt13 la_lvt_native_vt13 point_lvt_native
xlvt_native_vt14 source_a source_b tune_vt14 la_lvt_native_vt14 point_lvt_native
xlvt_native_vt15 source_a source_b tune_vt15 la_lvt_native_vt15 point_lvt_native
xlvt_native_vt16 source_a source_b tune_vt16 la_lvt_native_vt16 point_lvt_native

* bank hvt_native
.include varactor_bank/hvt_native.sp
.subckt point_hvt_native source_a source_b tune line_a
rline_a source_a line_a 1
rline_b source_b line_b 1
rsource tune control 1k
xr fine control 0 sky130_fd_pr__res_high_po_0p69 L=4.2 mult=1 m=1
xbank 0 line_a line_b fine bank_hvt_native
.ends
xhvt_native_vt02 source_a source_b tune_vt02 la_hvt_native_vt02 point_hvt_native
xhvt_native_vt03 source_a source_b tune_vt03 la_hvt_native_vt03 point_hvt_native
xhvt_native_vt04 source_a source_b tune_vt04 la_hvt_native_vt04 point_hvt_native
xhvt_native_vt05 source_a source_b tune_vt05 la_hvt_native_vt05 point_hvt_native
xhvt_native_vt06 source_a source_b tune_vt06 la_hvt_native_vt06 point_hvt_native
xhvt_native_vt07 source_a source_b tune_vt07 la_hvt_native_vt07 point_hvt_native
xhvt_native_vt08 source_a source_b tune_vt08 la_hvt_native_vt08 point_hvt_native
xhvt_native_vt09 source_a source_b tune_vt09 la_hvt_native_vt09 point_hvt_native
xhvt_native_vt10 source_a source_b tune_vt10 la_hvt_native_vt10 point_hvt_native
xhvt_native_vt11 source_a source_b tune_vt11 la_hvt_native_vt11 point_hvt_native
xhvt_native_vt12 source_a source_b tune_vt12 la_hvt_native_vt12 point_hvt_native
xhvt_native_vt13 source_a source_b tune_vt13 la_hvt_native_vt13 point_hvt_native
xhvt_native_vt14 source_a source_b tune_vt14 la_hvt_native_vt14 point_hvt_native
xhvt_native_vt15 source_a source_b tune_vt15 la_hvt_native_vt15 point_hvt_native
xhvt_native_vt16 source_a source_b tune_vt16 la_hvt_native_vt16 point_hvt_native

* bank hvt_mix
.include varactor_bank/hvt_mix.sp
.subckt point_hvt_mix source_a source_b tune line_a
rline_a source_a line_a 1
rline_b source_b line_b 1
rsource tune control 1k
xr fine control 0 sky130_fd_pr__res_high_po_0p69 L=4.2 mult=1 m=1
xbank 0 line_a line_b fine bank_hvt_mix
.ends
xhvt_mix_vt02 source_a source_b tune_vt02 la_hvt_mix_vt02 point_hvt_mix
xhvt_mix_vt03 source_a source_b tune_vt03 la_hvt_mix_vt03 point_hvt_mix
xhvt_mix_vt04 source_a source_b tune_vt04 la_hvt_mix_vt04 point_hvt_mix
xhvt_mix_vt05 source_a source_b tune_vt05 la_hvt_mix_vt05 point_hvt_mix
xhvt_mix_vt06 source_a source_b tune_vt06 la_hvt_mix_vt06 point_hvt_mix
xhvt_mix_vt07 source_a source_b tune_vt07 la_hvt_mix_vt07 point_hvt_mix
xhvt_mix_vt08 source_a source_b tune_vt08 la_hvt_mix_vt08 point_hvt_mix
xhvt_mix_vt09 source_a source_b tune_vt09 la_hvt_mix_vt09 point_hvt_mix
xhvt_mix_vt10 source_a source_b tune_vt10 la_hvt_mix_vt10 point_hvt_mix
xhvt_mix_vt11 source_a source_b tune_vt11 la_hvt_mix_vt11 point_hvt_mix
xhvt_mix_vt12 source_a source_b tune_vt12 la_hvt_mix_vt12 point_hvt_mix
xhvt_mix_vt13 source_a source_b tune_vt13 la_hvt_mix_vt13 point_hvt_mix
xhvt_mix_vt14 source_a source_b tune_vt14 la_hvt_mix_vt14 point_hvt_mix
xhvt_mix_vt15 source_a source_b tune_vt15 la_hvt_mix_vt15 point_hvt_mix
xhvt_mix_vt16 source_a source_b tune_vt16 la_hvt_mix_vt16 point_hvt_mix

.control
set num_threads=1
set noaskquit
set banks = ( single native_a native_b native_c short_native two_native lvt hvt lvt_native hvt_native hvt_mix )
set points = ( vt02 vt03 vt04 vt05 vt06 vt07 vt08 vt09 vt10 vt11 vt12 vt13 vt14 vt15 vt16 )
save none
save source_a
foreach name $banks
  foreach p $points
    save la_{$name}_{$p}
  end
end

* four whole periods, once the fine nodes have settled through their resistors
tran 1p 12n 10.4n
rusage trantime
linearize
.include varactor_bank_measure.inc
.endc
.end
