* ============================================================================
* bias_string.inc : copy of the bias degeneration string
* ============================================================================
* The degeneration string of maavr_bias copied leg for leg, so v(nsrc) over
* its resistance gives the bias branch current without a device probe. The
* deck's .control reads the resistance as 0.1 / -i(vstring).

vstring  string  0  0.1
xrs1  string  rs1  0  sky130_fd_pr__res_high_po w=0.35 l=90
xrs2  rs1     rs2  0  sky130_fd_pr__res_high_po w=0.35 l=90
xrs3  rs2     rs3  0  sky130_fd_pr__res_high_po w=0.35 l=90
xrs4  rs3     rs4  0  sky130_fd_pr__res_high_po w=0.35 l=90
xrs5  rs4     rs5  0  sky130_fd_pr__res_high_po w=0.35 l=90
xrs6  rs5     rs6  0  sky130_fd_pr__res_high_po w=0.35 l=90
xrs7  rs6     rs7  0  sky130_fd_pr__res_high_po w=0.35 l=90
xrs8  rs7     0    0  sky130_fd_pr__res_high_po w=0.35 l=90
