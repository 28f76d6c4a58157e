Block simulations for the model: C-V of varactor_pair, gm of cross_pair, the pair's passives
* varactor_pair and cross_pair are leaves of the drawn core, so their schematics are included here
.include $header
.include $leaves
.include $netlist
.param vdd=$vdd vtune=0.6 iref=50u

* varactor pair with the tank nodes at vdd as behind the coil
xvaractor vp vn tune gate 0 varactor_pair
vvp vp 0 dc {vdd} ac 1
vvn vn 0 dc {vdd} ac 1
vgate gate 0 dc 0 ac 1
vtune tune 0 dc {vtune}

* the divider, read for the gate bias of each pair
xdivider g0 g1 g2 g3 vdd 0 gate_divider
vsupply vdd 0 dc {vdd}

* cross-coupled pair on the bias cell's tail reference, driven differentially around vdd
xpair cp cn nbias 0 cross_pair
xbias vdd iref nbias nbuf vbuf vdd 0 bias
ireference vdd iref {iref}
vdifference d 0 dc 0
ep cp pmid d 0 0.5
en cn nmid d 0 -0.5
vcp pmid 0 dc {vdd}
vcn nmid 0 dc {vdd}

* copies of the pair's passives, each driven alone
$passives

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
let tap0 = v(g0)
let tap1 = v(g1)
let tap2 = v(g2)
let tap3 = v(g3)
let tail = -i(vcp) - i(vcn)
echo "op vdd $&supply g0 $&tap0 g1 $&tap1 g2 $&tap2 g3 $&tap3 tail $&tail"

* passives at 2.4 GHz
ac lin 1 2.4G 2.4G
$measures
destroy

* C-V of one varactor against gate minus well: at 100 kHz p, n and gate move
* together, so Cc carries no current and the tune source takes both varactors'
setplot const
let points = 231
let vgct = -1.45 + vector(points) * 0.01
let cvar = vgct * 0
let k = 0
while k < points
  alter vgate dc = op1.tune + const.vgct[k]
  ac lin 1 100k 100k
  let const.cvar[k] = imag(i(vtune)) / (2 * 2 * pi * 100e3)
  destroy
  let k = k + 1
end
setplot const
setscale vgct
wrdata cv.dat cvar

* differential current against differential voltage at 100 and 60 percent tail
alter vgate dc = 0
dc vdifference -1 1 0.01
let current = (i(vcp) - i(vcn)) / 2
wrdata gm_100.dat current
alter ireference dc = 30u
dc vdifference -1 1 0.01
let current = (i(vcp) - i(vcn)) / 2
wrdata gm_60.dat current

.endc
.end
