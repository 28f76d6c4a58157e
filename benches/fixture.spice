* supply through 0.5 ohm
vsupply supply 0 {vdd}
rsupply supply vddpin 0.5

* device under test, coil with a meter of the tail current at its center tap, and divider input loads
xdut lp ln outp outn en tune b0 b1 irefpin vddpin 0 theta_tank
xcoil lp ln coiltap coil
vtailmeter vddpin coiltap 0
xloadp outp 0 cap_cmim w=4.47e-6 l=4.47e-6 m=1
xloadn outn 0 cap_cmim w=4.47e-6 l=4.47e-6 m=1

* coarse pins through 1 kohm
vbit0 b0raw 0 {vdd*(code-2*floor(code/2))}
rbit0 b0raw b0 1k
vbit1 b1raw 0 {vdd*floor(code/2)}
rbit1 b1raw b1 1k

* tank noise in place of device noise, and the AC probe that drives lp
inoise ln lp dc 0 ac 1 trrandom(2 10p 0 {noise_sigma} 0)
