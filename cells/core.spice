.subckt core vdd vss vc vr1 vr2 nbias pcas io1g1 io1g2 fbo1 fb1 fbo2 fb2 t1a t1b t2a t2b pin nin

* The drawn block: both squarers with their feedback mirrors and Io1 collectors, and the
* combiner's copies of Io1 and Io2, which sit in the collector's and the feedback diode's
* common-centroid rows. Each squarer's Io1 copy (fbo) and its feedback diode (fb) are separate
* ports, tied at the top level, so the loop bench can open either feedback on the extracted core.
Xsq1 vdd vss vc vr1 nbias pcas io1g1 fbo1 fb1 t1a t1b squarer $ Io1 for 2 Io1 in the combiner, tap Vr1
Xsq2 vdd vss vc vr2 nbias pcas io1g2 fbo2 fb2 t2a t2b squarer $ Io2 for the combiner's sink, tap Vr2

* 2 IO1 TO THE COMBINER
* Eight collector units of squarer 1 on pin, which the combiner's cascodes hold at the
* collector's inner node. At the low end 1% of copy error moves Iout by about 0.9 dB, so they
* share the collector's array and its centroid.
XO1A pin io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ collector unit, eight make 2 Io1
XO1B pin io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ second finger
XO2A pin io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ collector unit
XO2B pin io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ second finger
XO3A pin io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ collector unit
XO3B pin io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ second finger
XO4A pin io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ collector unit
XO4B pin io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ second finger
XO5A pin io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ collector unit
XO5B pin io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ second finger
XO6A pin io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ collector unit
XO6B pin io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ second finger
XO7A pin io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ collector unit
XO7B pin io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ second finger
XO8A pin io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ collector unit
XO8B pin io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ second finger

* IO2 TO THE COMBINER
* Twenty feedback-diode units of squarer 2 on nin, which the combiner's cascodes hold at fb2,
* interleaved with the diode in its rows.
XN1 nin fb2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ feedback-diode unit, twenty against the diode's twenty copy Io2
XN2 nin fb2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XN3 nin fb2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XN4 nin fb2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XN5 nin fb2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XN6 nin fb2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XN7 nin fb2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XN8 nin fb2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XN9 nin fb2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XN10 nin fb2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XN11 nin fb2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XN12 nin fb2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XN13 nin fb2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XN14 nin fb2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XN15 nin fb2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XN16 nin fb2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XN17 nin fb2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XN18 nin fb2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XN19 nin fb2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XN20 nin fb2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
.ends
