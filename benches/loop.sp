squarer current-feedback loop gain over the control range
Vdd vdd 0 {vdd}

* BIAS
Inbias vdd nbias 1u
XNB nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58
Ipcas pcas 0 1u
XPB pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58

* INPUT LEVEL
* The ladder servo holds the lower tail at 0.2 V, modelled here by a limited high-gain source.
Vdiff diff 0 0
Bcm vref 0 V = 1.2 + 0.6*tanh(100*(0.2 - min(v(taila), v(tailb))))
Ein vin vref diff 0 1

Xdut vdd 0 vin vref nbias pcas io1g fbo fb taila tailb squarer

* LOOP BREAK
* fbo is held at the fb voltage and its current is copied into fb, so the loop stays closed
* at DC while the test current measures the return ratio.
Ehold hold 0 fb 0 1
Vfbo fbo hold 0
Fclose 0 fb Vfbo 1
Itest 0 fb 0

.control
dc Vdiff -0.42 0.42 0.01
alter Itest dc = 20n
dc Vdiff -0.42 0.42 0.01
let response = dc2.i(vfbo) - dc1.i(vfbo)
let gain = response / (response + 20n)
let gain_max = vecmax(gain)
meas dc zero_gain find gain at=0
echo "gain_max = $&gain_max"
echo "gain_at_zero = $&zero_gain"
.endc
.end
