* REFERENCE AND LOAD FOR THE BENCHES

* 1 uA into ibias from a PMOS mirror on vdd. The diode branch runs from its own supply,
* so the supply figures count only the copy, which stops when ibias opens.
.subckt reference vdd ibias
Vsupply supply 0 {vdd}
Iref diode 0 1u
XMd diode diode supply supply sky130_fd_pr__pfet_01v8 W=16 L=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMo ibias diode vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
.ends

* 1 uA into ibias from a PMOS mirror whose diode and copy both sit on vdd, for the benches that
* move vdd: ibias then holds still against the ripple, as it does from a reference on the same
* supply. The reference above keeps its diode on a constant supply, so its ibias would follow
* the ripple through the copy's Vsg (design review of the plan, row 39).
.subckt supply_reference vdd ibias
Iref diode 0 1u
XMd diode diode vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMo ibias diode vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
.ends

* next stage: diode-connected nfet mirror input
.subckt load iout vss
XMl iout iout vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends

* WIRING OF THE MACRO
* Estimates of the wires between the blocks and to the pins, until the top level is drawn. They
* sit outside every drawn cell, because LVS refuses ideal elements in the schematic it matches,
* and reach the macro's inner nets by their hierarchical names (xdut.nbias).
.subckt legexpo_wires vss nbias pbias pcas pdh pdl threshold vc vr1 vr2 t1a t1b t2a t2b io1g1 io1g2 fb2 pin nin vctrl iout servo_zero
* bias lines run the length of the macro
Cw_nbias nbias vss 30f
Cw_pbias pbias vss 30f
Cw_pcas pcas vss 20f
Cw_pdh pdh vss 20f
Cw_pdl pdl vss 20f
* the reference diode's node, bias to the wake-up window beside it
Cw_threshold threshold vss 10f
* shifted levels and tails, ladder to core
Cw_vc vc vss 15f
Cw_vr1 vr1 vss 10f
Cw_vr2 vr2 vss 10f
Cw_t1a t1a vss 10f
Cw_t1b t1b vss 10f
Cw_t2a t2a vss 10f
Cw_t2b t2b vss 10f
* core to combiner, and the collector gates on to their presets beside the bias
Cw_io1g1 io1g1 vss 40f
Cw_io1g2 io1g2 vss 30f
Cw_fb2 fb2 vss 10f
Cw_pin pin vss 10f
Cw_nin nin vss 10f
* the servo's zero node, ladder to its power-down reset in the window beside the bias
Cw_servo_zero servo_zero vss 20f
* pins
Cw_vctrl vctrl vss 10f
Cw_iout iout vss 10f
.ends

* the macro as its user drives it: vctrl through 10 kohm, pd through 1 kohm, reference on ibias
.subckt converter vdd drive pdrive iout
Rdrive drive vctrl 10k
Rpd pdrive pd 1k
xref vdd ibias reference
xdut vdd 0 vctrl ibias pd iout legexpo
xwires 0 xdut.nbias xdut.pbias xdut.pcas xdut.pdh xdut.pdl xdut.threshold xdut.vc xdut.vr1 xdut.vr2 xdut.t1a xdut.t1b xdut.t2a xdut.t2b
+ xdut.io1g1 xdut.io1g2 xdut.fb2 xdut.pin xdut.nin vctrl iout xdut.servo_zero legexpo_wires
.ends

* the macro on a moving supply: as the converter, with ibias from the mirror on vdd
.subckt supply_converter vdd drive pdrive iout
Rdrive drive vctrl 10k
Rpd pdrive pd 1k
xref vdd ibias supply_reference
xdut vdd 0 vctrl ibias pd iout legexpo
xwires 0 xdut.nbias xdut.pbias xdut.pcas xdut.pdh xdut.pdl xdut.threshold xdut.vc xdut.vr1 xdut.vr2 xdut.t1a xdut.t1b xdut.t2a xdut.t2b
+ xdut.io1g1 xdut.io1g2 xdut.fb2 xdut.pin xdut.nin vctrl iout xdut.servo_zero legexpo_wires
.ends
