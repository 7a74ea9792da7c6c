* ============================================================================
* blk_core.spice : hand-written block extraction for the tests
* ============================================================================
.subckt blk_core vdd vss pgate code3 out
X0 out a vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
C0 out vss 10f
C1 out code3 0.3f
C2 a out 2f
C3 pgate vss 5f
C4 pgate code3 0.2f
C5 a code3 1f
C6 vdd vss 1f
.ends blk_core
