* ============================================================================
* maavr_macro.spice : the drawn Maavr macro, four blocks joined
* ============================================================================

* The buffer's supply (vdd_buf) and its feedback input (vref_buf_sense) are
* pins, which the chip ties to VDD and to VREF_BUF at the load. The wires
* between the blocks come from the macro's extraction, so this netlist, which
* LVS compares, holds no capacitor.

.subckt maavr_macro vdd vdd_buf vss vref vtrim code0 code1 code2 code3 code4 code5
+ code6 cmp_en cmp_out buf_en vref_buf vref_buf_sense
xbias vdd vss pgate ngate maavr_bias
xcore vdd vss pgate ngate code0 code1 code2 code3 code4 code5 code6 vref maavr_core
* The output rises with the code, so the comparator says vtrim is above
* vref when the trial bit must be kept.
xcmp  vdd vss pgate cmp_en vtrim vref cmp_out maavr_cmp
xbuf  vdd_buf vss pgate buf_en vref vref_buf_sense vref_buf maavr_buf
.ends maavr_macro
