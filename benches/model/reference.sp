Extracted core in the whole circuit at one tune voltage, the model's reference
.include $header
.include $netlist
.include $root/spice/coil.spice
.include $root/build/lines/lines.spice
.param vdd=$vdd vtune=$tune iref=50u code=0 noise_sigma=3.5u

* supply through 0.5 ohm
vsupply supply 0 {vdd}
rsupply supply vddpin 0.5

* the whole circuit as theta_tank joins it, the core taken from the extracted netlist alone
xlines lp ln p n tank_lines
xcore p n tune g0 g1 g2 g3 b0 b1 en nbias vddpin 0 core
xdivider g0 g1 g2 g3 vddpin 0 gate_divider
xbias en irefpin nbias nbuf vbuf vddpin 0 bias
xbuffer lp ln outp outn nbuf vbuf vddpin 0 buffer
xcoil lp ln vddpin coil
xloadp outp 0 cap_cmim w=4.47e-6 l=4.47e-6 m=1
xloadn outn 0 cap_cmim w=4.47e-6 l=4.47e-6 m=1

* enable, tune, reference and coarse pins as in the whole-circuit benches
venable enraw 0 pulse(0 {vdd} 5n 100p 100p 1 2)
renable enraw en 1k
vtune tuneraw 0 {vtune}
rtune tuneraw tune 1k
ireference vddpin irefpin {iref}
vbit0 b0raw 0 {vdd*(code-2*floor(code/2))}
rbit0 b0raw b0 1k
vbit1 b1raw 0 {vdd*floor(code/2)}
rbit1 b1raw b1 1k

* tank noise in place of device noise, and the AC probe that drives lp
inoise ln lp dc 0 ac 1 trrandom(2 10p 0 {noise_sigma} 0)

.include $root/benches/select_code.spice
.control
set num_threads=1
* the code search may leave its own tune on the source
alter vtune dc = $tune
save v(lp) v(ln) v(en) v(g0) v(g1) v(g2) v(g3) v(tune) v(vddpin)
tran 2p $stop 0 2p
let tank = v(lp) - v(ln)
let en = v(en)
set wr_singlescale
set wr_vecnames
wrdata $output tank en
let last = length(time) - 1
let tap1 = v(g1)[last]
let tap2 = v(g2)[last]
let tap3 = v(g3)[last]
let tap0 = v(g0)[last]
let supply = v(vddpin)[last]
* the tune pin carries the center taps' second-harmonic ripple, so its level is the mean of the last 10 ns
let finish = time[last]
let start = finish - 10e-9
let tuned = 0
meas tran tune_mean avg v(tune) from=$&start to=$&finish
let tuned = tune_mean
echo "taps $&tap0 $&tap1 $&tap2 $&tap3 supply $&supply tune $&tuned"
.endc
.end
