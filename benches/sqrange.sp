squarer square-law range with the feedback loop closed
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

* The squarer supply is measured on its own, and Io1 is read from the fbo copy, which
* carries the whole Io1.
Vsupply vdd vsquarer 0
Xdut vsquarer 0 vin vref nbias pcas io1g fbo fb taila tailb squarer
Vloop fbo fb 0

.control
dc Vdiff -0.5 0.5 0.005
let vin_diff = v(diff)
let io1 = i(vloop)

* LEAST SQUARES OVER |VIN| <= 0.42 V
let window = abs(vin_diff) le 0.4201
let u = vin_diff*vin_diff
let s0 = mean(window)
let s1 = mean(window*u)
let s2 = mean(window*u*u)
let t0 = mean(window*io1)
let t1 = mean(window*u*io1)
let c = (s0*t1 - s1*t0)/(s0*s2 - s1*s1)
let ib = (t0 - c*s1)/s0
let residual = 100*abs(io1 - ib - c*u)/ib
let residual_max = vecmax(window*residual)
let ib_prime_ua = ib*1e6
let c_ua_v2 = c*1e6
echo "ib_prime_ua = $&ib_prime_ua"
echo "c_ua_v2 = $&c_ua_v2"
echo "residual_max_pct = $&residual_max"

* EDGE
* least |Vin| beyond 0.2 V at which the residual passes 2%
let beyond = (residual gt 2)*(abs(vin_diff) gt 0.2)
let edge = vecmin(abs(vin_diff) + 10*(1 - beyond))
if edge < 1
  echo "edge_v = $&edge"
else
  echo "no 2% edge within 0.5 V"
end

* SUPPLY AT FULL SCALE
* squarer 1 at a control of 0.9 V against its 0.483 V tap
meas dc supply_amps find i(vsupply) at=0.417
let supply_ua = supply_amps*1e6
echo "supply_ua = $&supply_ua"
.endc
.end
