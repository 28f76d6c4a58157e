Theta-Tank band coverage of the four coarse codes
.include ../spice/theta_tank.spice
.include ../spice/core.spice
.include ../spice/coil.spice
.include fixture.spice
.param vdd=1.2 iref=50u code=0 noise_sigma=3.5u

* enable, reference, and tune stepped from 0.1 to 1.1 V 65 ns after enable
venable enraw 0 pulse(0 {vdd} 5n 100p 100p 1 2)
renable enraw en 1k
ireference vddpin irefpin {iref}
vtune tuneraw 0 pwl(0 0.1 70n 0.1 70.1n 1.1)
rtune tuneraw tune 1k

.control
save v(lp) v(ln) v(tune)
set wr_singlescale
set wr_vecnames

alterparam code = 0
reset
tran 2p 140n 0 2p
let tank = v(lp) - v(ln)
let tune = v(tune)
wrdata coverage_code0.dat tank tune

alterparam code = 1
reset
tran 2p 140n 0 2p
let tank = v(lp) - v(ln)
let tune = v(tune)
wrdata coverage_code1.dat tank tune

alterparam code = 2
reset
tran 2p 140n 0 2p
let tank = v(lp) - v(ln)
let tune = v(tune)
wrdata coverage_code2.dat tank tune

alterparam code = 3
reset
tran 2p 140n 0 2p
let tank = v(lp) - v(ln)
let tune = v(tune)
wrdata coverage_code3.dat tank tune
.endc
.end
