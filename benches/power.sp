legexpo active power at full scale
.include cells/core.spice
.include cells/legexpo.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vdrive drive 0 0.9
Vpd pdrive 0 0
xbench vdd drive pdrive iout converter
Vsense iout sense 0
xload sense 0 load

* trapezoidal integration rings from step to step in currents read through 0 V sources
.options method=gear

.control
tran 50n 30u
let power = -i(Vdd) * v(vdd)
meas tran active avg power from=20u to=30u
meas tran output avg i(Vsense) from=20u to=30u
let active_uw = active * 1e6
let output_ua = output * 1e6
echo "active_uw = $&active_uw"
echo "iout_ua = $&output_ua"
.endc
.end
