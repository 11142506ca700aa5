.subckt ladder vdd vss vctrl pbias nbias pdh pdl t1a t1b t2a t2b vc vr1 vr2 sout sin replica replica_copy servo_zero

* The string regulator's loop is broken at a port pair: replica is the string's replica tap and
* replica_copy the copy units' sources and p-well. The level above ties them, and a bench can
* open the loop there on the drawn ladder, whose extraction renumbers the devices inside.

* REPLICA OF THE PAIR UNIT
* The replica tap is held at Vgs(unit at 0.25 uA) - Vgs(four units at 50 nA in all), so every tap
* follows sqrt(IB/K) of the pairs. The copy runs at a fixed current in a flipped follower,
* because with its current set by the resistor alone the taps moved 4 to 7% against the
* pairs with the sheet resistance and temperature.
XMfeed0_upper replica_gate pbias feed_mid0 vdd sky130_fd_pr__pfet_01v8 W=1.15 L=8 as=0.33 ad=0.33 ps=2.88 pd=2.88 $ 1.04/8 was the trimmed feed of one unit; two of 1.15/8 in series a string and two strings a replica unit; the narrow width keeps its corner tracking
XMfeed0_lower feed_mid0 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1.15 L=8 as=0.33 ad=0.33 ps=2.88 pd=2.88 $ lower half
XMfeed1_upper replica_gate pbias feed_mid1 vdd sky130_fd_pr__pfet_01v8 W=1.15 L=8 as=0.33 ad=0.33 ps=2.88 pd=2.88 $ feed string
XMfeed1_lower feed_mid1 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1.15 L=8 as=0.33 ad=0.33 ps=2.88 pd=2.88 $ lower half
XMfeed2_upper replica_gate pbias feed_mid2 vdd sky130_fd_pr__pfet_01v8 W=1.15 L=8 as=0.33 ad=0.33 ps=2.88 pd=2.88 $ feed string
XMfeed2_lower feed_mid2 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1.15 L=8 as=0.33 ad=0.33 ps=2.88 pd=2.88 $ lower half
XMfeed3_upper replica_gate pbias feed_mid3 vdd sky130_fd_pr__pfet_01v8 W=1.15 L=8 as=0.33 ad=0.33 ps=2.88 pd=2.88 $ feed string
XMfeed3_lower feed_mid3 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1.15 L=8 as=0.33 ad=0.33 ps=2.88 pd=2.88 $ lower half
XMfeed4_upper replica_gate pbias feed_mid4 vdd sky130_fd_pr__pfet_01v8 W=1.15 L=8 as=0.33 ad=0.33 ps=2.88 pd=2.88 $ feed string
XMfeed4_lower feed_mid4 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1.15 L=8 as=0.33 ad=0.33 ps=2.88 pd=2.88 $ lower half
XMfeed5_upper replica_gate pbias feed_mid5 vdd sky130_fd_pr__pfet_01v8 W=1.15 L=8 as=0.33 ad=0.33 ps=2.88 pd=2.88 $ feed string
XMfeed5_lower feed_mid5 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1.15 L=8 as=0.33 ad=0.33 ps=2.88 pd=2.88 $ lower half
XMfeed6_upper replica_gate pbias feed_mid6 vdd sky130_fd_pr__pfet_01v8 W=1.15 L=8 as=0.33 ad=0.33 ps=2.88 pd=2.88 $ feed string
XMfeed6_lower feed_mid6 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1.15 L=8 as=0.33 ad=0.33 ps=2.88 pd=2.88 $ lower half
XMfeed7_upper replica_gate pbias feed_mid7 vdd sky130_fd_pr__pfet_01v8 W=1.15 L=8 as=0.33 ad=0.33 ps=2.88 pd=2.88 $ feed string
XMfeed7_lower feed_mid7 pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1.15 L=8 as=0.33 ad=0.33 ps=2.88 pd=2.88 $ lower half
XMdiode0_upper replica_gate replica_gate diode_mid0 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ squarer pair unit 1 of 4, upper half
XMdiode0_lower diode_mid0 replica_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lower half
XMdiode1_upper replica_gate replica_gate diode_mid1 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pair unit, upper half
XMdiode1_lower diode_mid1 replica_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lower half
XMdiode2_upper replica_gate replica_gate diode_mid2 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pair unit, upper half
XMdiode2_lower diode_mid2 replica_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lower half
XMdiode3_upper replica_gate replica_gate diode_mid3 vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pair unit, upper half
XMdiode3_lower diode_mid3 replica_gate vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lower half
XMcopy0_upper shunt_gate replica_gate copy_mid0 replica_copy sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ copy unit 1 of 4, own p-well on its source, weak inversion at 12 nA
XMcopy0_lower copy_mid0 replica_gate replica_copy replica_copy sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lower half
XMcopy1_upper shunt_gate replica_gate copy_mid1 replica_copy sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ copy unit 2 of 4
XMcopy1_lower copy_mid1 replica_gate replica_copy replica_copy sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lower half
XMcopy2_upper shunt_gate replica_gate copy_mid2 replica_copy sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ copy unit 3 of 4
XMcopy2_lower copy_mid2 replica_gate replica_copy replica_copy sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lower half
XMcopy3_upper shunt_gate replica_gate copy_mid3 replica_copy sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ copy unit 4 of 4
XMcopy3_lower copy_mid3 replica_gate replica_copy replica_copy sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ lower half
XMcopy_feed_upper shunt_gate pbias copy_feed_mid vdd sky130_fd_pr__pfet_01v8 W=1.18 L=20 as=0.3422 ad=0.3422 ps=2.94 pd=2.94 $ 50 nA into the copy, width trims tap2 to 0.718 V at tt
XMcopy_feed_lower copy_feed_mid pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1.18 L=20 as=0.3422 ad=0.3422 ps=2.94 pd=2.94 $ lower half
* The shunt takes its supply through a switch on pbias. Without a reference the copy carries
* only leakage, the shunt gate floats near 1 V and the string drew 1.4 to 2.8 uA.
XMshunt tap2 shunt_gate shunt_source vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ feeds the string, 1 uA at Vsg 0.64 V
XMshunt_sw shunt_source pbias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ W/L 8 against the pbias unit's 1, a few mV drop at the string current
XMkick shunt_gate replica_gate tap2 vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ start kick, pulls the shunt's gate down beside the copy while the string is down and is off in operation (Vgs -0.03 to -0.2 V); wake-up at ss_cold on the drawn ladder 19.1 us against 20.2 without it (failure note ladder-drawn-wake)
XCshunt shunt_gate vdd sky130_fd_pr__cap_mim_m3_1 W=38.73 L=38.73 $ 3 pF to vdd, the loop's dominant pole, crossover about 65 kHz; referred to vdd it holds the shunt's Vsg against ripple, where a Miller capacitor to tap2 made the shunt a diode from vdd above the loop's bandwidth (failure note string-supply-path); 2 pF left the regulator 53 deg, 4 pF slowed wake-up at ss_cold to 22 us
XCtap2 tap2 vss sky130_fd_pr__cap_mim_m3_1 W=22.36 L=22.36 $ 1 pF, holds the string's top to vss above the loop's bandwidth, against the followers' gate coupling that the servo and the clamp drive; second pole near 230 kHz

