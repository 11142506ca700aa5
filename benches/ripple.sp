legexpo supply rejection: ripple on vdd
.include cells/core.spice
.include cells/legexpo.spice
.include benches/fixture.spice

* 1 V of ac on vdd; ibias from the mirror on vdd, so the reference holds still (fixture)
Vdd vdd 0 dc {vdd} ac 1
Vdrive drive 0 0.3
Vpd pdrive 0 0
xbench vdd drive pdrive iout supply_converter
Vsense iout sense 0
xload sense 0 load

.control
save i(Vsense)
* Iout at each level, and its modulation per volt of ripple from 10 Hz to 10 MHz
foreach level 0.3 0.6 0.9
  alter Vdrive dc = $level
  op
  wrdata operating_{$level}.txt i(Vsense)
  ac dec 20 10 10meg
  let modulation = mag(i(Vsense))
  wrdata ripple_{$level}.txt modulation
end
.endc
.end
