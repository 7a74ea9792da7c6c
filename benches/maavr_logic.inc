* ============================================================================
* maavr_logic.inc : trim logic in d_cosim between standard cells
* ============================================================================
* A deck that includes this file must define .param vdd. signoff writes the
* project's root in place of $ROOT in the library path, so a plain ngspice
* run needs a copy with the path written out (make test-logic makes one).
* Ramp the supply from 0 V in every deck. With the supply already up at the
* operating point, each buf_1 whose input is low passes a rising edge into
* the logic while the operating point converges (CLK and CODE_LOAD too).

.subckt maavr_logic vdd vss clk rst_n start cmp code_load
+ code_in0 code_in1 code_in2 code_in3 code_in4 code_in5 code_in6
+ code0 code1 code2 code3 code4 code5 code6 cmp_en busy done

* input buffers
xiclk   clk       vss vss vdd vdd bclk   sky130_fd_sc_hd__buf_1 $ smallest buffer, one gate load on each pin
xirst   rst_n     vss vss vdd vdd brst   sky130_fd_sc_hd__buf_1
xistart start     vss vss vdd vdd bstart sky130_fd_sc_hd__buf_1
xicmp   cmp       vss vss vdd vdd bcmp   sky130_fd_sc_hd__buf_1
xiload  code_load vss vss vdd vdd bload  sky130_fd_sc_hd__buf_1
xiin0   code_in0  vss vss vdd vdd bin0   sky130_fd_sc_hd__buf_1
xiin1   code_in1  vss vss vdd vdd bin1   sky130_fd_sc_hd__buf_1
xiin2   code_in2  vss vss vdd vdd bin2   sky130_fd_sc_hd__buf_1
xiin3   code_in3  vss vss vdd vdd bin3   sky130_fd_sc_hd__buf_1
xiin4   code_in4  vss vss vdd vdd bin4   sky130_fd_sc_hd__buf_1
xiin5   code_in5  vss vss vdd vdd bin5   sky130_fd_sc_hd__buf_1
xiin6   code_in6  vss vss vdd vdd bin6   sky130_fd_sc_hd__buf_1

* input bridges
* The thresholds sit inside the swing of a buf_1 output at the lowest
* supply (1.4 V), so a level between them reaches the logic as unknown.
ain [bin6 bin5 bin4 bin3 bin2 bin1 bin0 bload bcmp bstart brst bclk]
+   [din6 din5 din4 din3 din2 din1 din0 dload dcmp dstart drst dclk] logic_in
.model logic_in adc_bridge in_low=0.5 in_high=0.9 rise_delay=50p fall_delay=50p

* trim logic
* The order of each vector follows din[11:0] and dout[9:0] of
* rtl/maavr_trim_cosim.sv, most significant bit first. The delay is a
* sky130_fd_sc_hd__dfrtp_1 clock-to-output time at tt. d_cosim warns once of
* an impossible delay at the first time step, when the reset values leave
* the logic, and then sends them 1 ps later.
atrim [din6 din5 din4 din3 din2 din1 din0 dload dcmp dstart drst dclk]
+     [ddone dbusy den dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] logic_trim
.model logic_trim d_cosim simulation="$ROOT/build/logic/maavr_trim_cosim.so" delay=350p

* output bridges
* Edges of 150 ps stand for the internal net that drives each output
* buffer.
aout [ddone dbusy den dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+    [odone obusy oen ocode6 ocode5 ocode4 ocode3 ocode2 ocode1 ocode0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=150p t_fall=150p input_load=1.5f

* output buffers
xodone  odone  vss vss vdd vdd done   sky130_fd_sc_hd__buf_2 $ drives a segment switch driver and its wire
xobusy  obusy  vss vss vdd vdd busy   sky130_fd_sc_hd__buf_2
xoen    oen    vss vss vdd vdd cmp_en sky130_fd_sc_hd__buf_2
xocode0 ocode0 vss vss vdd vdd code0  sky130_fd_sc_hd__buf_2
xocode1 ocode1 vss vss vdd vdd code1  sky130_fd_sc_hd__buf_2
xocode2 ocode2 vss vss vdd vdd code2  sky130_fd_sc_hd__buf_2
xocode3 ocode3 vss vss vdd vdd code3  sky130_fd_sc_hd__buf_2
xocode4 ocode4 vss vss vdd vdd code4  sky130_fd_sc_hd__buf_2
xocode5 ocode5 vss vss vdd vdd code5  sky130_fd_sc_hd__buf_2
xocode6 ocode6 vss vss vdd vdd code6  sky130_fd_sc_hd__buf_2
.ends maavr_logic