* COPY CURRENT TAKEN BACK OUT
* The copy's 50 nA enters the string at the replica tap. A matched pbias copy turned around
* by an NMOS mirror removes it again, so the upper taps see only the string current.
XMreturn_feed_upper return_gate pbias return_feed_mid vdd sky130_fd_pr__pfet_01v8 W=1.18 L=20 as=0.3422 ad=0.3422 ps=2.94 pd=2.94 $ same as the copy feed
XMreturn_feed_lower return_feed_mid pbias vdd vdd sky130_fd_pr__pfet_01v8 W=1.18 L=20 as=0.3422 ad=0.3422 ps=2.94 pd=2.94 $ lower half
XMreturn_diode return_gate return_gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror input
XMreturn replica return_gate vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror output at the replica tap

* STRING
* 54 equal res_high_po units, so every tap is an exact ratio of the replica voltage.
* Vp = 2 tap1 - tap2 is 16 units and the tap separation 19, 0.205 V and 0.244 V at tt.
XR1 s1 string_foot vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ 13 kohm unit, 1 uA through the string
XR2 s2 s1 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR3 s3 s2 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR4 s4 s3 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR5 s5 s4 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR6 s6 s5 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR7 s7 s6 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR8 s8 s7 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR9 s9 s8 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR10 s10 s9 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR11 s11 s10 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR12 s12 s11 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR13 s13 s12 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR14 replica s13 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ replica tap, 0.180 V at tt
XR15 servo_tap replica vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ servo reference, 0.192 V at tt
XR16 s16 servo_tap vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR17 s17 s16 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR18 s18 s17 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR19 s19 s18 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR20 clamp_tap s19 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ clamp tap, 0.258 V at tt, near the curve's minimum at 1.62 V and 70 C
XR21 s21 clamp_tap vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR22 s22 s21 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR23 s23 s22 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR24 s24 s23 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR25 s25 s24 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR26 s26 s25 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR27 s27 s26 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR28 s28 s27 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR29 s29 s28 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR30 s30 s29 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR31 s31 s30 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR32 s32 s31 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR33 s33 s32 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR34 s34 s33 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR35 tap1 s34 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ tap1, 0.449 V at tt
XR36 s36 tap1 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR37 s37 s36 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR38 s38 s37 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR39 s39 s38 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR40 s40 s39 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR41 s41 s40 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR42 s42 s41 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR43 s43 s42 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR44 s44 s43 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR45 s45 s44 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR46 s46 s45 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR47 s47 s46 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR48 s48 s47 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR49 s49 s48 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR50 s50 s49 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR51 s51 s50 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR52 s52 s51 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR53 s53 s52 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ unit
XR54 tap2 s53 vss sky130_fd_pr__res_high_po_0p69 l=24.24 $ tap2, 0.693 V at tt
XMstring_sw string_foot pdl vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ opens the string, under 1 mV drop at 1 uA

