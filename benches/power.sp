* power: mission-mode supply power, logic through its power-on reset
* ============================================================================
* power.sp : supply power with the fused code loaded, CLK static
* ============================================================================
.include spice/maavr_top.spice
.include benches/maavr_logic.inc
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

* BUF_EN follows the supply when buf_level is 1, for the buffered mode, and
* stays low by default.
.param buf_level = 0
.csparam buf_requested = {buf_level}

* ----------------------------------------------------------------------------
* Supply, macro and logic
* ----------------------------------------------------------------------------
* vsense only splits the macro's share of the supply current from the
* logic's, and both shares come from vdd.
vdd     vdd      0        pwl(0 0 10u {vdd})
vsense  vdd      vdd_top  0
xtop    vdd_top 0 vref vtrim code0 code1 code2 code3 code4 code5 code6 cmp_en cmp_out buf_en vref_buf maavr_top
vbuf_en sbuf_en  0        pwl(0 0 10u {buf_level * vdd})
rbuf_en sbuf_en  buf_en   1k
xlogic  vdd 0 clk rst_n start cmp_out code_load ci0 ci1 ci2 ci3 ci4 ci5 ci6
+       code0 code1 code2 code3 code4 code5 code6 cmp_en busy done maavr_logic
cl      vref     0        2p
cl_buf  vref_buf 0        2p
rvt     vtrim    0        10meg       $ VTRIM left open in mission mode
cbusy   busy     0        2f          $ one flop input
cdone   done     0        2f

* ----------------------------------------------------------------------------
* Power-on reset and fused code
* ----------------------------------------------------------------------------
* RST_N is held low for 50 us from power-up, then CODE_LOAD takes code 37
* of range 1 (1100101, 101) at 100 us. CLK and TRIM_START stay low for the whole run.
vrst    srst     0        pwl(0 0 50u 0 50.1u {vdd})
vload   sload    0        pwl(0 0 100u 0 100.05u {vdd} 101u {vdd} 101.05u 0)
vfuse   sfuse    0        pwl(0 0 10u {vdd})
rclk    clk      0        1k
rstart  start    0        1k
rrst    srst     rst_n    1k
rload   sload    code_load 1k
rci0    sfuse    ci0      1k
rci1    ci1      0        1k
rci2    sfuse    ci2      1k
rci3    ci3      0        1k
rci4    ci4      0        1k
rci5    sfuse    ci5      1k
rci6    sfuse    ci6      1k

.tran 1u 2m
.control
run

* ----------------------------------------------------------------------------
* Late-window power
* ----------------------------------------------------------------------------
meas tran vdd_end  find v(vdd) at=2m
meas tran supply_a avg i(vdd) from=1.5m to=2m
meas tran top_a    avg i(vsense) from=1.5m to=2m
let half = vdd_end / 2
let power_all_uw = -1e6 * supply_a * vdd_end
let top_na = 1e9 * top_a
let logic_na = -1e9 * supply_a - top_na

* ----------------------------------------------------------------------------
* Code and enable seen by the macro
* ----------------------------------------------------------------------------
meas tran code0_reset_v find v(code0) at=40u
meas tran code1_reset_v find v(code1) at=40u
meas tran code2_reset_v find v(code2) at=40u
meas tran code3_reset_v find v(code3) at=40u
meas tran code4_reset_v find v(code4) at=40u
meas tran code5_reset_v find v(code5) at=40u
meas tran code6_reset_v find v(code6) at=40u
meas tran code0_end_v find v(code0) at=2m
meas tran code1_end_v find v(code1) at=2m
meas tran code2_end_v find v(code2) at=2m
meas tran code3_end_v find v(code3) at=2m
meas tran code4_end_v find v(code4) at=2m
meas tran code5_end_v find v(code5) at=2m
meas tran code6_end_v find v(code6) at=2m
meas tran cmp_en_reset_v find v(cmp_en) at=40u
meas tran cmp_en_end_v   find v(cmp_en) at=2m
let code_reset = (code0_reset_v gt half) + 2 * (code1_reset_v gt half) + 4 * (code2_reset_v gt half) + 8 * (code3_reset_v gt half) + 16 * (code4_reset_v gt half) + 32 * (code5_reset_v gt half) + 64 * (code6_reset_v gt half)
let code_end = (code0_end_v gt half) + 2 * (code1_end_v gt half) + 4 * (code2_end_v gt half) + 8 * (code3_end_v gt half) + 16 * (code4_end_v gt half) + 32 * (code5_end_v gt half) + 64 * (code6_end_v gt half)

* ----------------------------------------------------------------------------
* Buffer mode seen by the macro
* ----------------------------------------------------------------------------
meas tran buf_en_end_v   find v(buf_en) at=2m
meas tran vref_end_v     find v(vref) at=2m
meas tran vref_buf_end_v find v(vref_buf) at=2m
let buffered  = buf_en_end_v gt half
let buffer_ok = (buffered eq buf_requested) & ((buffered eq 0) | (abs(vref_buf_end_v - vref_end_v) lt 0.01 * vref_end_v))

echo top_na = $&top_na
echo logic_na = $&logic_na
echo power_all_uw = $&power_all_uw
echo code_reset = $&code_reset
echo code_end = $&code_end
echo cmp_en_reset_v = $&cmp_en_reset_v
echo cmp_en_end_v = $&cmp_en_end_v
echo buffered = $&buffered

* power_uw is printed only when the macro draws at least half of its 425 nA
* budget, the logic shows the loaded code and, with BUF_EN high, VREF_BUF
* follows VREF within 1%. A dead bias, a library that d_cosim failed to load
* or a buffer that never enabled then fails the row instead of passing on
* leakage. The buffer takes its bias from pgate, so a dead bias keeps the
* macro below 212 nA in the buffered mode as well.
if top_na ge 212 & code_end eq 101 & buffer_ok
  echo power_uw = $&power_all_uw
else
  echo power_uw not printed because the bias, the logic or the buffer is not running
end
.endc
.end
