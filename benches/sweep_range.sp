legexpo transfer curve over the control range
.include cells/core.spice
.include cells/legexpo.spice
.include benches/fixture.spice

* Same drive, reference and load as the sweep bench, over the control range only so that
* 30 mismatch samples fit in CI. With no points below 0.3 V it gives no fold-back figure.
Vdd vdd 0 {vdd}
Vdrive drive 0 0.3
Vpd pdrive 0 0
xbench vdd drive pdrive iout converter
Vsense iout sense 0
xload sense 0 load

.dc Vdrive 0.3 0.9 0.02

.control
run
wrdata sweep_range.txt v(xbench.vctrl) i(Vsense)
.endc
.end
