* ==============================================================================
* ta_core.spice  Pairs, tails and reference: the drawn core
* ==============================================================================

.subckt ta_core g1p g1n g2p g2n g3p g3n d1p d1n d2p d2n d3p d3n igcm en vdd vss
xpair1 g1p g1n d1p d1n s1 vss ta_pair1
xpair2 g2p g2n d2p d2n s2 vss ta_pair2
xpair3 g3p g3n d3p d3n s3 vss ta_pair3
xtails s1 s2 s3 igcm bias vss ta_tails
xbias bias igcm en vdd vss ta_bias
.ends ta_core
