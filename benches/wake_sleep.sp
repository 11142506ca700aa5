legexpo wake-up after short sleeps
.include cells/core.spice
.include cells/legexpo.spice
.include benches/fixture.spice
.include benches/replica.spice

* Each run starts awake: the dc value and the pulse's first value are both 0, so the transient
* starts from the operating point with pd low. pd rises at 2 us and falls 0.5 us (or 3 us) later.
Vdd vdd 0 {vdd}
Vdrive drive 0 0.3
Vpd pdrive 0 dc 0 pulse(0 {vdd} 2u 10n 10n 490n 1)
xbench vdd drive pdrive iout converter
Vsense iout sense 0
xload sense 0 load

Ireplica 0 replica 1u
xreplica replica feedback_replica

* trapezoidal integration rings from step to step in currents read through 0 V sources
.options method=gear

.control
let supply_level = @Vdd[dc]
set supply = $&supply_level

* Sweep the replica with pd high. With the converter awake, ss_cold needs gmin stepping at
* every point of the sweep.
alter Vpd dc = $supply
dc Ireplica 0.04u 8u 0.04u
wrdata replica.txt v(replica)
alter Vpd dc = 0

* SLEEPS OF 0.5 AND 3 US
* Each run ends 38 us after its own falling edge of pd (2.5 and 5 us).
foreach level 0.3 0.9
  alter Vdrive dc = $level
  op
  wrdata operating_{$level}.txt i(Vsense) v(xbench.xdut.fb1) v(xbench.xdut.fb2)

  alter @Vpd[pulse] = [ 0 $supply 2u 10n 10n 490n 1 ]
  tran 20n 40.5u
  wrdata sleep_0.5_{$level}.txt i(Vsense) v(xbench.xdut.fb1) v(xbench.xdut.fb2)
  wrdata pd_sleep_0.5_{$level}.txt v(pdrive) v(vdd)

  alter @Vpd[pulse] = [ 0 $supply 2u 10n 10n 2990n 1 ]
  tran 20n 43u
  wrdata sleep_3_{$level}.txt i(Vsense) v(xbench.xdut.fb1) v(xbench.xdut.fb2)
  wrdata pd_sleep_3_{$level}.txt v(pdrive) v(vdd)
end
.endc
.end
