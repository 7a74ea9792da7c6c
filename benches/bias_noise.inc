* ============================================================================
* bias_noise.inc : thermal noise of the bias degeneration string
* ============================================================================
* The kit's res_high_po_0p35, which maavr_bias uses and its extraction
* gives, is noiseless in ngspice: its resistors are expressions of their own
* voltage. A copy of the string in the kit's noisy res_high_po of w = 0.35
* sits across vnoise, which holds it at 0 V, so it carries no DC current. Its
* noise current, 4kT/R, is put into nsrc by fnoise as the Norton equivalent
* of the string's own thermal noise. The copy's model reads about 12 % less
* resistance than the 0p35 model, so the noise put in is slightly more than
* the string's.

vnoise   noise  0  0
xrn1  noise  rn1  0  sky130_fd_pr__res_high_po w=0.35 l=90
xrn2  rn1    rn2  0  sky130_fd_pr__res_high_po w=0.35 l=90
xrn3  rn2    rn3  0  sky130_fd_pr__res_high_po w=0.35 l=90
xrn4  rn3    rn4  0  sky130_fd_pr__res_high_po w=0.35 l=90
xrn5  rn4    rn5  0  sky130_fd_pr__res_high_po w=0.35 l=90
xrn6  rn5    rn6  0  sky130_fd_pr__res_high_po w=0.35 l=90
xrn7  rn6    rn7  0  sky130_fd_pr__res_high_po w=0.35 l=90
xrn8  rn7    0    0  sky130_fd_pr__res_high_po w=0.35 l=90
fnoise   0  xtop.xm.xbias.nsrc  vnoise  1
