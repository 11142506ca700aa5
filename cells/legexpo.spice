.subckt legexpo vdd vss vctrl ibias pd iout

* BLOCKS
* The wiring between the blocks is estimated in the fixture's legexpo_wires until the top level is
* drawn; it is placed beside the macro by the benches, because a drawn block's schematic holds
* no ideal elements.
xbias vdd vss ibias pd nbias pbias pcas pdh pdl threshold bias
xladder vdd vss vctrl pbias nbias pdh pdl t1a t1b t2a t2b vc vr1 vr2 servo servo replica replica servo_zero ladder $ replica tap tied to the copy's sources: the string regulator's loop closed
xcore vdd vss vc vr1 vr2 nbias pcas io1g1 io1g2 fb1 fb1 fb2 fb2 t1a t1b t2a t2b pin nin core $ fbo tied to fb: each squarer's current feedback closed
xcombiner vdd vss io1g1 fb2 pin nin iout nbias pcas pdh pdl combiner
xwindow vdd vss threshold pbias pdh io1g1 io1g2 servo_zero window $ the wake-up window and the power-down presets beside the bias, last so the other blocks' mismatch samples keep their draw
.ends
