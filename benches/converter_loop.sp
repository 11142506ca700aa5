legexpo squarer current-feedback loop gain inside the converter
.include cells/core.spice
.include benches/fixture.spice

* CONVERTER WITH BOTH SQUARER LOOPS BROKEN AT FBO AND FB
* Wired as the macro, with the servo closed. The wire estimates are left out, because a DC
* run does not see them.
.subckt opened vdd drive fbo1 fb1 fbo2 fb2 iout
xref vdd ibias reference
Vpd pd 0 0
Rdrive drive vctrl 10k
xbias vdd 0 ibias pd nbias pbias pcas pdh pdl threshold bias
xladder vdd 0 vctrl pbias nbias pdh pdl t1a t1b t2a t2b vc vr1 vr2 servo servo replica replica servo_zero ladder
xcore vdd 0 vc vr1 vr2 nbias pcas io1g1 io1g2 fbo1 fb1 fbo2 fb2 t1a t1b t2a t2b pin nin core
xcombiner vdd 0 io1g1 fb2 pin nin iout nbias pcas pdh pdl combiner
.ends

Vdd vdd 0 {vdd}
Vdrive drive 0 0.6
xdut vdd drive fbo1 fb1 fbo2 fb2 iout opened
xload iout 0 load

* LOOP BREAKS
* Each fbo is held at its fb voltage and its current copied into fb, so both loops stay
* closed at DC while a test current into fb measures the return ratio.
Ehold1 hold1 0 fb1 0 1
Vfbo1 fbo1 hold1 0
Fclose1 0 fb1 Vfbo1 1
Itest1 0 fb1 0
Ehold2 hold2 0 fb2 0 1
Vfbo2 fbo2 hold2 0
Fclose2 0 fb2 Vfbo2 1
Itest2 0 fb2 0

.control
* SWEEPS
* One squarer is driven at a time, because the servo couples the two through the common
* level of the taps and a joint test current would count that coupling in both gains. The
* 80 mV step keeps both ends, where the gain is largest, and gives the 40 mV step's figures.
dc Vdrive 0.28 0.92 0.08
alter Itest1 dc = 20n
dc Vdrive 0.28 0.92 0.08
alter Itest1 dc = 0
alter Itest2 dc = 20n
dc Vdrive 0.28 0.92 0.08

* RETURN RATIOS
let response1 = dc2.i(vfbo1) - dc1.i(vfbo1)
let response2 = dc3.i(vfbo2) - dc1.i(vfbo2)
let gain1 = response1 / (response1 + 20n)
let gain2 = response2 / (response2 + 20n)
let gain_max_1 = vecmax(gain1)
let gain_max_2 = vecmax(gain2)
let gain_max = max(gain_max_1, gain_max_2)
let gain_min = min(vecmin(gain1), vecmin(gain2))
echo "gain_min = $&gain_min"

* A loop that does not answer the test current leaves a small gain that would pass, so
* the figure is printed only when both squarers respond at every control level.
if gain_min > 0.1
  echo "gain_max = $&gain_max"
  echo "gain_max_1 = $&gain_max_1"
  echo "gain_max_2 = $&gain_max_2"
else
  echo "loop probe: no response from a squarer, gain_max not printed"
end
print dc1.v(drive) gain1 gain2
.endc
.end
