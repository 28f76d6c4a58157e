Theta-Tank enable transient
.include ../spice/theta_tank.spice
.include ../spice/core.spice
.include ../spice/coil.spice
.include fixture.spice
.param vdd=1.2 vtune=0.6 iref=50u code=0 noise_sigma=3.5u

* enable, tune and reference
venable enraw 0 pulse(0 {vdd} 5n 100p 100p 1 2)
renable enraw en 1k
vtune tuneraw 0 {vtune}
rtune tuneraw tune 1k
ireference vddpin irefpin {iref}

.include select_code.spice
.control
save v(lp) v(ln) v(outp) v(outn) v(en) v(vddpin) i(vsupply)
tran 2p 206n 0 2p
let tank = v(lp) - v(ln)
let output = v(outp) - v(outn)
let en = v(en)
let supply = -i(vsupply)
let vddpin = v(vddpin)
set wr_singlescale
set wr_vecnames
wrdata enable.dat tank output en supply vddpin
.endc
.end
