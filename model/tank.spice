* the tank and its drive as the model sees them; the coil is the bench's
.subckt tank_model p n tune g0 g1 g2 g3 b0 b1 vdd vss
npair0 p n tune g0 vss varactor_pair
npair1 p n tune g1 vss varactor_pair
npair2 p n tune g2 vss varactor_pair
npair3 p n tune g3 vss varactor_pair
nbank p n b0 b1 vdd vss capacitor_bank
ncross p n vss cross_pair
.ends tank_model

* the four varactor pairs alone, for their small-signal capacitance
.subckt pairs_model p n tune g0 g1 g2 g3 vss
npair0 p n tune g0 vss varactor_pair
npair1 p n tune g1 vss varactor_pair
npair2 p n tune g2 vss varactor_pair
npair3 p n tune g3 vss varactor_pair
.ends pairs_model
