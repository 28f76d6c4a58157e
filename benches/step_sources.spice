* enable, tune, and the reference stepped from 60 to 100 percent at step_at
venable enraw 0 pulse(0 {vdd} 5n 100p 100p 1 2)
renable enraw en 1k
vtune tuneraw 0 {vtune}
rtune tuneraw tune 1k
ireference vddpin irefmeter pwl(0 {0.6*iref} {step_at} {0.6*iref} {step_at+0.1n} {iref})
vrefmeter irefmeter irefpin 0
