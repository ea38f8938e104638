varactor slice channel loss, quasi-static against bsim4 nqs

* Each setting has three copies of the slice: qs_ as the kit models it, nqs_ with acnqsmod = 1 and
* swing_ with trnqsmod = 1 on all ten MOSFETs, set by alter before the first analysis. An .ac at
* 2.5 GHz reads the channel loss as the nqs_ copy's line conductance less the qs_ copy's, and a
* transient at the line's swing then reads the swing_ copy against the qs_ copy.
* BSIM4's transient charge-deficit model drops the gate's depletion charge, so the swing_ copies
* read up to a few hundredths of a mS low and go below zero where no channel forms. Their figures
* are the large-signal indication only and gate nothing.
.param freq=2.5g

* line drive
* Level and swing are the fits that varactor_bank uses for the line on the extracted core. Both are
* B sources because a .param cannot read the temperature. The ac sources are 0 V in the transient.
* A positive start_level replaces the level, for the quiescent line of a start-up run.
.param start_level=0
blevel level 0 v = {start_level} > 0 ? {start_level} : 0.754 + 0.30 * ({vdd} - 1.8) + 0.67m * (temper - 27)
bswing swing 0 v = 0.572 + 1.0 * ({vdd} - 1.8) - 1.16m * (temper - 27)
vphase phase 0 sin(0 1 {freq})
bsource_a wave_a 0 v = v(level) + v(swing) * v(phase)
bsource_b wave_b 0 v = v(level) - v(swing) * v(phase)
vac_a source_a wave_a dc 0 ac 1
vac_b source_b wave_b dc 0 ac 1 180

* controls
vtune02 tune02 0 dc 0.2
vtune08 tune08 0 dc 0.8
vtune16 tune16 0 dc 1.6
vlow low 0 dc 0
vhigh high 0 dc {vdd}

.subckt point source_a source_b tune bus0 bus1 bus2 line_a line_b
rline_a source_a line_a 1
rline_b source_b line_b 1
rtune tune control 1k
rbus0 bus0 cbus0 1k
rbus1 bus1 cbus1 1k
rbus2 bus2 cbus2 1k
xdut 0 line_a line_b control cbus0 cbus1 cbus2 varactor_slice
.ends

* settings
xqs_vt02 source_a source_b tune02 low low high la_qs_vt02 lb_qs_vt02 point
xnqs_vt02 source_a source_b tune02 low low high la_nqs_vt02 lb_nqs_vt02 point
xswing_vt02 source_a source_b tune02 low low high la_swing_vt02 lb_swing_vt02 point
xqs_vt08 source_a source_b tune08 low low high la_qs_vt08 lb_qs_vt08 point
xnqs_vt08 source_a source_b tune08 low low high la_nqs_vt08 lb_nqs_vt08 point
xswing_vt08 source_a source_b tune08 low low high la_swing_vt08 lb_swing_vt08 point
xqs_vt16 source_a source_b tune16 low low high la_qs_vt16 lb_qs_vt16 point
xnqs_vt16 source_a source_b tune16 low low high la_nqs_vt16 lb_nqs_vt16 point
xswing_vt16 source_a source_b tune16 low low high la_swing_vt16 lb_swing_vt16 point
xqs_code0_vt02 source_a source_b tune02 low low low la_qs_code0_vt02 lb_qs_code0_vt02 point
xnqs_code0_vt02 source_a source_b tune02 low low low la_nqs_code0_vt02 lb_nqs_code0_vt02 point
xswing_code0_vt02 source_a source_b tune02 low low low la_swing_code0_vt02 lb_swing_code0_vt02 point
xqs_code7_vt16 source_a source_b tune16 high high high la_qs_code7_vt16 lb_qs_code7_vt16 point
xnqs_code7_vt16 source_a source_b tune16 high high high la_nqs_code7_vt16 lb_nqs_code7_vt16 point
xswing_code7_vt16 source_a source_b tune16 high high high la_swing_code7_vt16 lb_swing_code7_vt16 point

.control
set noaskquit
set settings = ( vt02 vt08 vt16 code0_vt02 code7_vt16 )

* nqs selectors
* The alters must come before the first analysis: BSIM4 adds its charge node at set-up, and a
* later alter or a reset leaves the device quasi-static.
foreach setting $settings
  foreach m 1 2 3 4 5 6 7 8 9 10
    set model = sky130_fd_pr__nfet_01v8
    if $m > 8
      set model = sky130_fd_pr__nfet_03v3_nvt
    end
    alter @m.xnqs_{$setting}.xdut.xm{$m}.m{$model}[acnqsmod]=1
    alter @m.xswing_{$setting}.xdut.xm{$m}.m{$model}[trnqsmod]=1
  end
end

* read every selector back
let ac_qs = 0
let tr_qs = 0
let ac_nqs = 1
let tr_nqs = 0
let ac_swing = 0
let tr_swing = 1
let wrong = 0
foreach setting $settings
  foreach m 1 2 3 4 5 6 7 8 9 10
    set model = sky130_fd_pr__nfet_01v8
    if $m > 8
      set model = sky130_fd_pr__nfet_03v3_nvt
    end
    foreach copy qs nqs swing
      let ac_mode = -1
      let ac_mode = @m.x{$copy}_{$setting}.xdut.xm{$m}.m{$model}[acnqsmod]
      let tr_mode = -1
      let tr_mode = @m.x{$copy}_{$setting}.xdut.xm{$m}.m{$model}[trnqsmod]
      let wrong = wrong + (ac_mode ne ac_{$copy}) + (tr_mode ne tr_{$copy})
    end
  end
end
if wrong > 0
  echo "varactor_channel: $&wrong selectors do not read as set"
  quit 1
end

save none
save source_a source_b
foreach setting $settings
  foreach copy qs nqs swing
    save la_{$copy}_{$setting} lb_{$copy}_{$setting}
  end
end

* small signal at the line's level
ac lin 1 2.5g 2.5g

* four whole periods at the line's swing, once the fine node has settled through its resistor
tran 1p 12n 10.4n
linearize

.include varactor_channel_measure.inc
.endc
.end
