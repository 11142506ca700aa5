.subckt combiner vdd vss io1g1 fb2 pin nin iout nbias pcas pdh pdl

* The copies of 2 Io1 (pin) and Io2 (nin) sit in the core's arrays, beside the devices they
* copy. The combiner holds their drains with cascodes and folds the difference onto iout.

* IO1 CASCODES
XMpc1 sum pcas pin vdd sky130_fd_pr__pfet_01v8 W=6 L=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ collector cascode unit, eight against the collector's four, so pin matches its inner node
XMpc2 sum pcas pin vdd sky130_fd_pr__pfet_01v8 W=6 L=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ cascode unit
XMpc3 sum pcas pin vdd sky130_fd_pr__pfet_01v8 W=6 L=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ cascode unit
XMpc4 sum pcas pin vdd sky130_fd_pr__pfet_01v8 W=6 L=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ cascode unit
XMpc5 sum pcas pin vdd sky130_fd_pr__pfet_01v8 W=6 L=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ cascode unit
XMpc6 sum pcas pin vdd sky130_fd_pr__pfet_01v8 W=6 L=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ cascode unit
XMpc7 sum pcas pin vdd sky130_fd_pr__pfet_01v8 W=6 L=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ cascode unit
XMpc8 sum pcas pin vdd sky130_fd_pr__pfet_01v8 W=6 L=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ cascode unit

* IO2 CASCODES
XMnc1 sum ncas nin vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ cascode unit, sixteen for Io2, gm/ID 21 at L = 1 (gmid_nfet_01v8_lvt_tt), lvt so its bias fits under vdd at ss_cold
XMnc2 sum ncas nin vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ cascode unit
XMnc3 sum ncas nin vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ cascode unit
XMnc4 sum ncas nin vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ cascode unit
XMnc5 sum ncas nin vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ cascode unit
XMnc6 sum ncas nin vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ cascode unit
XMnc7 sum ncas nin vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ cascode unit
XMnc8 sum ncas nin vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ cascode unit
XMnc9 sum ncas nin vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ cascode unit
XMnc10 sum ncas nin vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ cascode unit
XMnc11 sum ncas nin vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ cascode unit
XMnc12 sum ncas nin vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ cascode unit
XMnc13 sum ncas nin vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ cascode unit
XMnc14 sum ncas nin vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ cascode unit
XMnc15 sum ncas nin vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ cascode unit
XMnc16 sum ncas nin vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ cascode unit

* SINK CASCODE BIAS
* The stack runs on Io2/16 taken from fb2, so each of its parts sits at the density of
* the devices it copies and nin follows fb2 over the whole control range. A fixed bias
* would leave nin up to 0.1 V off fb2, or 0.5% of Io2. Four units in series make each
* quarter device, because a 1.25 um wide one carries 20% less than its share.
XMbx1 ptrk fb2 tx1 vss sky130_fd_pr__nfet_01v8 W=5 L=8 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ feedback-diode unit, four in series take Io2/16
XMbx2 tx1 fb2 tx2 vss sky130_fd_pr__nfet_01v8 W=5 L=8 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ feedback-diode unit
XMbx3 tx2 fb2 tx3 vss sky130_fd_pr__nfet_01v8 W=5 L=8 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ feedback-diode unit
XMbx4 tx3 fb2 vss vss sky130_fd_pr__nfet_01v8 W=5 L=8 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ feedback-diode unit
XMbpd ptrk ptrk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ turns Io2/16 around, density of a pbias unit
XMbpc ncas ptrk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as its diode, 0.16 V of Vds - Vdsat at ss_cold
XMbc ncas ncas nrep vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one cascode unit at Io2/16
XMbd1 nrep nrep td1 vss sky130_fd_pr__nfet_01v8 W=5 L=8 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ feedback-diode unit, four in series sit at the fb2 voltage
XMbd2 td1 nrep td2 vss sky130_fd_pr__nfet_01v8 W=5 L=8 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ feedback-diode unit
XMbd3 td2 nrep td3 vss sky130_fd_pr__nfet_01v8 W=5 L=8 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ feedback-diode unit
XMbd4 td3 nrep vss vss sky130_fd_pr__nfet_01v8 W=5 L=8 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ feedback-diode unit

* OUTPUT
* The sum node is folded onto iout through a common-gate pfet, because at 0.3 V control
* the load holds iout near 0.5 V, below fb2, where no cascode could keep the sinks at fb2.
* Its gate is held at vss in operation and at vdd in power-down.
XMo iout out_gate sum sum sky130_fd_pr__pfet_01v8 W=12 L=1 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ own well, its Vsg keeps sum at least 0.09 V inside both cascodes' limits at every corner
XCsum sum vss sky130_fd_pr__cap_mim_m3_1 W=15.81 L=15.81 $ 0.5 pF, takes the supply's coupling through the cascodes' drain junctions and overlaps (about 25 fF from vdd) away from iout above 1 MHz, 28 to 6 dB/V at 10 MHz and 0.3 V control; pole with the output's 1/gm near 2 MHz at 0.3 V

* OUTPUT RELEASE
* At wake-up the collector gates start near vss, so until io1g1 has risen the copy units
* carry tens of uA. The detector copies io1g1 at a ninth of a unit and holds the output gate
* at vdd while it carries more than the release sinks. Once it carries less, the sinks ramp the
* gate down on the MIM capacitor, and the output opens 2 to 3 us after io1g1 is up.
XMdetect out_gate io1g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=12 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.1 uA at a collector's 1 uA, four to eight times below the sinks
XMrelease_sw1 out_gate nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 0.25 uA, nothing once the gate is down
XMrelease_sw2 out_gate nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=8 as=0.58 ad=0.58 ps=4.58 pd=4.58
XCramp out_gate vss sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36 $ 1 pF, about 0.4 V/us; on the gate's own capacitance it fell in 0.5 us and the sum node's charge reached iout as a 10 uA step

* POWER-DOWN CLAMPS
* The copy gates on io1g1 are held at vss in power-down by the preset beside the bias, and the
* output gate opens the output meanwhile. A clamp to vdd here left about 20 pF of collector
* gates to be pulled back down at wake-up.
XMoffc pcas pdl vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ copy cascode to vdd
XMofft ptrk pdl vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ bias mirror to vdd
XMoffn fb2 pdh vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ sink gates to vss
XMoffo out_gate pdl vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ output gate to vdd
XMoffb ncas pdh vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ sink cascode to vss

.ends
