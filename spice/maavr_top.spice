* ============================================================================
* maavr_top.spice : analog blocks of the Maavr macro, joined
* ============================================================================

.subckt maavr_top vdd vss vref vtrim code0 code1 code2 code3 code4 code5 cmp_en cmp_out
+ buf_en vref_buf

* blocks
xbias vdd vss pgate ngate maavr_bias
xcore vdd vss pgate ngate code0 code1 code2 code3 code4 code5 vref maavr_core
* The output rises with the code, so the comparator says vtrim is above
* vref when the trial bit must be kept.
xcmp  vdd vss pgate cmp_en vtrim vref cmp_out maavr_cmp
* The buffer's loop is closed here, so a stability bench can open it
* between out and fb in the block's own netlist.
xbuf  vdd vss pgate buf_en vref vref_buf vref_buf maavr_buf

* estimated wire loads
* Plain capacitors stand for the routing between the blocks, which no layout
* holds yet. Every net inside maavr_core comes from its extraction, so none
* of these stands for a wire of the drawn core.
cw_vref   vref    vss 80f  $ core to comparator, buffer and pin, about 400 um
cw_pgate  pgate   vss 60f  $ mirror bank to comparator and buffer bias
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
cw_buf_en buf_en  vss 10f
cw_vbuf   vref_buf vss 60f  $ buffer to pin, about 300 um
.ends maavr_top
