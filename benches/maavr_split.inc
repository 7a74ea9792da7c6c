* ============================================================================
* maavr_split.inc : macro with the buffer's supply and loop brought out
* ============================================================================
* The blocks and wire loads of maavr_top, with two differences that only a
* bench needs: the buffer takes its supply from vdd_buf, so its own current
* can be measured, and its fb input is a pin, so a bench can open the loop
* between vref_buf and fb. Keep the two files in step.

.subckt maavr_split vdd vdd_buf vss vref vtrim code0 code1 code2 code3 code4 code5
+ cmp_en cmp_out buf_en vref_buf fb

* blocks
xbias vdd vss pgate ngate maavr_bias
xcore vdd vss pgate ngate code0 code1 code2 code3 code4 code5 vref maavr_core
xcmp  vdd vss pgate cmp_en vtrim vref cmp_out maavr_cmp
xbuf  vdd_buf vss pgate buf_en vref fb vref_buf maavr_buf

* estimated wire loads
cw_vref   vref     vss 80f
cw_pgate  pgate    vss 60f
cw_ngate  ngate    vss 20f
cw_vtrim  vtrim    vss 30f
cw_code0  code0    vss 10f
cw_code1  code1    vss 10f
cw_code2  code2    vss 10f
cw_code3  code3    vss 10f
cw_code4  code4    vss 10f
cw_code5  code5    vss 10f
cw_en     cmp_en   vss 10f
cw_out    cmp_out  vss 10f
cw_buf_en buf_en   vss 10f
cw_vbuf   vref_buf vss 60f
.ends maavr_split
