.subckt core vdd vss vc vr1 vr2 nbias pcas io1g1 io1g2 fbo1 fb1 fbo2 fb2 t1a t1b t2a t2b

* The drawn block: both squarers with their feedback mirrors and Io1 collectors. Each
* squarer's Io1/4 copy (fbo) and its feedback diode (fb) are separate ports, tied at the top
* level, so the loop bench can open either feedback on the extracted core.
Xsq1 vdd vss vc vr1 nbias pcas io1g1 fbo1 fb1 t1a t1b squarer $ Io1 for 2 Io1 in the combiner, tap Vr1
Xsq2 vdd vss vc vr2 nbias pcas io1g2 fbo2 fb2 t2a t2b squarer $ Io2 for the combiner's sink, tap Vr2
.ends
