* ============================================================================
* maavr_top.spice : the Maavr macro as a chip ties its pins
* ============================================================================

* The buffer runs from VDD and its sense pin is closed on VREF_BUF, as the
* chip does at the load.

.subckt maavr_top vdd vss vref vtrim code0 code1 code2 code3 code4 code5 code6 cmp_en cmp_out
+ buf_en vref_buf
xm vdd vdd vss vref vtrim code0 code1 code2 code3 code4 code5 code6 cmp_en cmp_out buf_en vref_buf
+  vref_buf maavr_macro
.ends maavr_top
