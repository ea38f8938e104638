startup_channel: whole rtwo from a seeded random kick, with mismatch and a channel allowance on the line
.param setting=-1
* setting -1 is code 0 at 0.2 V, 0 is the nominal code 4 at 0.8 V, 1 is code 7 at 1.6 V
.param tune_volts={setting<0 ? 0.2 : (setting>0 ? 1.6 : 0.8)} bit0={setting>0?1:0} bit1={setting>0?1:0} bit2={setting>=0?1:0}
.include fixture.sp

* channel allowance
* A bench-only shunt for the channel loss that the kit's quasi-static models leave out, and no
* part of the IP. channel_ms is varactor_channel's small-signal channel conductance a conductor at
* ss_hot, code 0 and 0.2 V, read at the quiescent line level of the start (0.842 V over the first
* ns of the code-0 start-ups at ss_hot): signoff sim signoff/rtwo.toml varactor_channel --corner
* ss_hot --at start_level=0.842, schematic of varactor_slice. Half of it between a slice's two line
* nodes loads each node with the whole figure against the differential ground.
.param channel_ms=0.684
gchannel0 xdut.l0 xdut.l32 xdut.l0 xdut.l32 {channel_ms*0.5m}
gchannel4 xdut.l4 xdut.l36 xdut.l4 xdut.l36 {channel_ms*0.5m}
gchannel8 xdut.l8 xdut.l40 xdut.l8 xdut.l40 {channel_ms*0.5m}
gchannel12 xdut.l12 xdut.l44 xdut.l12 xdut.l44 {channel_ms*0.5m}
gchannel16 xdut.l16 xdut.l48 xdut.l16 xdut.l48 {channel_ms*0.5m}
gchannel20 xdut.l20 xdut.l52 xdut.l20 xdut.l52 {channel_ms*0.5m}
gchannel24 xdut.l24 xdut.l56 xdut.l24 xdut.l56 {channel_ms*0.5m}
gchannel28 xdut.l28 xdut.l60 xdut.l28 xdut.l60 {channel_ms*0.5m}

.include startup_body.inc
.end
