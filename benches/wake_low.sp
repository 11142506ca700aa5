legexpo wake-up from power-down at 0.3 V control, short run
.include cells/core.spice
.include cells/legexpo.spice
.include benches/fixture.spice
.include benches/replica.spice

* ngspice starts a transient from the dc value, so the dc value is the power-down level
Vdd vdd 0 {vdd}
Vdrive drive 0 0.3
Vpd pdrive 0 dc {vdd} pulse({vdd} 0 2u 10n 10n 1 2)
xbench vdd drive pdrive iout converter
Vsense iout sense 0
xload sense 0 load

Ireplica 0 replica 1u
xreplica replica feedback_replica

* trapezoidal integration rings from step to step in currents read through 0 V sources
.options method=gear

* The run ends 28 us after pd falls (38 us in the wake bench), enough to judge a 20 us limit.
.control
dc Ireplica 0.04u 8u 0.04u
wrdata replica.txt v(replica)
let supply_level = v(vdd)[0]
set supply = $&supply_level

alter Vpd dc = 0
op
wrdata operating_0.3.txt i(Vsense) v(xbench.xdut.fb1) v(xbench.xdut.fb2)
alter Vpd dc = $supply
tran 20n 30u
wrdata wake_0.3.txt i(Vsense) v(xbench.xdut.fb1) v(xbench.xdut.fb2)
.endc
.end
