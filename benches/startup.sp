Theta-Tank small-signal loop gain at start-up
.include ../spice/theta_tank.spice
.include ../spice/core.spice
.include ../spice/coil.spice
.include fixture.spice
.param vdd=1.2 vtune=0.6 iref=50u code=0 noise_sigma=3.5u

* enabled, at rest on the symmetric operating point
venable enraw 0 {vdd}
renable enraw en 1k
vtune tuneraw 0 {vtune}
rtune tuneraw tune 1k
ireference vddpin irefpin {iref}

* loop gain is the pair's negative conductance over the tank's loss, both at resonance
.include select_code.spice
.control
op
ac lin 2001 1.6G 3.6G
let admittance = 1/v(lp,ln)
let susceptance = imag(admittance)
let conductance = real(admittance)
meas ac f_on when susceptance=0
meas ac g_on find conductance when susceptance=0
set conductance_on = $&g_on

alter ireference dc = 0
op
ac lin 2001 1.6G 3.6G
let admittance = 1/v(lp,ln)
let susceptance = imag(admittance)
let conductance = real(admittance)
meas ac f_off when susceptance=0
meas ac g_off find conductance when susceptance=0

let loop_gain = (g_off - $conductance_on)/g_off
let rp_ohm = 1/g_off
echo loop_gain = $&loop_gain
echo tank_rp_ohm = $&rp_ohm
.endc
.end