* FOLLOWERS
* Each pfet_01v8_lvt sits in its own n-well tied to its source. The fourth one shifts the
* clamp tap for the low-end clamp.
XMfollow_ctrl ctrl_foot vctrl vc vc sky130_fd_pr__pfet_01v8_lvt W=4 L=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 32 um^2 for a 2 mV offset, 0.14 to 1.4 uA over the range at tt, gm/ID 12 at 0.9 V control (L = 6 row, gmid_pfet_01v8_lvt_tt); larger followers slowed vc after the wake-up overshoot (failure note follower-area-wake)
XMfollow_tap1 vss tap1 vr1 vr1 sky130_fd_pr__pfet_01v8_lvt W=4 L=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to the control follower
XMfollow_tap2 vss tap2 vr2 vr2 sky130_fd_pr__pfet_01v8_lvt W=4 L=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to the control follower
XMfollow_clamp limit_gate clamp_tap clamp_source clamp_source sky130_fd_pr__pfet_01v8_lvt W=4 L=8 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched, drains into the limit diode

* FOLLOWER CURRENT SOURCES
XMsource_ctrl0 vc sin vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=6 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ W/L 4 a branch keeps the vr2 source saturated at 1.62 V and 70 C, where the servo lifts vr2 to 1.46 V at 0.3 V control; 72 um^2 a unit, because a mismatch of the branch currents moves the shifts
XMsource_ctrl1 vc sin vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=6 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ second unit
XMsource_tap10 vr1 sin vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=6 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ two units a branch
XMsource_tap11 vr1 sin vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=6 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ second unit
XMsource_tap20 vr2 sin vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=6 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ two units a branch
XMsource_tap21 vr2 sin vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=6 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ second unit
XMsource_clamp0 clamp_gate sin vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=6 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ two units a branch
XMsource_clamp1 clamp_gate sin vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=6 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ second unit

