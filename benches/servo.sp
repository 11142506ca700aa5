legexpo input-level servo loop gain
.include cells/core.spice
.include benches/fixture.spice

* CONVERTER WITH THE SERVO LOOP BROKEN AT SOUT AND SIN
* Wired as the macro, with the converter's wire estimates.
.subckt opened vdd drive sout sin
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

Vdd vdd 0 {vdd}
Vdrive drive 0 0.3

* TIAN PROBE
* Both injections of Tian's method run on two copies of the converter that share one
* operating point, so a single AC run per control level gives both ratios. Vprobe closes
* the loop at DC in each copy.
xvoltage vdd drive sout_v sin_v opened
Vprobe_v sin_v sout_v dc 0 ac 1
xcurrent vdd drive sout_i sin_i opened
Vprobe_i sin_i sout_i dc 0 ac 0
Iprobe_i 0 sin_i dc 0 ac 1

.control
* 0.3 V: the loop must cross unity here, or the run fails
alter Vdrive dc = 0.3
ac dec 40 10 100meg
let voltage_ratio = -v(sout_v) / v(sin_v)
let forward = -i(Vprobe_i)
let current_ratio = -forward / (forward + 1)
let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let dc_gain_0p3 = real(loop[0])
echo "dc_gain_0p3 = $&dc_gain_0p3"
meas ac ugf_0p3_hz when loop_db=0 fall=1
meas ac phase_0p3 find loop_deg at=ugf_0p3_hz
let pm_0p3_deg = 180 + phase_0p3
echo "pm_0p3_deg = $&pm_0p3_deg"
set worst = "$&pm_0p3_deg"

* 0.6 V
alter Vdrive dc = 0.6
ac dec 40 10 100meg
let voltage_ratio = -v(sout_v) / v(sin_v)
let forward = -i(Vprobe_i)
let current_ratio = -forward / (forward + 1)
let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let dc_gain_0p6 = real(loop[0])
echo "dc_gain_0p6 = $&dc_gain_0p6"
if dc_gain_0p6 > 1
  meas ac ugf_0p6_hz when loop_db=0 fall=1
  meas ac phase_0p6 find loop_deg at=ugf_0p6_hz
  let pm_0p6_deg = 180 + phase_0p6
  echo "pm_0p6_deg = $&pm_0p6_deg"
  if pm_0p6_deg < $worst
    set worst = "$&pm_0p6_deg"
  end
else
  echo "servo does not regulate at 0.6 V"
end

* 0.9 V
alter Vdrive dc = 0.9
ac dec 40 10 100meg
let voltage_ratio = -v(sout_v) / v(sin_v)
let forward = -i(Vprobe_i)
let current_ratio = -forward / (forward + 1)
let loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let dc_gain_0p9 = real(loop[0])
echo "dc_gain_0p9 = $&dc_gain_0p9"
if dc_gain_0p9 > 1
  meas ac ugf_0p9_hz when loop_db=0 fall=1
  meas ac phase_0p9 find loop_deg at=ugf_0p9_hz
  let pm_0p9_deg = 180 + phase_0p9
  echo "pm_0p9_deg = $&pm_0p9_deg"
  if pm_0p9_deg < $worst
    set worst = "$&pm_0p9_deg"
  end
else
  echo "servo does not regulate at 0.9 V"
end

echo "phase_margin_deg = $worst"
.endc
.end
