* ============================================================================
* schematic.spice : one block on the test macro
* ============================================================================

.subckt maavr_macro vss vref code0 code1 code2 code3 code4 code5 code6
+ cmp_en
xcore vss vref code3 pgate blk_core
.ends maavr_macro
