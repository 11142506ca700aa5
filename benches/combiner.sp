combiner copy ratios and output over the converter's operating points

.include benches/fixture.spice

Vdd vdd 0 {vdd}
xref vdd ibias reference
Vpd pdsrc 0 0
Rpd pdsrc pd 1k

Xbias vdd 0 ibias pd nbias pbias pcas pdh pdl bias

* SQUARER-1 COLLECTOR
XMu1A in1 io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58
XMu1B in1 io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58
XMu2A in1 io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58
XMu2B in1 io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58
XMu3A in1 io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58
XMu3B in1 io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58
XMu4A in1 io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58
XMu4B in1 io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58
XMuc1 io1g1 pcas in1 vdd sky130_fd_pr__pfet_01v8 W=6 L=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMuc2 io1g1 pcas in1 vdd sky130_fd_pr__pfet_01v8 W=6 L=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMuc3 io1g1 pcas in1 vdd sky130_fd_pr__pfet_01v8 W=6 L=1 as=1.74 ad=1.74 ps=12.58 pd=12.58
XMuc4 io1g1 pcas in1 vdd sky130_fd_pr__pfet_01v8 W=6 L=1 as=1.74 ad=1.74 ps=12.58 pd=12.58

* SQUARER-2 FEEDBACK DIODE
XMfb1 fb2 fb2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMfb2 fb2 fb2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMfb3 fb2 fb2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMfb4 fb2 fb2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMfb5 fb2 fb2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMfb6 fb2 fb2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMfb7 fb2 fb2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMfb8 fb2 fb2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMfb9 fb2 fb2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMfb10 fb2 fb2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMfb11 fb2 fb2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMfb12 fb2 fb2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMfb13 fb2 fb2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMfb14 fb2 fb2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMfb15 fb2 fb2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMfb16 fb2 fb2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMfb17 fb2 fb2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMfb18 fb2 fb2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMfb19 fb2 fb2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMfb20 fb2 fb2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58

* OPERATING POINTS
* s = 0 is vctrl = 0.3 V (Io1 2.24 uA, Io2 4.06 uA) and s = 1 is vctrl = 0.9 V
* (Io1 4.05 uA, Io2 2.24 uA). The sweep runs 5% beyond the low end, where Iout
* falls to 0.15 uA, and 10% beyond the high end.
Vs s 0 0
Bio1 io1g1 0 I = 2.24u + 1.81u*v(s)
Bio2 vdd fb2 I = 4.06u - 1.82u*v(s)

Xcomb vdd 0 io1g1 fb2 iout pbias nbias pcas pdh pdl combiner

* LOAD
Vout iout load 0
xload load 0 load

.control
save v(s) v(iout) v(xcomb.sum) v(xcomb.nin) v(fb2) v(xcomb.pin) v(in1) i(vout)
+ @m.xcomb.xmpc1.msky130_fd_pr__pfet_01v8[id] @m.xcomb.xmpc2.msky130_fd_pr__pfet_01v8[id] @m.xcomb.xmpc3.msky130_fd_pr__pfet_01v8[id] @m.xcomb.xmpc4.msky130_fd_pr__pfet_01v8[id]
+ @m.xcomb.xmpc5.msky130_fd_pr__pfet_01v8[id] @m.xcomb.xmpc6.msky130_fd_pr__pfet_01v8[id] @m.xcomb.xmpc7.msky130_fd_pr__pfet_01v8[id] @m.xcomb.xmpc8.msky130_fd_pr__pfet_01v8[id]
+ @m.xcomb.xmsk1.msky130_fd_pr__nfet_01v8[id] @m.xcomb.xmsk2.msky130_fd_pr__nfet_01v8[id] @m.xcomb.xmsk3.msky130_fd_pr__nfet_01v8[id] @m.xcomb.xmsk4.msky130_fd_pr__nfet_01v8[id]
+ @m.xcomb.xmsk5.msky130_fd_pr__nfet_01v8[id] @m.xcomb.xmsk6.msky130_fd_pr__nfet_01v8[id] @m.xcomb.xmsk7.msky130_fd_pr__nfet_01v8[id] @m.xcomb.xmsk8.msky130_fd_pr__nfet_01v8[id]
+ @m.xcomb.xmsk9.msky130_fd_pr__nfet_01v8[id] @m.xcomb.xmsk10.msky130_fd_pr__nfet_01v8[id] @m.xcomb.xmsk11.msky130_fd_pr__nfet_01v8[id] @m.xcomb.xmsk12.msky130_fd_pr__nfet_01v8[id]
+ @m.xcomb.xmsk13.msky130_fd_pr__nfet_01v8[id] @m.xcomb.xmsk14.msky130_fd_pr__nfet_01v8[id] @m.xcomb.xmsk15.msky130_fd_pr__nfet_01v8[id] @m.xcomb.xmsk16.msky130_fd_pr__nfet_01v8[id]
+ @m.xcomb.xmsk17.msky130_fd_pr__nfet_01v8[id] @m.xcomb.xmsk18.msky130_fd_pr__nfet_01v8[id] @m.xcomb.xmsk19.msky130_fd_pr__nfet_01v8[id] @m.xcomb.xmsk20.msky130_fd_pr__nfet_01v8[id]
dc vs -0.05 1.1 0.05

