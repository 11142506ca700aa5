.subckt squarer vdd vss vin vref nbias pcas io1g fbo fb taila tailb

* Every pair unit is two nfet_01v8_lvt 2/13 in series, because the bins end at L = 20.
* The lvt flavour takes about 0.13 V off the pairs' common mode, which the vr2 follower's
* source needs at 1.62 V and 70 C. The 2/26 unit puts IB'/c near 0.15 V^2, so the square law
* reaches past the largest input of both squarers.

* PAIR A
XA1U io1g vin a1_mid vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ small device
XA1L a1_mid vin taila vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ small device, lower half
XA2U vdd vref a2_mid vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ big device, unit 1 of 3 (k = 3)
XA2L a2_mid vref taila vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ big device, unit 1 lower half
XA3U vdd vref a3_mid vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ big device, unit 2 of 3
XA3L a3_mid vref taila vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ big device, unit 2 lower half
XA4U vdd vref a4_mid vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ big device, unit 3 of 3
XA4L a4_mid vref taila vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ big device, unit 3 lower half

* PAIR B
XB1U io1g vref b1_mid vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ small device, same unit as pair A
XB1L b1_mid vref tailb vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ small device, lower half
XB2U vdd vin b2_mid vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ big device, unit 1 of 3
XB2L b2_mid vin tailb vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ big device, unit 1 lower half
XB3U vdd vin b3_mid vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ big device, unit 2 of 3
XB3L b3_mid vin tailb vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ big device, unit 2 lower half
XB4U vdd vin b4_mid vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ big device, unit 3 of 3
XB4L b4_mid vin tailb vss sky130_fd_pr__nfet_01v8_lvt W=2 L=13 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ big device, unit 3 lower half

* The big devices carry the unused Io2 straight to vdd. With their drains 0.8 V above the small
* devices', a series unit carries 4 to 8% more at the same gate (tt, 3 to 170 nA), which the
* squarer's IB' and c as measured on the range bench include.

* TAIL SINKS
XTA1 taila nbias vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 1 uA reference unit, Vdsat near 0.1 V under the 0.2 V tail
XTA2 taila nbias vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ second unit, IB_t = 2 uA
XTB1 tailb nbias vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 1 uA reference unit
XTB2 tailb nbias vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ second unit, IB_t = 2 uA

* CURRENT FEEDBACK
XFD1 fb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ feedback diode unit 1 of 20, the whole Io1, 0.1 to 0.4 uA a unit, gm/ID 18 to 12 (L = 16 row, gmid_nfet_01v8_tt); 2/16 is the one copy unit of the core
XFD2 fb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XFD3 fb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XFD4 fb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XFD5 fb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XFD6 fb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XFD7 fb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XFD8 fb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XFD9 fb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XFD10 fb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XFD11 fb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XFD12 fb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XFD13 fb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XFD14 fb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XFD15 fb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XFD16 fb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XFD17 fb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XFD18 fb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XFD19 fb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XFD20 fb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode unit
XFA1 taila fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit 1 of 18 on tail a: 18 against 20 diode units is m = 0.9
XFA2 taila fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFA3 taila fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFA4 taila fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFA5 taila fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFA6 taila fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFA7 taila fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFA8 taila fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFA9 taila fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFA10 taila fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFA11 taila fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFA12 taila fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFA13 taila fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFA14 taila fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFA15 taila fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFA16 taila fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFA17 taila fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFA18 taila fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFB1 tailb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit 1 of 18 on tail b
XFB2 tailb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFB3 tailb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFB4 tailb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFB5 tailb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFB6 tailb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFB7 tailb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFB8 tailb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFB9 tailb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFB10 tailb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFB11 tailb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFB12 tailb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFB13 tailb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFB14 tailb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFB15 tailb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFB16 tailb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFB17 tailb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit
XFB18 tailb fb vss vss sky130_fd_pr__nfet_01v8 W=2 L=16 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sink unit

* IO1 COLLECTOR
* lvt units keep io1g about 0.6 V below vdd. Regular pfet_01v8 units (Vth near 1 V) put it
* 1.1 V below and push the small devices into triode beyond |Vin| of 0.3 V.
XP1A collector_drain io1g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ shared collector unit, two 12/16 fingers on one drain, 384 um^2 for the 1:1 and 2:1 copies, Vth near 0.45 V (gmid_pfet_01v8_lvt_tt); 30/20 units took wake-up at ff_hot to 23 us
XP1B collector_drain io1g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ second finger
XP2A collector_drain io1g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ shared collector unit
XP2B collector_drain io1g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ second finger
XP3A collector_drain io1g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ shared collector unit
XP3B collector_drain io1g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ second finger
XP4A collector_drain io1g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ shared collector unit
XP4B collector_drain io1g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ second finger
XPC1 io1g pcas collector_drain vdd sky130_fd_pr__pfet_01v8 W=6 L=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ wide-swing cascode, unit 1 of 4, gm/ID near 15 at 8 uA (gmid_pfet_01v8_tt, L = 1)
XPC2 io1g pcas collector_drain vdd sky130_fd_pr__pfet_01v8 W=6 L=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ cascode unit
XPC3 io1g pcas collector_drain vdd sky130_fd_pr__pfet_01v8 W=6 L=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ cascode unit
XPC4 io1g pcas collector_drain vdd sky130_fd_pr__pfet_01v8 W=6 L=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ cascode unit

* IO1 COPY
* The whole Io1 goes into the feedback diode. A 1:1 copy matches better than the 2:4 one, the
* twenty diode units average their own offsets, and the fb gates charge twice as fast.
XQ1A copy_drain io1g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ four collector units copy the whole Io1
XQ1B copy_drain io1g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ second finger
XQ2A copy_drain io1g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ copy unit
XQ2B copy_drain io1g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ second finger
XQ3A copy_drain io1g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ copy unit
XQ3B copy_drain io1g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ second finger
XQ4A copy_drain io1g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ copy unit
XQ4B copy_drain io1g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=16 as=3.48 ad=3.48 ps=24.58 pd=24.58 $ second finger
XQC1 fbo pcas copy_drain vdd sky130_fd_pr__pfet_01v8 W=6 L=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ one cascode unit a copy unit, same drain voltage as the collector
XQC2 fbo pcas copy_drain vdd sky130_fd_pr__pfet_01v8 W=6 L=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ cascode unit
XQC3 fbo pcas copy_drain vdd sky130_fd_pr__pfet_01v8 W=6 L=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ cascode unit
XQC4 fbo pcas copy_drain vdd sky130_fd_pr__pfet_01v8 W=6 L=1 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ cascode unit
.ends
