.subckt bias vdd vss ibias pd nbias pbias pcas pdh pdl

* POWER-DOWN BUFFER
XMinvn1 pdl pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ L = 0.5 for pA leakage at ff_hot
XMinvp1 pdl pd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice the nfet for a mid-supply trip point, at L = 0.15 it would leak 48 nA at ff_hot
XMinvn2 pdh pdl vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the first stage
XMinvp2 pdh pdl vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as the first stage

* SCALE REFERENCE
* The squarers' voltage scale goes as sqrt(IB/K), so every bias line is made to follow K: the
* pbias branch is IB = K V0^2/2 on the pairs' own lvt unit, with V0 the gap between a regular-Vt
* diode at the reference current and the lvt threshold. V0 needs no resistor, so the sheet
* resistance does not enter. Nothing conducts without the input's current, and the input
* is opened in series, because a shunt would keep the reference flowing from vdd.
XMsw ibias pdl threshold vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series switch, 5 mV drop at 1 uA and ss_cold
XMthreshold0_upper threshold threshold threshold_mid0 vss sky130_fd_pr__nfet_01v8 W=2.8 L=2 as=0.812 ad=0.812 ps=6.18 pd=6.18 $ 2.8/2 at 0.5 uA a branch, the inversion level whose V0 tracks the window best over the crossings (scale scan)
XMthreshold0_lower threshold_mid0 threshold vss vss sky130_fd_pr__nfet_01v8 W=2.8 L=2 as=0.812 ad=0.812 ps=6.18 pd=6.18 $ two in series and two branches: four times the area of one unit for 1 mV of offset
XMthreshold1_upper threshold threshold threshold_mid1 vss sky130_fd_pr__nfet_01v8 W=2.8 L=2 as=0.812 ad=0.812 ps=6.18 pd=6.18 $ second branch
XMthreshold1_lower threshold_mid1 threshold vss vss sky130_fd_pr__nfet_01v8 W=2.8 L=2 as=0.812 ad=0.812 ps=6.18 pd=6.18 $ lower half
XMthoff threshold pdh vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ power-down clamp

* Three squarer pair units, 0.35 uA each at tt, make the pbias branch.
XMscale0_upper pbias threshold scale_mid0 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pair unit, upper half
XMscale0_lower scale_mid0 threshold vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lower half
XMscale1_upper pbias threshold scale_mid1 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pair unit
XMscale1_lower scale_mid1 threshold vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lower half
XMscale2_upper pbias threshold scale_mid2 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pair unit
XMscale2_lower scale_mid2 threshold vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lower half

* PBIAS
XMp pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ pbias unit, gm/ID 11 at L = 8 (gmid_pfet_01v8_tt)
XMpoff pbias pdl vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ power-down clamp

* NBIAS
XMpn nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ one pbias unit, 1 uA at tt
XMref nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ nbias unit, gm/ID 16 at L = 8 (gmid_nfet_01v8_tt)
XMnoff nbias pdh vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ power-down clamp

* PCAS
* The long diode runs deeper in inversion than the 24/1 collector cascode, so the
* collector's inner node sits 0.25 to 0.3 V below vdd at 1 to 4 uA on every corner.
XMnc pcas nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ half an nbias unit, 0.43 to 0.5 uA
XMc pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=12 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ L = 12 leaves 0.04 V of Vds - Vdsat on a collector unit at Io1 = 8 uA
XMcoff pcas pdl vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ power-down clamp

* WAKE-UP WINDOW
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
.ends
