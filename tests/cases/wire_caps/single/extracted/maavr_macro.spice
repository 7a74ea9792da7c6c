* ============================================================================
* maavr_macro.spice : hand-written flat extraction for the tests
* ============================================================================
.subckt maavr_macro vss vref code0 code1 code2 code3 code4 code5 code6 cmp_en
X0 vref xcore_a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
C0 vref vss 110f
C1 vref code3 0.8f
C2 pgate vss 2f
.ends maavr_macro
