legexpo mid-range output
.include cells/core.spice
.include cells/legexpo.spice
.include benches/fixture.spice

Vdd vdd 0 {vdd}
Vdrive drive 0 0.6
Vpd pdrive 0 0
xbench vdd drive pdrive iout converter
Vsense iout sense 0
xload sense 0 load

.control
op
let out_db = 20 * log10(i(Vsense) / 1e-6)
let out_ua = i(Vsense) * 1e6
echo "out_db = $&out_db"
echo "out_ua = $&out_ua"
.endc
.end
