* ============================================================================
* maavr_macro.spice : hand-written flat extraction for the tests
* ============================================================================
.subckt maavr_macro vdd vss vref code0 code1 code2 code3 code4 code5 code6 cmp_en
X0 vref xcore_a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X1 xcmp_a vref pgate vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X2 vref vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 VREF vss 112.7f
C1 vref code3 8e-16
C2 xcore_a vref 2.4e-15
C3 vref cmp_en 0.0003p
C4 xcmp_a vref 6e-16
C5 vref code5 0.2f
C6 pgate vss 45f
C7 vss pgate 3e-15
C8 pgate code3 0.5f
C9 pgate
+ cmp_en 0.75f
C10 xcore_a code3 1f
C11 vdd vss 0.0315p
C12 code3 vss 12f
C13 cmp_en vss 9f
C14 vref vref 7f
.ends maavr_macro
