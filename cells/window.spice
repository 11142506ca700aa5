.subckt window vdd vss threshold pbias pdh io1g1 io1g2 servo_zero

* WAKE-UP WINDOW
* A block of its own beside the bias, last in the macro's netlist, so the fixed-seed mismatch
* samples of the other blocks are drawn as before it was added.
* For 2.5 to 3.3 us after pd falls, six more scale pair units join the pbias branch, so the
* whole bias runs at three times its current while pbias, nbias, pcas and the blocks behind them
* charge, still from the reference's own diode and its series switch. The timer is reset in
* power-down, so a short sleep and a long one start the same window, and pd rising inside it
* powers everything down as before. Once the timer sits at vdd, nothing new conducts.
XMtimer_feed timer pbias vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=8 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ 1/16 of a pbias unit: about 0.19 uA in the window at tt; its gate adds 4 um^2 to pbias
XCtimer timer vss sky130_fd_pr__cap_mim_m3_1 W=17.32 L=17.32 $ 0.6 pF: a longer window gains wake-up but holds pbias past the reference start-up row at ss, 1.98 V, 70 C (0.7 pF: 5.05 us)
XMtimer_reset timer pdh vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ empties the timer in power-down, in tens of ns at its on-current, so a 0.5 us sleep restarts the window
XMwindow_p window timer vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ weak pull-up of the timer's inverter, no static current once the timer is at vdd
XMwindow_n window timer vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ strong pull-down: the inverter trips near the nfet threshold, not at half the supply, so the window is as long at 1.98 V as at 1.62 V
XMboost_sw0 pbias window boost_top vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ window switch, one a boost unit, a few mV at 0.35 uA
XMboost_sw1 pbias window boost_top vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ window switch, one a boost unit, a few mV at 0.35 uA
XMboost_sw2 pbias window boost_top vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ window switch, one a boost unit, a few mV at 0.35 uA
XMboost_sw3 pbias window boost_top vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ window switch, one a boost unit, a few mV at 0.35 uA
XMboost_sw4 pbias window boost_top vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ window switch, one a boost unit, a few mV at 0.35 uA
XMboost_sw5 pbias window boost_top vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ window switch, one a boost unit, a few mV at 0.35 uA
XMboost0_upper boost_top threshold boost_mid0 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ boost unit 1 of 6, the scale pair unit: the window's current follows the reference
XMboost0_lower boost_mid0 threshold vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lower half
XMboost1_upper boost_top threshold boost_mid1 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ boost unit 2 of 6, the scale pair unit: the window's current follows the reference
XMboost1_lower boost_mid1 threshold vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lower half
XMboost2_upper boost_top threshold boost_mid2 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ boost unit 3 of 6, the scale pair unit: the window's current follows the reference
XMboost2_lower boost_mid2 threshold vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lower half
XMboost3_upper boost_top threshold boost_mid3 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ boost unit 4 of 6, the scale pair unit: the window's current follows the reference
XMboost3_lower boost_mid3 threshold vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lower half
XMboost4_upper boost_top threshold boost_mid4 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ boost unit 5 of 6, the scale pair unit: the window's current follows the reference
XMboost4_lower boost_mid4 threshold vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lower half
XMboost5_upper boost_top threshold boost_mid5 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ boost unit 6 of 6, the scale pair unit: the window's current follows the reference
XMboost5_lower boost_mid5 threshold vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lower half

* COLLECTOR GATE PRESETS
* Nothing else drives the squarers' collector gates in power-down. Left alone they stay near
* their working level for milliseconds, and a wake-up from there misses the collectors' first
* surge into the feedback gates and takes longer (failure note collector-gate-drift). Held at
* vss, every sleep ends where a sleep of seconds does.
XMpreset1 io1g1 pdh vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ io1g1 under 50 mV 0.3 us after pd rises at ss, 70 C, inside a 0.5 us sleep
XMpreset2 io1g2 pdh vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as for squarer 1

* SERVO RESET
* The input-level servo's 3 pF capacitor in the ladder, from sense_out to servo_zero, empties
* through its 230 kohm zero resistor over microseconds. Left charged after a short sleep, it makes
* the servo drive the followers at once at wake-up, before the collectors' surge, and the control
* follower's limiter then holds vc near vdd (failure note servo-charge-sleep). With sense_out
* held at vss by the ladder's drive_off and servo_zero by this switch, every sleep starts the
* servo empty, as a long one does.
XMservo_reset servo_zero pdh vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ a few kohm on: the 3 pF empties in tens of ns, inside a 0.3 us sleep; off, it leaks nothing, as servo_zero sits at vss
.ends
