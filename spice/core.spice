.subckt core p n tune g0 g1 g2 g3 b0 b1 en nbias vdd vss
xpair0 p n tune g0 vss varactor_pair
xpair1 p n tune g1 vss varactor_pair
xpair2 p n tune g2 vss varactor_pair
xpair3 p n tune g3 vss varactor_pair
xbank p n b0 b1 en vdd vss capacitor_bank
xcross p n nbias vss cross_pair
.ends core
