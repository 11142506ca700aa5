combiner alone in power-down
.include cells/combiner.spice
.include benches/fixture.spice

* INPUTS AT THEIR POWER-DOWN LEVELS
* The bias lines sit where the bias block's clamps hold them. io1g1 floats in the macro and
* drifts towards vss, which turns the core's copy units on, so pin sits at vdd on its own source
* and its current counts as supply.
Vdd vdd 0 {vdd}
Vpin pin 0 {vdd}
Vpcas pcas 0 {vdd}
Vpdh pdh 0 {vdd}
Vpdl pdl 0 0
Vnbias nbias 0 0
Vio1g1 io1g1 0 0
Vfb2 fb2 0 0
Vnin nin 0 0
xdut vdd 0 io1g1 fb2 pin nin iout nbias pcas pdh pdl combiner
xload iout 0 load

.options method=gear

.control
tran 50n 60u
meas tran supply avg i(Vdd) from=50u to=60u
meas tran copy avg i(Vpin) from=50u to=60u
let supply_na = -(supply + copy) * 1e9
echo "supply_na = $&supply_na"
.endc
.end
