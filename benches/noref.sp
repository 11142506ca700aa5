legexpo with the reference input open
.include cells/core.spice
.include cells/legexpo.spice
.include benches/fixture.spice

* ibias is left open and pd held low, as on a board whose reference has not come up
Vdd vdd 0 {vdd}
Vdrive drive 0 0.9
Rdrive drive vctrl 10k
Vpd pd 0 dc 0 pulse({vdd} 0 2u 10n 10n 1 2)
xdut vdd 0 vctrl ibias pd iout legexpo
Vsense iout sense 0
xload sense 0 load

.options method=gear

.control
let supply_worst = -1
let tap2_worst = -1

* operating point and a wake-up from power-down at each control end
foreach level 0.3 0.9
  alter Vdrive dc = $level
  op
  let supply_op = -i(Vdd)
  let tap2_op = v(xdut.xladder.tap2)
  if supply_op > supply_worst
    let supply_worst = supply_op
  end
  if tap2_op > tap2_worst
    let tap2_worst = tap2_op
  end
  tran 50n 60u
  meas tran supply_tran avg i(Vdd) from=50u to=60u
  meas tran tap2_tran max v(xdut.xladder.tap2) from=50u to=60u
  if -supply_tran > supply_worst
    let supply_worst = -supply_tran
  end
  if tap2_tran > tap2_worst
    let tap2_worst = tap2_tran
  end
end

let supply_na = supply_worst * 1e9
let tap2_mv = tap2_worst * 1e3
echo "supply_na = $&supply_na"
echo "tap2_mv = $&tap2_mv"
.endc
.end
