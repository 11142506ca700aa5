legexpo supply rejection: which nodes follow the ripple
.include cells/core.spice
.include cells/legexpo.spice
.include benches/fixture.spice

* The ripple bench with the macro's nodes saved: each node's ac voltage per volt of ripple on
* vdd (for a node that sets a pfet's Vsg, the ripple of that Vsg). Nodes inside the ladder and
* the combiner are read by their schematic names, so both must be schematics in this run. The
* printed figures are each node's largest ripple from 10 Hz to 10 MHz, in V/V.
Vdd vdd 0 dc {vdd} ac 1
Vdrive drive 0 0.3
Vpd pdrive 0 0
xbench vdd drive pdrive iout supply_converter
Vsense iout sense 0
xload sense 0 load

.control
save i(Vsense) v(xbench.xdut.vc) v(xbench.xdut.vr1) v(xbench.xdut.vr2) v(xbench.xdut.xladder.tap1) v(xbench.xdut.xladder.tap2) v(xbench.xdut.xladder.shunt_gate) v(xbench.xdut.replica) v(xbench.xdut.servo) v(xbench.xdut.pbias) v(xbench.xdut.pcas) v(xbench.xdut.nbias) v(xbench.xdut.io1g1) v(xbench.xdut.fb1) v(xbench.xdut.fb2) v(xbench.xdut.t1a) v(xbench.xdut.t2a) v(xbench.ibias) v(xbench.xdut.xcombiner.sum)
* control 0.3 and 0.9 V, named 0p3 and 0p9
foreach tenth 3 9
  alter Vdrive dc = 0.$tenth
  op
  wrdata probe_op_0p{$tenth}.txt i(Vsense)
  ac dec 10 10 10meg
  let vc = mag(v(xbench.xdut.vc))
  let vr1 = mag(v(xbench.xdut.vr1))
  let vr2 = mag(v(xbench.xdut.vr2))
  let in1 = mag(v(xbench.xdut.vc) - v(xbench.xdut.vr1))
  let in2 = mag(v(xbench.xdut.vc) - v(xbench.xdut.vr2))
  let tap1 = mag(v(xbench.xdut.xladder.tap1))
  let tap2 = mag(v(xbench.xdut.xladder.tap2))
  let shunt_gate = mag(v(xbench.xdut.xladder.shunt_gate))
  let replica = mag(v(xbench.xdut.replica))
  let servo_vsg = mag(1 - v(xbench.xdut.servo))
  let pbias_vsg = mag(1 - v(xbench.xdut.pbias))
  let pcas_vsg = mag(1 - v(xbench.xdut.pcas))
  let nbias = mag(v(xbench.xdut.nbias))
  let io1g1_vsg = mag(1 - v(xbench.xdut.io1g1))
  let fb1 = mag(v(xbench.xdut.fb1))
  let fb2 = mag(v(xbench.xdut.fb2))
  let t1a = mag(v(xbench.xdut.t1a))
  let t2a = mag(v(xbench.xdut.t2a))
  let ibias = mag(v(xbench.ibias))
  let sum = mag(v(xbench.xdut.xcombiner.sum))
  let iout = mag(i(Vsense))
  wrdata probe_0p{$tenth}.txt iout vc vr1 vr2 in1 in2 tap1 tap2 shunt_gate replica servo_vsg pbias_vsg pcas_vsg nbias io1g1_vsg fb1 fb2 t1a t2a ibias sum
  foreach node tap2 tap1 vr2 vr1 vc sum
    let peak = vecmax($node)
    echo "{$node}_peak_0p{$tenth} = $&peak"
  end
end
.endc
.end
