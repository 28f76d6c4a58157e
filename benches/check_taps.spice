* The extra capacitors name the extracted core's center taps. ngspice would take a missing net for a
* new floating node, so each tap must sit at the tune voltage, as rppd holds it, or the run stops.
.control
op
let k = 0
while k < 4
  let offset = 0
  if k = 0
    let offset = abs(v(xdut.xcore.xpair0_ct) - v(tune))
  end
  if k = 1
    let offset = abs(v(xdut.xcore.xpair1_ct) - v(tune))
  end
  if k = 2
    let offset = abs(v(xdut.xcore.xpair2_ct) - v(tune))
  end
  if k = 3
    let offset = abs(v(xdut.xcore.xpair3_ct) - v(tune))
  end
  if offset > 0.01
    echo error: center tap of xpair$&k is $&offset V off the tune voltage, so the net is missing
    let stop_on_missing_center_tap = missing_center_tap_net
  end
  let k = k + 1
end
.endc
