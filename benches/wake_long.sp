legexpo wake-up after a power-down of 10 ms
.include cells/core.spice
.include cells/legexpo.spice
.include benches/fixture.spice
.include benches/replica.spice

* The run starts awake: the dc value and the pulse's first value are both 0. pd rises at 2 us,
* stays high for 10 ms and falls, so the nodes that float in power-down leak as long as in a burst
* period, far from the power-down operating point that the wake bench starts from.
Vdd vdd 0 {vdd}
Vdrive drive 0 0.3
Vpd pdrive 0 dc 0 pulse(0 {vdd} 2u 10n 10n 9999990n 1)
xbench vdd drive pdrive iout converter
Vsense iout sense 0
xload sense 0 load

Ireplica 0 replica 1u
xreplica replica feedback_replica

* trapezoidal integration rings from step to step in currents read through 0 V sources
.options method=gear

.control
* 10 ms at 100 ns steps: keep only what the post reads
save v(replica) i(Vsense) v(xbench.xdut.fb1) v(xbench.xdut.fb2) v(pdrive) v(vdd)
let supply_level = @Vdd[dc]
set supply = $&supply_level

alter Vpd dc = $supply
dc Ireplica 0.04u 8u 0.04u
wrdata replica.txt v(replica)
alter Vpd dc = 0

op
wrdata operating_0.3.txt i(Vsense) v(xbench.xdut.fb1) v(xbench.xdut.fb2)

* largest step 100 ns, through the sleep and the wake-up
tran 20n 10040u 0 100n
wrdata sleep_10000_0.3.txt i(Vsense) v(xbench.xdut.fb1) v(xbench.xdut.fb2)
wrdata pd_sleep_10000_0.3.txt v(pdrive) v(vdd)
.endc
.end
