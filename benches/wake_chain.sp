legexpo wake-up chain, node by node
.include cells/core.spice
.include cells/legexpo.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vdrive drive 0 0.3
* ngspice starts a transient from the dc value, so the dc value is the power-down level
Vpd pdrive 0 dc {vdd} pulse({vdd} 0 2u 10n 10n 1 2)
xbench vdd drive pdrive iout converter
Vsense iout sense 0
xload sense 0 load

.options method=gear

.control
save v(vdd) i(Vsense) v(xbench.xdut.threshold) v(xbench.xdut.pbias) v(xbench.xdut.nbias) v(xbench.xdut.pcas)
+ v(xbench.xdut.xladder.shunt_gate) v(xbench.xdut.xladder.tap2) v(xbench.xdut.servo) v(xbench.xdut.vc)
+ v(xbench.xdut.vr1) v(xbench.xdut.vr2) v(xbench.xdut.fb1) v(xbench.xdut.fb2) v(xbench.xdut.io1g1)
+ v(xbench.xdut.xcombiner.out_gate)

* NODES IN THE ORDER OF THE CHAIN
alter Vpd dc = 0
op
let supply_level = v(vdd)
set supply = $&supply_level
wrdata operating.txt i(Vsense) v(xbench.xdut.threshold) v(xbench.xdut.pbias) v(xbench.xdut.nbias)
+ v(xbench.xdut.pcas) v(xbench.xdut.xladder.shunt_gate) v(xbench.xdut.xladder.tap2) v(xbench.xdut.servo)
+ v(xbench.xdut.vc) v(xbench.xdut.vr1) v(xbench.xdut.vr2) v(xbench.xdut.fb1) v(xbench.xdut.fb2)
+ v(xbench.xdut.io1g1) v(xbench.xdut.xcombiner.out_gate)
alter Vpd dc = $supply
tran 20n 40u
wrdata chain.txt i(Vsense) v(xbench.xdut.threshold) v(xbench.xdut.pbias) v(xbench.xdut.nbias)
+ v(xbench.xdut.pcas) v(xbench.xdut.xladder.shunt_gate) v(xbench.xdut.xladder.tap2) v(xbench.xdut.servo)
+ v(xbench.xdut.vc) v(xbench.xdut.vr1) v(xbench.xdut.vr2) v(xbench.xdut.fb1) v(xbench.xdut.fb2)
+ v(xbench.xdut.io1g1) v(xbench.xdut.xcombiner.out_gate)
.endc
.end