* LOW-END CLAMP
* The clamp pair copies the clamp branch at 1/8 density, so once vctrl falls below the clamp
* tap it holds vc at the shifted clamp tap while feeding I_f/8. The limiter caps the control
* follower at 9/8 I_f and sits at the edge of saturation by design. Its extra 0.1 uA sink
* hangs below a diode on the follower's drain, so it only draws once the limiter holds the
* follower (wake-up overshoot, clamp); as a plain sink it ran in triode at 0.9 V control.
* The tap followers drain straight to vss: their 70 mV lower drain
* moves the shift by under 0.1 mV, and a limiter there held vr1 and vr2 up for 10 us after
* the servo's wake-up overshoot.
XMclamp_diode0 clamp_gate clamp_gate clamp_source clamp_source sky130_fd_pr__nfet_01v8_lvt W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ clamp diode unit, own p-well, gm/ID 27 at L = 1 (gmid_nfet_01v8_lvt_tt)
XMclamp_diode1 clamp_gate clamp_gate clamp_source clamp_source sky130_fd_pr__nfet_01v8_lvt W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ clamp diode unit
XMclamp_diode2 clamp_gate clamp_gate clamp_source clamp_source sky130_fd_pr__nfet_01v8_lvt W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ clamp diode unit
XMclamp_diode3 clamp_gate clamp_gate clamp_source clamp_source sky130_fd_pr__nfet_01v8_lvt W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ clamp diode unit
XMclamp_diode4 clamp_gate clamp_gate clamp_source clamp_source sky130_fd_pr__nfet_01v8_lvt W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ clamp diode unit
XMclamp_diode5 clamp_gate clamp_gate clamp_source clamp_source sky130_fd_pr__nfet_01v8_lvt W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ clamp diode unit
XMclamp_diode6 clamp_gate clamp_gate clamp_source clamp_source sky130_fd_pr__nfet_01v8_lvt W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ clamp diode unit
XMclamp_diode7 clamp_gate clamp_gate clamp_source clamp_source sky130_fd_pr__nfet_01v8_lvt W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ clamp diode unit
XMclamp vdd clamp_gate vc vc sky130_fd_pr__nfet_01v8_lvt W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ one unit against eight, own p-well
XMlimit_diode0 limit_gate limit_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ limit diode unit, carries I_f of the clamp branch, gm/ID 23 at L = 4 (gmid_nfet_01v8_tt)
XMlimit_diode1 limit_gate limit_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ limit diode unit
XMlimit_diode2 limit_gate limit_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ limit diode unit
XMlimit_diode3 limit_gate limit_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ limit diode unit
XMlimit_diode4 limit_gate limit_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ limit diode unit
XMlimit_diode5 limit_gate limit_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ limit diode unit
XMlimit_diode6 limit_gate limit_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ limit diode unit
XMlimit_diode7 limit_gate limit_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ limit diode unit
XMlimit_extra_gate ctrl_foot ctrl_foot extra_mid vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ off at the 60 mV of an unlimited follower, on once the limiter holds it
XMlimit_extra extra_mid nbias vss vss sky130_fd_pr__nfet_01v8 W=1 L=8 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 0.1 uA more sink, so vc falls at 0.15 V/us after a wake-up overshoot
XMlimit_ctrl0 ctrl_foot limit_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ nine units against eight, small gates so limit_gate follows the wake-up
XMlimit_ctrl1 ctrl_foot limit_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ limit unit
XMlimit_ctrl2 ctrl_foot limit_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ limit unit
XMlimit_ctrl3 ctrl_foot limit_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ limit unit
XMlimit_ctrl4 ctrl_foot limit_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ limit unit
XMlimit_ctrl5 ctrl_foot limit_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ limit unit
XMlimit_ctrl6 ctrl_foot limit_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ limit unit
XMlimit_ctrl7 ctrl_foot limit_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ limit unit
XMlimit_ctrl8 ctrl_foot limit_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ limit unit

