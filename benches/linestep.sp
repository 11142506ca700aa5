legexpo supply rejection: a 100 mV step of vdd
.include cells/core.spice
.include cells/legexpo.spice
.include benches/fixture.spice

* 100 mV in 1 us at 20 us and back at 61 us, each level held 40 us. The step goes down from
* the corner's supply, or up where down would leave the supply range (1.62 V at ss_cold).
.param vstep = {vdd - 0.1 < 1.619 ? 0.1 : -0.1}
Vdd vdd 0 dc {vdd} pwl(0 {vdd} 20u {vdd} 21u {vdd + vstep} 61u {vdd + vstep} 62u {vdd} 102u {vdd})
Vdrive drive 0 0.3
Vpd pdrive 0 0
xbench vdd drive pdrive iout supply_converter
Vsense iout sense 0
xload sense 0 load

* trapezoidal integration rings from step to step in currents read through 0 V sources
.options method=gear

.control
save i(Vsense) v(vdd)
foreach level 0.3 0.9
  alter Vdrive dc = $level
  tran 20n 102u
  wrdata linestep_{$level}.txt i(Vsense) v(vdd)
end
.endc
.end
