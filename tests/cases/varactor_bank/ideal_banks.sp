ideal series r-c banks in place of the candidate fine banks
.param vdd=1.8 freq=2.5g
.param w0={2 * 3.14159265358979 * freq}

* Each point's bank is a series R-C of c fF and quality q at 2.5 GHz on each conductor.
blevel level 0 v = 0.754 + 0.30 * ({vdd} - 1.8) + 0.67m * (temper - 27)
bswing swing 0 v = 0.572 + 1.0 * ({vdd} - 1.8) - 1.16m * (temper - 27)
vphase phase 0 sin(0 1 {freq})
bsource_a source_a 0 v = v(level) + v(swing) * v(phase)
bsource_b source_b 0 v = v(level) - v(swing) * v(phase)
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

.csparam gate_area_single = 195
.subckt bank_single vss line_a line_b fine c=100 q=10
rseries_a line_a node_a {1 / (q * w0 * c * 1e-15)}
cseries_a node_a fine {c * 1e-15}
rseries_b line_b node_b {1 / (q * w0 * c * 1e-15)}
cseries_b node_b fine {c * 1e-15}
.ends
.subckt point_single source_a source_b tune line_a c=100 q=10
rline_a source_a line_a 1
rline_b source_b line_b 1
rsource tune control 1k
rslice fine control 2.5k
xbank 0 line_a line_b fine bank_single c={c} q={q}
.ends
xsingle_vt02 source_a source_b tune_vt02 la_single_vt02 point_single c=500 q=40
xsingle_vt03 source_a source_b tune_vt03 la_single_vt03 point_single c=480 q=42
xsingle_vt04 source_a source_b tune_vt04 la_single_vt04 point_single c=460 q=44
xsingle_vt05 source_a source_b tune_vt05 la_single_vt05 point_single c=440 q=46
xsingle_vt06 source_a source_b tune_vt06 la_single_vt06 point_single c=420 q=48
xsingle_vt07 source_a source_b tune_vt07 la_single_vt07 point_single c=400 q=50
xsingle_vt08 source_a source_b tune_vt08 la_single_vt08 point_single c=380 q=52
xsingle_vt09 source_a source_b tune_vt09 la_single_vt09 point_single c=360 q=54
xsingle_vt10 source_a source_b tune_vt10 la_single_vt10 point_single c=340 q=56
xsingle_vt11 source_a source_b tune_vt11 la_single_vt11 point_single c=320 q=58
xsingle_vt12 source_a source_b tune_vt12 la_single_vt12 point_single c=300 q=60
xsingle_vt13 source_a source_b tune_vt13 la_single_vt13 point_single c=280 q=62
xsingle_vt14 source_a source_b tune_vt14 la_single_vt14 point_single c=260 q=64
xsingle_vt15 source_a source_b tune_vt15 la_single_vt15 point_single c=240 q=66
xsingle_vt16 source_a source_b tune_vt16 la_single_vt16 point_single c=220 q=68

.csparam gate_area_steep = 50
.subckt bank_steep vss line_a line_b fine c=100 q=10
rseries_a line_a node_a {1 / (q * w0 * c * 1e-15)}
cseries_a node_a fine {c * 1e-15}
rseries_b line_b node_b {1 / (q * w0 * c * 1e-15)}
cseries_b node_b fine {c * 1e-15}
.ends
.subckt point_steep source_a source_b tune line_a c=100 q=10
rline_a source_a line_a 1
rline_b source_b line_b 1
rsource tune control 1k
rslice fine control 2.5k
xbank 0 line_a line_b fine bank_steep c={c} q={q}
.ends
xsteep_vt02 source_a source_b tune_vt02 la_steep_vt02 point_steep c=420 q=8
xsteep_vt03 source_a source_b tune_vt03 la_steep_vt03 point_steep c=390 q=9
xsteep_vt04 source_a source_b tune_vt04 la_steep_vt04 point_steep c=360 q=10
xsteep_vt05 source_a source_b tune_vt05 la_steep_vt05 point_steep c=330 q=11
xsteep_vt06 source_a source_b tune_vt06 la_steep_vt06 point_steep c=300 q=12
xsteep_vt07 source_a source_b tune_vt07 la_steep_vt07 point_steep c=270 q=13
xsteep_vt08 source_a source_b tune_vt08 la_steep_vt08 point_steep c=260 q=14
xsteep_vt09 source_a source_b tune_vt09 la_steep_vt09 point_steep c=250 q=15
xsteep_vt10 source_a source_b tune_vt10 la_steep_vt10 point_steep c=240 q=16
xsteep_vt11 source_a source_b tune_vt11 la_steep_vt11 point_steep c=230 q=17
xsteep_vt12 source_a source_b tune_vt12 la_steep_vt12 point_steep c=220 q=18
xsteep_vt13 source_a source_b tune_vt13 la_steep_vt13 point_steep c=210 q=19
xsteep_vt14 source_a source_b tune_vt14 la_steep_vt14 point_steep c=200 q=20
xsteep_vt15 source_a source_b tune_vt15 la_steep_vt15 point_steep c=190 q=21
xsteep_vt16 source_a source_b tune_vt16 la_steep_vt16 point_steep c=180 q=22

.control
set num_threads=1
set noaskquit
set banks = ( single steep )
set points = ( vt02 vt03 vt04 vt05 vt06 vt07 vt08 vt09 vt10 vt11 vt12 vt13 vt14 vt15 vt16 )
save none
save source_a
foreach name $banks
  foreach p $points
    save la_{$name}_{$p}
  end
end
tran 1p 12n 10.4n
rusage trantime
linearize
.include ../../../benches/varactor_bank_measure.inc
.endc
.end