let io1 = 2.24u + 1.81u*v(s)
let io2 = 4.06u - 1.82u*v(s)
* the eight cascode units carry the 2x copy and the twenty sink units carry Io2
let icopy = abs(@m.xcomb.xmpc1.msky130_fd_pr__pfet_01v8[id] + @m.xcomb.xmpc2.msky130_fd_pr__pfet_01v8[id] + @m.xcomb.xmpc3.msky130_fd_pr__pfet_01v8[id] + @m.xcomb.xmpc4.msky130_fd_pr__pfet_01v8[id])
let icopy = icopy + abs(@m.xcomb.xmpc5.msky130_fd_pr__pfet_01v8[id] + @m.xcomb.xmpc6.msky130_fd_pr__pfet_01v8[id] + @m.xcomb.xmpc7.msky130_fd_pr__pfet_01v8[id] + @m.xcomb.xmpc8.msky130_fd_pr__pfet_01v8[id])
let isink = 0
let isink = isink + @m.xcomb.xmsk1.msky130_fd_pr__nfet_01v8[id] + @m.xcomb.xmsk2.msky130_fd_pr__nfet_01v8[id] + @m.xcomb.xmsk3.msky130_fd_pr__nfet_01v8[id] + @m.xcomb.xmsk4.msky130_fd_pr__nfet_01v8[id] + @m.xcomb.xmsk5.msky130_fd_pr__nfet_01v8[id]
let isink = isink + @m.xcomb.xmsk6.msky130_fd_pr__nfet_01v8[id] + @m.xcomb.xmsk7.msky130_fd_pr__nfet_01v8[id] + @m.xcomb.xmsk8.msky130_fd_pr__nfet_01v8[id] + @m.xcomb.xmsk9.msky130_fd_pr__nfet_01v8[id] + @m.xcomb.xmsk10.msky130_fd_pr__nfet_01v8[id]
let isink = isink + @m.xcomb.xmsk11.msky130_fd_pr__nfet_01v8[id] + @m.xcomb.xmsk12.msky130_fd_pr__nfet_01v8[id] + @m.xcomb.xmsk13.msky130_fd_pr__nfet_01v8[id] + @m.xcomb.xmsk14.msky130_fd_pr__nfet_01v8[id] + @m.xcomb.xmsk15.msky130_fd_pr__nfet_01v8[id]
let isink = isink + @m.xcomb.xmsk16.msky130_fd_pr__nfet_01v8[id] + @m.xcomb.xmsk17.msky130_fd_pr__nfet_01v8[id] + @m.xcomb.xmsk18.msky130_fd_pr__nfet_01v8[id] + @m.xcomb.xmsk19.msky130_fd_pr__nfet_01v8[id] + @m.xcomb.xmsk20.msky130_fd_pr__nfet_01v8[id]
let iload = i(vout)
let perr = abs(icopy/(2*io1) - 1)*100
let nerr = abs(isink/io2 - 1)*100
let oerr = abs(iload/(2*io1 - io2) - 1)*100
let dn = v(xcomb.nin) - v(fb2)
let dp = v(xcomb.pin) - v(in1)
meas dc ratio_p_err_pct max perr
meas dc ratio_n_err_pct max nerr
meas dc iout_err_pct max oerr
meas dc iout_err_range_pct max oerr from=0 to=1
meas dc sum_min_v min v(xcomb.sum)
meas dc sum_max_v max v(xcomb.sum)
meas dc iout_min_v min v(iout)
meas dc iout_max_v max v(iout)
meas dc sink_drain_offset_max_v max dn
meas dc sink_drain_offset_min_v min dn
meas dc inner_offset_max_v max dp
meas dc inner_offset_min_v min dp
.endc
.end
