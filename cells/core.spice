.subckt core vdd vss vc vr1 vr2 nbias pcas io1g1 io1g2 fb1 fb2 t1a t1b t2a t2b

* SQUARERS
Xsq1 vdd vss vc vr1 nbias pcas io1g1 fb1 fb1 t1a t1b squarer
Xsq2 vdd vss vc vr2 nbias pcas io1g2 fb2 fb2 t2a t2b squarer

* WIRE ESTIMATES
* wire estimate: control and bias lines cross both squarers
Cw_vc vc vss 8f
Cw_nbias nbias vss 8f
Cw_pcas pcas vss 8f
* wire estimate: taps and tails, one squarer each
Cw_vr1 vr1 vss 4f
Cw_vr2 vr2 vss 4f
Cw_t1a t1a vss 4f
Cw_t1b t1b vss 4f
Cw_t2a t2a vss 4f
Cw_t2b t2b vss 4f
* wire estimate: collector gates and feedback diodes
Cw_io1g1 io1g1 vss 5f
Cw_io1g2 io1g2 vss 5f
Cw_fb1 fb1 vss 4f
Cw_fb2 fb2 vss 5f
.ends
