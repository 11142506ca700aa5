legexpo wake-up from power-down
.include cells/core.spice
.include cells/legexpo.spice
.include benches/fixture.spice
.include benches/replica.spice

Vdd vdd 0 {vdd}
Vdrive drive 0 0.3
* ngspice starts a transient from the dc value, so the dc value is the power-down level
Vpd pdrive 0 dc {vdd} pulse({vdd} 0 2u 10n 10n 1 2)
xbench vdd drive pdrive iout converter
Vsense iout sense 0
xload sense 0 load

* replica of the squarers' feedback diode, to read Io1 from its voltage
Ireplica 0 replica 1u
xreplica replica feedback_replica

* trapezoidal integration rings from step to step in currents read through 0 V sources
.options method=gear

.control
dc Ireplica 0.04u 8u 0.04u
wrdata replica.txt v(replica)
let supply_level = v(vdd)[0]
set supply = $&supply_level

foreach level 0.3 0.9
  alter Vdrive dc = $level
  alter Vpd dc = 0
  op
  wrdata operating_{$level}.txt i(Vsense) v(xbench.xdut.fb1) v(xbench.xdut.fb2)
  alter Vpd dc = $supply
  tran 20n 40u
  wrdata wake_{$level}.txt i(Vsense) v(xbench.xdut.fb1) v(xbench.xdut.fb2)
end
.endc
.end
