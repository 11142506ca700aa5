legexpo wake-up from power-down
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

* replica of the squarers' feedback diode, to read Io1 from its voltage
Ireplica 0 replica 1u
XMreplica1 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica2 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica3 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica4 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica5 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica6 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica7 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica8 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica9 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica10 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica11 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica12 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica13 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica14 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica15 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica16 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica17 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica18 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica19 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMreplica20 replica replica 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58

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
