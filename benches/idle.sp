Theta-Tank disabled current and output
.include ../spice/theta_tank.spice
.include ../spice/core.spice
.include ../spice/coil.spice
.include fixture.spice
.param vdd=1.2 vtune=0.6 iref=50u code=0 noise_sigma=3.5u

* enable held low, tune and reference applied
venable enraw 0 0
renable enraw en 1k
vtune tuneraw 0 {vtune}
rtune tuneraw tune 1k
ireference vddpin irefpin {iref}

* the operating point is taken from a transient, because a failed one falls back silently
.tran 10p 100n
.meas tran supply_a avg i(vsupply) from=50n to=100n
.meas tran output_max max par('v(outp)-v(outn)') from=50n to=100n
.meas tran output_min min par('v(outp)-v(outn)') from=50n to=100n
.meas tran idd_ua param='abs(supply_a)*1e6'
.meas tran swing_mv param='max(abs(output_max),abs(output_min))*1e3'
.end
