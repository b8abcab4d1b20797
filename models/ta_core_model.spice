* ==============================================================================
* ta_core_model.spice  Behavioural core: three gm cells and vgcm feed
* ==============================================================================
*
* The bench defines ta_gm_stage1 to ta_gm_stage3 (models of ta_gm_cell) with
* the parameters fitted at its corner, and icm, the reference's current into
* the vgcm replica.

.subckt ta_core_model g1p g1n g2p g2n g3p g3n d1p d1n d2p d2n d3p d3n igcm en vdd vss icm=1m

* stages
nstage1 g1p g1n d1p d1n vss ta_gm_stage1
nstage2 g2p g2n d2p d2n vss ta_gm_stage2
nstage3 g3p g3n d3p d3n vss ta_gm_stage3

* reference current into the vgcm replica
ireference vdd igcm dc {icm}
.ends ta_core_model
