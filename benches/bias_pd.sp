bias block alone in power-down
.include cells/bias.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
xref vdd ibias reference
Vpd pd 0 {vdd}
xdut vdd 0 ibias pd nbias pbias pcas pdh pdl threshold bias

.options method=gear

.control
tran 50n 60u
meas tran supply avg i(Vdd) from=50u to=60u
let supply_na = -supply * 1e9
echo "supply_na = $&supply_na"
.endc
.end
