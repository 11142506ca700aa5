legexpo bias start-up after power-down
.include cells/core.spice
.include cells/legexpo.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vdrive drive 0 0.6
* operating points take the dc value, pd low; transients start from the pulse, powered down
Vpd pdrive 0 dc 0 pulse({vdd} 0 2u 10n 10n 1 2)
xbench vdd drive pdrive iout converter
Vsense iout sense 0
xload sense 0 load

.options method=gear

.control
save v(xbench.xdut.nbias) v(xbench.xdut.pbias)
op
wrdata operating.txt v(xbench.xdut.nbias) v(xbench.xdut.pbias)
tran 20n 40u
wrdata startup.txt v(xbench.xdut.nbias) v(xbench.xdut.pbias)
.endc
.end
