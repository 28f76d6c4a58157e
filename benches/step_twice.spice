* the reference step without and then with the bench's extra capacitors
.control
save v(lp) v(ln) v(en) i(vrefmeter)
set wr_singlescale
set wr_vecnames

tran 2p 195n 0 2p
let tank = v(lp) - v(ln)
let en = v(en)
let iref = i(vrefmeter)
wrdata step_small.dat tank en iref

alterparam extra_on = 1
reset
tran 2p 195n 0 2p
let tank = v(lp) - v(ln)
let en = v(en)
let iref = i(vrefmeter)
wrdata step_large.dat tank en iref
.endc
