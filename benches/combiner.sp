combiner copy error over the control range, on the macro's blocks
.include cells/core.spice
.include benches/fixture.spice

* MACRO WITH THE COPY CURRENTS ON 0 V SOURCES
* The blocks are wired as the macro, with a 0 V source in every net that carries a copy. Io1 is
* read on fbo1 to fb1, the core's 1:1 copy of the collector, and Io2 on fbo2 to fb2, the current
* of the diode that the Io2 units copy. The extraction renumbers the devices inside each block,
* so only currents between blocks are read.
Vdd vdd 0 {vdd}
Vdrive drive 0 0.3
Rdrive drive vctrl 10k
xref vdd ibias reference
Vpd pd 0 0
xbias vdd 0 ibias pd nbias pbias pcas pdh pdl threshold bias
xladder vdd 0 vctrl pbias nbias pdh pdl t1a t1b t2a t2b vc vr1 vr2 servo servo replica replica servo_zero ladder
xcore vdd 0 vc vr1 vr2 nbias pcas io1g1 io1g2 fbo1 fb1 fbo2 fb2 t1a t1b t2a t2b pin_core nin_core core
Vio1 fbo1 fb1 0
Vio2 fbo2 fb2 0
Vpin pin_core pin 0
Vnin nin nin_core 0
xcombiner vdd 0 io1g1 fb2 pin nin iout_block nbias pcas pdh pdl combiner
Vout iout_block iout 0
xwires 0 nbias pbias pcas pdh pdl threshold vc vr1 vr2 t1a t1b t2a t2b io1g1 io1g2 fb2 pin nin vctrl iout servo_zero legexpo_wires
xload iout 0 load

.control
save v(vctrl) v(iout) v(nin) v(fb2) i(Vio1) i(Vio2) i(Vpin) i(Vnin) i(Vout)
* 5% of the range below it and 10% above
dc Vdrive 0.27 0.96 0.01

let io1 = i(Vio1)
let io2 = i(Vio2)
let perr = abs(i(Vpin)/(2*io1) - 1)*100
let nerr = abs(i(Vnin)/io2 - 1)*100
let oerr = abs(i(Vout)/(2*io1 - io2) - 1)*100
let dn = v(nin) - v(fb2)
meas dc ratio_p_err_pct max perr
meas dc ratio_n_err_pct max nerr
meas dc iout_err_pct max oerr
meas dc iout_err_range_pct max oerr from=0.3 to=0.9
meas dc iout_min_v min v(iout)
meas dc iout_max_v max v(iout)
meas dc sink_drain_offset_max_v max dn
meas dc sink_drain_offset_min_v min dn
.endc
.end
