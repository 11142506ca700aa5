legexpo low-end clamp holding: servo loop through the clamp and a load step on vc
.include cells/core.spice
.include benches/fixture.spice

* CONVERTER WITH THE SERVO LOOP BROKEN AT SOUT AND SIN
* Wired as the macro, with the converter's wire estimates.
.subckt opened vdd drive sout sin vc
xref vdd ibias reference
Vpd pd 0 0
Rdrive drive vctrl 10k
xbias vdd 0 ibias pd nbias pbias pcas pdh pdl threshold bias
xladder vdd 0 vctrl pbias nbias pdh pdl t1a t1b t2a t2b vc vr1 vr2 sout sin replica replica servo_zero ladder
xcore vdd 0 vc vr1 vr2 nbias pcas io1g1 io1g2 fb1 fb1 fb2 fb2 t1a t1b t2a t2b pin nin core
xcombiner vdd 0 io1g1 fb2 pin nin iout nbias pcas pdh pdl combiner
xwires 0 nbias pbias pcas pdh pdl threshold vc vr1 vr2 t1a t1b t2a t2b io1g1 io1g2 fb2 pin nin vctrl iout servo_zero legexpo_wires
xload iout 0 load
.ends

* both control levels sit below the clamp tap's image at every corner
Vdd vdd 0 {vdd}
Vdrive drive 0 0

* TIAN PROBE
xvoltage vdd drive sout_v sin_v vc_v opened
Vprobe_v sin_v sout_v dc 0 ac 1
xcurrent vdd drive sout_i sin_i vc_i opened
Vprobe_i sin_i sout_i dc 0 ac 0
Iprobe_i 0 sin_i dc 0 ac 1

* LOAD STEP
* The closed copy takes 20 nA out of vc at 10 us, which the clamp has to supply.
xstep vdd drive servo_step servo_step vc_step opened
Istep vc_step 0 dc 0 pulse(0 20n 10u 100n 100n 1 2)

.options method=gear

.control
foreach level 0 0.15
  alter Vdrive dc = $level
  ac dec 40 10 100meg
  let voltage_ratio = -v(sout_v) / v(sin_v)
  let forward = -i(Vprobe_i)
  let current_ratio = -forward / (forward + 1)
  let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
  let loop_real = real(loop)
  let loop_imaginary = imag(loop)
  wrdata clamp_loop_{$level}.txt loop_real loop_imaginary
  tran 20n 40u
  wrdata clamp_step_{$level}.txt v(vc_step) v(xstep.vctrl)
end
.endc
.end
