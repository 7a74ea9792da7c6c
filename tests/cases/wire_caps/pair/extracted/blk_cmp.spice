* ============================================================================
* blk_cmp.spice : hand-written block extraction for the tests
* ============================================================================
.subckt blk_cmp vdd vss bias en inp
X0 a inp bias vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
C0 inp vss 4f
C1 inp en 0.1f
C2 bias vss 3f
C3 bias en 0.05f
C4 vdd vss 0.5f
C5 a inp 0.6f
.ends blk_cmp
