legexpo settling after a control step
.include cells/core.spice
.include cells/legexpo.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vdrive drive 0 dc 0.3 pwl(0 0.3 2u 0.3 3u 0.9 62u 0.9 63u 0.3)
Vpd pdrive 0 0
xbench vdd drive pdrive iout converter
Vsense iout sense 0
xload sense 0 load

* trapezoidal integration rings from step to step in currents read through 0 V sources
.options method=gear

.control
save i(Vsense) v(xbench.vctrl) v(xbench.xdut.vc) v(xbench.xdut.servo) v(xbench.xdut.xladder.sense_out)

* FINAL VALUES
foreach level 0.3 0.9
  alter Vdrive dc = $level
  op
  wrdata operating_{$level}.txt i(Vsense)
end

* STEP UP AT 2 US, DOWN AT 62 US
* Each level is held 60 us. At ss_cold the rise takes about 30 us, because the servo rails
* and vc then climbs on the floor current of its follower source.
alter Vdrive dc = 0.3
tran 20n 122u
wrdata step.txt i(Vsense) v(xbench.vctrl) v(xbench.xdut.vc) v(xbench.xdut.servo) v(xbench.xdut.xladder.sense_out)
.endc
.end
