* ============================================================================
* maavr_top.spice : analog blocks of the Maavr macro, joined
* ============================================================================

.subckt maavr_top vdd vss vref vtrim code0 code1 code2 code3 code4 code5 cmp_en cmp_out

* blocks
xbias vdd vss pgate ngate maavr_bias
xcore vdd vss pgate ngate code0 code1 code2 code3 code4 code5 vref maavr_core
* The output rises with the code, so the comparator says vtrim is above
* vref when the trial bit must be kept.
xcmp  vdd vss pgate cmp_en vtrim vref cmp_out maavr_cmp

* estimated wire loads
* Plain capacitors stand for the routing between the blocks, which no layout
* holds yet. Every net inside maavr_core comes from its extraction, so none
* of these stands for a wire of the drawn core.
cw_vref   vref    vss 60f  $ core to comparator and pin, about 300 um
cw_pgate  pgate   vss 40f  $ mirror bank to comparator tail
cw_ngate  ngate   vss 20f
cw_vtrim  vtrim   vss 30f
cw_code0  code0   vss 10f
cw_code1  code1   vss 10f
cw_code2  code2   vss 10f
cw_code3  code3   vss 10f
cw_code4  code4   vss 10f
cw_code5  code5   vss 10f
cw_en     cmp_en  vss 10f
cw_out    cmp_out vss 10f
.ends maavr_top
