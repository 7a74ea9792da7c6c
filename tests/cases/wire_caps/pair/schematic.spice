* ============================================================================
* schematic.spice : two blocks on the test macro
* ============================================================================

.subckt maavr_macro vdd vss vref code0 code1 code2 code3 code4 code5
+ code6 cmp_en
xcore vdd vss pgate code3 vref blk_core
* The comparator's ports take other names than the macro's nets.
xcmp  vdd vss pgate cmp_en vref blk_cmp  $ inp on vref
.ends maavr_macro
