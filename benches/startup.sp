startup: whole rtwo from a seeded random kick, with mismatch
.param setting=0
* setting -1 is code 0 at 0.2 V, 0 is the nominal code 4 at 0.8 V, 1 is code 7 at 1.6 V
.param tune_volts={setting<0 ? 0.2 : (setting>0 ? 1.6 : 0.8)} bit0={setting>0?1:0} bit1={setting>0?1:0} bit2={setting>=0?1:0}
.include fixture.sp
.include startup_body.inc
.end
