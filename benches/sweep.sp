legexpo transfer curve
.include cells/core.spice
.include cells/legexpo.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vdrive drive 0 0
Vpd pdrive 0 0
xbench vdd drive pdrive iout converter
Vsense iout sense 0
xload sense 0 load

.dc Vdrive 0 {vdd} 0.01

.control
run
wrdata sweep.txt v(xbench.vctrl) i(Vsense)
.endc
.end
