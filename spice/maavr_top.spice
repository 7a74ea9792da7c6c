* ============================================================================
* maavr_top.spice : analog blocks of the Maavr macro, joined
* ============================================================================

* ----------------------------------------------------------------------------
* maavr_macro : the blocks and the wires between them
* ----------------------------------------------------------------------------
* The buffer's supply (vdd_buf) and its feedback input (fb) are ports, so a
* bench can measure the buffer's own current and open its loop between
* vref_buf and fb. Every bench simulates this one netlist.

.subckt maavr_macro vdd vdd_buf vss vref vtrim code0 code1 code2 code3 code4 code5
+ code6 cmp_en cmp_out buf_en vref_buf fb

* blocks
xbias vdd vss pgate ngate maavr_bias
xcore vdd vss pgate ngate code0 code1 code2 code3 code4 code5 code6 vref maavr_core
* The output rises with the code, so the comparator says vtrim is above
* vref when the trial bit must be kept.
xcmp  vdd vss pgate cmp_en vtrim vref cmp_out maavr_cmp
xbuf  vdd_buf vss pgate buf_en vref fb vref_buf maavr_buf

* estimated wire loads
* Plain capacitors stand for the routing between the blocks, which no layout
* holds yet. Every net inside a drawn block comes from its extraction, so
* none of these stands for a wire inside a block.
cw_vref   vref     vss 80f  $ core to comparator, buffer and pin, about 400 um
cw_pgate  pgate    vss 60f  $ mirror bank to comparator and buffer bias
cw_ngate  ngate    vss 20f
cw_vtrim  vtrim    vss 30f
cw_code0  code0    vss 10f
cw_code1  code1    vss 10f
cw_code2  code2    vss 10f
cw_code3  code3    vss 10f
cw_code4  code4    vss 10f
cw_code5  code5    vss 10f
cw_code6  code6    vss 10f
cw_en     cmp_en   vss 10f
cw_out    cmp_out  vss 10f
cw_buf_en buf_en   vss 10f
cw_vbuf   vref_buf vss 60f  $ buffer to pin, about 300 um
.ends maavr_macro

* ----------------------------------------------------------------------------
* maavr_top : the macro as a chip uses it
* ----------------------------------------------------------------------------
* The buffer runs from VDD and its loop is closed at the pin.

.subckt maavr_top vdd vss vref vtrim code0 code1 code2 code3 code4 code5 code6 cmp_en cmp_out
+ buf_en vref_buf
xm vdd vdd vss vref vtrim code0 code1 code2 code3 code4 code5 code6 cmp_en cmp_out buf_en vref_buf
+  vref_buf maavr_macro
.ends maavr_top
