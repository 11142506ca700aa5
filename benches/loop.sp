core current-feedback loop gain of both squarers over the control range
.include cells/core.spice
Vdd vdd 0 {vdd}

* BIAS
Inbias vdd nbias 1u
XNB nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
Ipcas pcas 0 1u
XPB pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* INPUT LEVEL
* The ladder's servo holds the lowest of the four tails near 0.2 V, modelled here by a
* limited high-gain source on vr1. Vr2 sits the typical tap separation (0.234 V) above it,
* and vc - vr1 runs from -0.2 to 0.45 V, so squarer 1 sees -0.2 to 0.45 V and squarer 2
* -0.43 to 0.22 V: the control range of 0.3 to 0.9 V with 20 mV to spare at each end.
Vdiff diff 0 0
Bcm vr1 0 V = 1.2 + 0.6*tanh(100*(0.2 - min(min(v(t1a), v(t1b)), min(v(t2a), v(t2b)))))
Vtaps vr2 vr1 0.234
Ein vc vr1 diff 0 1

Xdut vdd 0 vc vr1 vr2 nbias pcas io1g1 io1g2 fbo1 fb1 fbo2 fb2 t1a t1b t2a t2b pin nin core

* COMBINER'S COPIES
* The 2 Io1 and Io2 units feed nothing back; their drains sit where the combiner's cascodes
* hold them, near the collector's inner node and the feedback diode.
Vpin pin 0 {vdd - 0.3}
Vnin nin 0 0.6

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
dc Vdiff -0.2 0.45 0.01
alter Itest1 dc = 20n
alter Itest2 dc = 20n
dc Vdiff -0.2 0.45 0.01
let response1 = dc2.i(vfbo1) - dc1.i(vfbo1)
let response2 = dc2.i(vfbo2) - dc1.i(vfbo2)
let gain1 = response1 / (response1 + 20n)
let gain2 = response2 / (response2 + 20n)
let gain_max_1 = vecmax(gain1)
let gain_max_2 = vecmax(gain2)
let gain_max = max(gain_max_1, gain_max_2)
meas dc gain_at_zero_1 find gain1 at=0
echo "gain_max = $&gain_max"
echo "gain_max_1 = $&gain_max_1"
echo "gain_max_2 = $&gain_max_2"
echo "gain_at_zero_1 = $&gain_at_zero_1"
.endc
.end