* INPUT-LEVEL SERVO
* At ss_cold and high control the followers reach their floor current before the lowest tail
* falls to its set level, so the servo rails. A follower on nbias then holds sense_out about
* 0.1 V up, which keeps the mirror load saturated and the drive off, and the servo leaves the
* rail sooner when the control falls.
* Sense pfets on the four tails share a source with one on the servo tap, so the lowest tail
* is held near 0.2 V. Weak inversion keeps the sum of the four dominated by the lowest.
XMsense_tail sense_source pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 0.35 uA tail, sets the slew of sense_out
XMsense0 sense_out t1a sense_source sense_source sky130_fd_pr__pfet_01v8_lvt W=1 L=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gm/ID 12 at balance, L = 1 and 4 rows (gmid_pfet_01v8_lvt_tt), one n-well with the reference
XMsense1 sense_out t1b sense_source sense_source sky130_fd_pr__pfet_01v8_lvt W=1 L=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ sense unit
XMsense2 sense_out t2a sense_source sense_source sky130_fd_pr__pfet_01v8_lvt W=1 L=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ sense unit
XMsense3 sense_out t2b sense_source sense_source sky130_fd_pr__pfet_01v8_lvt W=1 L=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ sense unit
XMsense_ref reference_out servo_tap sense_source sense_source sky130_fd_pr__pfet_01v8_lvt W=1 L=2 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ reference unit
XMload_diode reference_out reference_out vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ mirror load, keeps reference_out near 0.42 V
XMload sense_out reference_out vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ mirror load output
* servo_zero is a port: the window block empties the capacitor in power-down.
XCservo sense_out servo_zero sky130_fd_pr__cap_mim_m3_1 W=38.73 L=38.73 $ 3 pF, dominant pole of the servo loop
XRzero0 servo_zero zero1 vss sky130_fd_pr__res_high_po_0p35 l=22.13 $ 230 kohm at tt in all, a zero near the crossover; a 160 um resistor left 42.8 deg of servo margin at ss, 1.62 V, 70 C with res low, and 240 um left the clamp 42.8 deg at ff_hot with res high; ten units of 22.13 um with their nine extra contact ends make the value of one 230 um resistor
XRzero1 zero1 zero2 vss sky130_fd_pr__res_high_po_0p35 l=22.13 $ zero resistor unit
XRzero2 zero2 zero3 vss sky130_fd_pr__res_high_po_0p35 l=22.13 $ zero resistor unit
XRzero3 zero3 zero4 vss sky130_fd_pr__res_high_po_0p35 l=22.13 $ zero resistor unit
XRzero4 zero4 zero5 vss sky130_fd_pr__res_high_po_0p35 l=22.13 $ zero resistor unit
XRzero5 zero5 zero6 vss sky130_fd_pr__res_high_po_0p35 l=22.13 $ zero resistor unit
XRzero6 zero6 zero7 vss sky130_fd_pr__res_high_po_0p35 l=22.13 $ zero resistor unit
XRzero7 zero7 zero8 vss sky130_fd_pr__res_high_po_0p35 l=22.13 $ zero resistor unit
XRzero8 zero8 zero9 vss sky130_fd_pr__res_high_po_0p35 l=22.13 $ zero resistor unit
XRzero9 zero9 vss vss sky130_fd_pr__res_high_po_0p35 l=22.13 $ zero resistor unit
XMdrive sout sense_out vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ sinks up to 10 uA at ff_hot, gm/ID 26 at L = 1 and 0.9 V control (gmid_nfet_01v8_lvt_tt)
XMfloor_clamp vdd nbias sense_out vss sky130_fd_pr__nfet_01v8 W=2 L=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ holds sense_out near nbias - Vth, about 0.1 V
XMfloor sout nbias vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=8 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ floor of 20 nA a follower
XMservo_diode0 sout sout vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=6 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ four units against two a follower
XMservo_diode1 sout sout vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=6 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ diode unit
XMservo_diode2 sout sout vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=6 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ diode unit
XMservo_diode3 sout sout vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=6 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ diode unit

* POWER-DOWN
XMshunt_off shunt_gate pdl vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ shunt off
XMtap2_off tap2 pdh vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ string top to vss, so shunt leakage cannot float it up
XMclamp_off clamp_gate pdh vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ clamp off
XMdrive_off sense_out pdh vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drive off
XMservo_off sout pdl vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ follower sources off

.ends
