legexpo power-down supply current
.include cells/core.spice
.include cells/legexpo.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vdrive drive 0 0.9
Vpd pdrive 0 pulse(0 {vdd} 5u 10n 10n 1 2)
xbench vdd drive pdrive iout converter
Vsense iout sense 0
xload sense 0 load

* trapezoidal integration rings from step to step in currents read through 0 V sources
.options method=gear

.control
tran 50n 60u
meas tran supply avg i(Vdd) from=50u to=60u
meas tran output avg i(Vsense) from=50u to=60u
let supply_na = -supply * 1e9
let output_na = output * 1e9
echo "supply_na = $&supply_na"
echo "iout_na = $&output_na"
.endc
.end
