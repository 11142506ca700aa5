legexpo power-on from a supply ramp
.include cells/core.spice
.include cells/legexpo.spice
.include benches/fixture.spice

* REFERENCE MIRROR ON THE RAMPING SUPPLY
* The ideal sink draws 1 uA from t = 0 and pulls the diode below ground while the supply is low,
* so ibias flows as soon as the copy has headroom; a reference that starts on the same ramp is later.
.subckt reference_on_supply vdd ibias
Iref diode 0 1u
XMd diode diode vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMo ibias diode vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
.ends

* operating points take the dc value, the full supply; transients start from the ramp at 0 V
Vdd vdd 0 dc {vdd} pwl(0 0 20u {vdd})
Vdrive drive 0 0.3
Rdrive drive vctrl 10k
Vpd pdrive 0 0
Rpd pdrive pd 1k
xref vdd ibias reference_on_supply
xdut vdd 0 vctrl ibias pd iout legexpo
Vsense iout sense 0
xload sense 0 load

* trapezoidal integration rings from step to step in currents read through 0 V sources
.options method=gear

.control
save i(Vsense) v(vdd)

foreach level 0.3 0.9
  alter Vdrive dc = $level
  op
  wrdata operating_{$level}.txt i(Vsense) v(vdd)
  tran 20n 80u
  wrdata poweron_{$level}.txt i(Vsense) v(vdd)
end
.endc
.end
