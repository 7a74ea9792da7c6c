* ============================================================================
* bias_noise.inc : copy of the bias string for its noise part
* ============================================================================
* An extraction keeps no device names, so the bias string's part of the
* noise comes from a copy. The copy sits across vnoise, which holds it at
* 0 V, so it carries no DC current, and fnoise puts its noise current, 4kT/R,
* into nsrc as the Norton equivalent of the string's thermal noise. fnoise
* starts at a gain of 0, so the string is counted once, by its own devices.
* The deck raises the gain to 1 only for the run that reads the part.

vnoise   noise  0  0
xrn1  noise  rn1  0  sky130_fd_pr__res_high_po w=0.35 l=90
xrn2  rn1    rn2  0  sky130_fd_pr__res_high_po w=0.35 l=90
xrn3  rn2    rn3  0  sky130_fd_pr__res_high_po w=0.35 l=90
xrn4  rn3    rn4  0  sky130_fd_pr__res_high_po w=0.35 l=90
xrn5  rn4    rn5  0  sky130_fd_pr__res_high_po w=0.35 l=90
xrn6  rn5    rn6  0  sky130_fd_pr__res_high_po w=0.35 l=90
xrn7  rn6    rn7  0  sky130_fd_pr__res_high_po w=0.35 l=90
xrn8  rn7    0    0  sky130_fd_pr__res_high_po w=0.35 l=90
fnoise   0  xtop.xm.xbias.nsrc  vnoise  0
