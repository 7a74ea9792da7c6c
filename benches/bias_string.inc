* ============================================================================
* bias_string.inc : copy of the bias degeneration string
* ============================================================================
* The degeneration string of maavr_bias copied leg for leg, for the benches
* that read the string without a device probe: the start-up benches read
* the branch current as v(nsrc) over the copy's resistance, and the noise
* benches read the string's part of the noise from the copy.

.subckt bias_string top bottom
xr1  top  r1     bottom  sky130_fd_pr__res_high_po w=0.35 l=90
xr2  r1   r2     bottom  sky130_fd_pr__res_high_po w=0.35 l=90
xr3  r2   r3     bottom  sky130_fd_pr__res_high_po w=0.35 l=90
xr4  r3   r4     bottom  sky130_fd_pr__res_high_po w=0.35 l=90
xr5  r4   r5     bottom  sky130_fd_pr__res_high_po w=0.35 l=90
xr6  r5   r6     bottom  sky130_fd_pr__res_high_po w=0.35 l=90
xr7  r6   r7     bottom  sky130_fd_pr__res_high_po w=0.35 l=90
xr8  r7   bottom bottom  sky130_fd_pr__res_high_po w=0.35 l=90
.ends bias_string
