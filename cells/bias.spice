.subckt bias vdd vss ibias pd nbias pbias pcas pdh pdl threshold

* POWER-DOWN BUFFER
XMinvn1 pdl pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ L = 0.5 for pA leakage at ff_hot
XMinvp1 pdl pd vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ twice the nfet for a mid-supply trip point, at L = 0.15 it would leak 48 nA at ff_hot
XMinvn2 pdh pdl vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as the first stage
XMinvp2 pdh pdl vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as the first stage

* SCALE REFERENCE
* threshold, the reference diode's node, is a port for the wake-up window block.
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
.ends
