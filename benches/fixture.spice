* REFERENCE AND LOAD FOR THE BENCHES

* 1 uA into ibias from a PMOS mirror on vdd. The diode branch runs from its own supply,
* so the supply figures count only the copy, which stops when ibias opens.
.subckt reference vdd ibias
Vsupply supply 0 {vdd}
Iref diode 0 1u
XMd diode diode supply supply sky130_fd_pr__pfet_01v8 W=16 L=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMo ibias diode vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
.ends

* 1 uA into ibias from a PMOS mirror whose diode and copy both sit on vdd, for the benches that
* move vdd: ibias then holds still against the ripple, as it does from a reference on the same
* supply. The reference above keeps its diode on a constant supply, so its ibias would follow
* the ripple through the copy's Vsg (design review of the plan, row 39).
.subckt supply_reference vdd ibias
Iref diode 0 1u
XMd diode diode vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
XMo ibias diode vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=8 as=4.64 ad=4.64 ps=32.58 pd=32.58
.ends

* next stage: diode-connected nfet mirror input
.subckt load iout vss
XMl iout iout vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 as=1.16 ad=1.16 ps=8.58 pd=8.58
.ends

* the macro as its user drives it: vctrl through 10 kohm, pd through 1 kohm, reference on ibias
.subckt converter vdd drive pdrive iout
Rdrive drive vctrl 10k
Rpd pdrive pd 1k
xref vdd ibias reference
xdut vdd 0 vctrl ibias pd iout legexpo
.ends

* the macro on a moving supply: as the converter, with ibias from the mirror on vdd
.subckt supply_converter vdd drive pdrive iout
Rdrive drive vctrl 10k
Rpd pdrive pd 1k
xref vdd ibias supply_reference
xdut vdd 0 vctrl ibias pd iout legexpo
.ends
