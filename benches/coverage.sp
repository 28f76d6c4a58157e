Theta-Tank band coverage of the two coarse codes nearest the band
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

* The code nearest the band center and its neighbour toward the center are simulated. Any other
* code lies farther from the band, so the best margin of these two is a lower bound of all four.
.include select_code.spice
.control
let first = $code_chosen
let second = first - 1
if $frequency_chosen > 2.44175e9
  let second = first + 1
end
if second > 3
  let second = 2
end
if second < 0
  let second = 1
end
set code_first = $&first
set code_second = $&second

save v(lp) v(ln) v(tune)
set wr_singlescale
set wr_vecnames
foreach code $code_first $code_second
  alterparam code = $code
  reset
  tran 2p 140n 0 2p
  let tank = v(lp) - v(ln)
  let tune = v(tune)
  set file = coverage_code{$code}.dat
  wrdata $file tank tune
end
.endc
.end
