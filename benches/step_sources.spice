* enable, tune, and the reference stepped from 60 to 100 percent 130 ns after enable
venable enraw 0 pulse(0 {vdd} 5n 100p 100p 1 2)
renable enraw en 1k
vtune tuneraw 0 {vtune}
rtune tuneraw tune 1k
ireference vddpin irefmeter pwl(0 {0.6*iref} 135n {0.6*iref} 135.1n {iref})
vrefmeter irefmeter irefpin 0
