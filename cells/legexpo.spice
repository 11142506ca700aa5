.subckt legexpo vdd vss vctrl ibias pd iout

* BLOCKS
xbias vdd vss ibias pd nbias pbias pcas pdh pdl bias
xladder vdd vss vctrl pbias nbias pdh pdl t1a t1b t2a t2b vc vr1 vr2 servo servo ladder
xcore vdd vss vc vr1 vr2 nbias pcas io1g1 io1g2 fb1 fb1 fb2 fb2 t1a t1b t2a t2b core $ fbo tied to fb: each squarer's current feedback closed
xcombiner vdd vss io1g1 fb2 iout pbias nbias pcas pdh pdl combiner

* WIRE ESTIMATES BETWEEN BLOCKS
* wire estimate: bias lines run the length of the macro
Cw_nbias nbias vss 30f
Cw_pbias pbias vss 30f
Cw_pcas pcas vss 20f
Cw_pdh pdh vss 20f
Cw_pdl pdl vss 20f
* wire estimate: shifted levels and tails, ladder to core
Cw_vc vc vss 15f
Cw_vr1 vr1 vss 10f
Cw_vr2 vr2 vss 10f
Cw_t1a t1a vss 10f
Cw_t1b t1b vss 10f
Cw_t2a t2a vss 10f
Cw_t2b t2b vss 10f
* wire estimate: core to combiner
Cw_io1g1 io1g1 vss 10f
Cw_fb2 fb2 vss 10f
* wire estimate: pins
Cw_vctrl vctrl vss 10f
Cw_iout iout vss 10f
.ends
