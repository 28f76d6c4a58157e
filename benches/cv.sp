C-V of one varactor of varactor_pair against its gate-to-center-tap voltage
* varactor_pair is a leaf of the drawn core, so its schematic is included here
.include ../build/core/varactor_pair.spice

.param vdd=1.2
.param vtune=0.6

* tank nodes at vdd as behind the coil
X1 p n tune gate 0 varactor_pair
Vp p 0 dc {vdd} ac 1
Vn n 0 dc {vdd} ac 1
Vg gate 0 dc 0 ac 1
Vt tune 0 dc {vtune}

* the divider, read for the gate bias of each pair
X2 g0 g1 g2 g3 supply 0 gate_divider
Vd supply 0 dc {vdd}

.control
set num_threads=1
op
let supply = v(p)
let tune = v(tune)
let tap0 = v(g0)
let tap1 = v(g1)
let tap2 = v(g2)
let tap3 = v(g3)
setplot const
let points = 231
let vgct = -1.45 + vector(points) * 0.01
let cvar = vgct * 0
let cpair = vgct * 0
let gpair = vgct * 0
let vdd = vgct * 0 + op1.supply
let g0 = vgct * 0 + op1.tap0
let g1 = vgct * 0 + op1.tap1
let g2 = vgct * 0 + op1.tap2
let g3 = vgct * 0 + op1.tap3
let k = 0

* At 100 kHz p, n and gate move together, so Cc carries no current and the
* tune source takes the current of both varactors. At 2.4 GHz, where the gate
* resistors no longer hold the gate nodes, p and n move apart for the pair's
* differential capacitance and conductance.
while k < points
  alter Vg dc = op1.tune + const.vgct[k]
  alter Vp ac = 1
  alter Vn ac = 1
  alter Vg ac = 1
  ac lin 1 100k 100k
  let const.cvar[k] = imag(i(Vt)) / (2 * 2 * pi * 100e3)
  destroy
  alter Vn ac = -1
  alter Vg ac = 0
  ac lin 1 2.4G 2.4G
  let const.cpair[k] = -imag(i(Vp)) / (2 * 2 * pi * 2.4e9)
  let const.gpair[k] = -real(i(Vp)) / 2
  destroy
  let k = k + 1
end
setplot const

* figures
let cmax = vecmax(cvar)
let cmin = vecmin(cvar)
let k = 0
let v_min = 0
while k < points
  if cvar[k] = cmin
    let v_min = vgct[k]
  end
  let k = k + 1
end
let cmax_ff = cmax * 1e15
let cmin_ff = cmin * 1e15
let cpair_max_ff = vecmax(cpair) * 1e15
let cpair_min_ff = vecmin(cpair) * 1e15
echo "cmax_ff = $&cmax_ff"
echo "cmin_ff = $&cmin_ff"
echo "v_min_v = $&v_min"
echo "cpair_max_ff = $&cpair_max_ff"
echo "cpair_min_ff = $&cpair_min_ff"
let rpair_min_kohm = 1e-3 / vecmax(gpair)
echo "rpair_min_kohm = $&rpair_min_kohm"

* table: vgct (gate minus tune), cvar (one varactor), cpair and gpair (pair), vdd and the taps
setscale vgct
set wr_singlescale
set wr_vecnames
wrdata cv.dat cvar cpair gpair vdd g0 g1 g2 g3
.endc

.end
