Theta-Tank frequency change for a supply step, just after it and once the divider taps have settled
.include ../spice/theta_tank.spice
.include ../spice/core.spice
.include ../spice/coil.spice
.param vdd=1.2 vtune=0.6 iref=50u code=0 noise_sigma=3.5u supply_step=-20m
.param step_at=67n off_at=160n on_at=700u stop_at=700.067u

* The first burst runs from 5 ns to off_at with the supply step at step_at. The oscillator is then
* off for 700 us while the divider taps settle (slowest time constant about 80 us at the slow
* corner), and on again from on_at.

* supply through 0.5 ohm, stepped with a 100 ps edge
vsupply supply 0 pwl(0 {vdd} {step_at} {vdd} {step_at+100p} {vdd+supply_step})
rsupply supply vddpin 0.5

* device under test, coil and divider input loads
xdut lp ln outp outn en tune b0 b1 irefpin vddpin 0 theta_tank
xcoil lp ln vddpin coil
xloadp outp 0 cap_cmim w=4.47e-6 l=4.47e-6 m=1
xloadn outn 0 cap_cmim w=4.47e-6 l=4.47e-6 m=1

* coarse pins through 1 kohm
vbit0 b0raw 0 {vdd*(code-2*floor(code/2))}
rbit0 b0raw b0 1k
vbit1 b1raw 0 {vdd*floor(code/2)}
rbit1 b1raw b1 1k

* enable twice, tune and reference
venable enraw 0 pwl(0 0 5n 0 5.1n {vdd} {off_at} {vdd} {off_at+100p} 0 {on_at} 0 {on_at+100p} {vdd})
renable enraw en 1k
vtune tuneraw 0 {vtune}
rtune tuneraw tune 1k
ireference vddpin irefpin {iref}

* A trrandom source sets a breakpoint at every one of its steps, so a 10 ps noise source would hold
* the quiet interval to 10 ps. The seeded random current across the tank steps at each enable edge
* instead, which starts the oscillator as the noise of the other benches does. It is also the AC
* probe of the code selection.
inoise ln lp dc 0 ac 1 trrandom(2 {on_at-5n} 4.9n {noise_sigma} 0)

* time step: breakpoints every 5 ps while the oscillator runs, none in the quiet interval
vgrid1 grid1 0 pulse(0 1 4n 5p 5p 5p 20p {ceil((off_at+1n)/20p)})
rgrid1 grid1 0 1meg
vgrid2 grid2 0 pulse(0 1 {on_at-1n} 5p 5p 5p 20p {ceil((stop_at-on_at+1n)/20p)})
rgrid2 grid2 0 1meg

.csparam stop_at={stop_at}
.include select_code.spice
.control
set num_threads=1
save v(lp) v(ln) v(en) v(vddpin) v(xdut.g1) v(xdut.g2) v(xdut.g3)
tran 2p $&stop_at 0 1u
let tank = v(lp) - v(ln)
let en = v(en)
let vddpin = v(vddpin)
let tap1 = v(xdut.g1)
let tap2 = v(xdut.g2)
let tap3 = v(xdut.g3)
set wr_singlescale
set wr_vecnames
* ten digits would print two steps less than 0.01 ps apart at 700 us as one time
set numdgt=12
wrdata supply.dat tank en vddpin tap1 tap2 tap3
.endc
.end
