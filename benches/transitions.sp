clip_fll transitions bench
* ----------------------------------------------------------------------------
* transitions.sp    RANGE toggles and EN falls on the locked loop
* ----------------------------------------------------------------------------

.param vsupply={vdd}
.param coarse=26 fine=32
.param enable_at=0.2n
.param vctrl_start=0.8

* Request times
* Each request is taken by a register on a CLK_OUT edge, as by the logic that
* CLK_OUT clocks, so every change lands at a known point of the output cycle.
* The low requests toggle RANGE after a falling edge, the high requests after
* a rising edge. EN drops after a rising edge, late in the high phase when
* the drop passes the RC below.
.param to_2m5_low=3.5u to_10m_low=14.5u to_2m5_high=18u to_10m_high=29u
.param drop_at=32.5u drop_ohms=1

.include benches/harness.spice
Vsupply supply_pin 0 {vsupply}
Vtc0 tc0_source 0 {pin(bit(coarse, 0))}
Rtc0 tc0_source tc0 {trim_ohms}

* ----------------------------------------------------------------------------
* Request registers
* ----------------------------------------------------------------------------
Vclear clear_b 0 pwl(0 0 1n 0 {1n + edge} {vsupply})

Vlow  low_request  0 pwl(0 0 {to_2m5_low} 0 {to_2m5_low + edge} {vsupply}
+                        {to_10m_low} {vsupply} {to_10m_low + edge} 0)
Vhigh high_request 0 pwl(0 0 {to_2m5_high} 0 {to_2m5_high + edge} {vsupply}
+                        {to_10m_high} {vsupply} {to_10m_high + edge} 0)
Xlow  clk_out low_request  clear_b 0 0 vdd vdd low_taken  sky130_fd_sc_hd__dfrtn_1
Xhigh clk_out high_request clear_b 0 0 vdd vdd high_taken sky130_fd_sc_hd__dfrtp_1

* RANGE is the XOR of the two registers
Xboth     low_taken high_taken 0 0 vdd vdd both_n      sky130_fd_sc_hd__nand2_1
Xlow_only low_taken both_n     0 0 vdd vdd low_only_n  sky130_fd_sc_hd__nand2_1
Xhigh_only high_taken both_n   0 0 vdd vdd high_only_n sky130_fd_sc_hd__nand2_1
Xrange    low_only_n high_only_n 0 0 vdd vdd range_request sky130_fd_sc_hd__nand2_1
Xrange_n  range_request 0 0 vdd vdd range_n sky130_fd_sc_hd__inv_1

* EN
Venable enable_request 0 pwl(0 0 {enable_at} 0 {enable_at + edge} {vsupply})
Vdrop   drop_request   0 pwl(0 0 {drop_at} 0 {drop_at + edge} {vsupply})
Xdrop   clk_out drop_request clear_b 0 0 vdd vdd drop_taken sky130_fd_sc_hd__dfrtp_1
Rdrop   drop_taken drop_late {drop_ohms}
Cdrop   drop_late  0 250f
Xdrop_n drop_late 0 0 vdd vdd drop_n sky130_fd_sc_hd__inv_1
Xen_n   enable_request drop_n 0 0 vdd vdd en_n sky130_fd_sc_hd__nand2_1

.include circuits/clip_fll.spice
.include build/phase_gen/fll_phase_gen.spice

* Start near lock, with the held samples at the divider ratio
.ic v(xdut.vctrl)={vctrl_start} v(xdut.vin)={0.616*vsupply} v(xdut.vrs)={0.616*vsupply}
+ v(xdut.xvco.ring1)=0

.control
set num_threads=1
save v(clk_out) v(range) v(en) v(xdut.range_held) v(xdut.clamp) v(xdut.vctrl)

* RANGE toggles on the locked loop, with CLK_OUT low and high, then EN drops
* at the start of the high phase. Both ranges run at the 10 MHz step cap.
tran 1n 33u 0 0.25n
write transitions_range.raw v(clk_out) v(range) v(en) v(xdut.range_held) v(xdut.clamp) v(xdut.vctrl)

* EN drops late in the high phase
* alterparam takes one parameter a line and leaves the rest of a line unread
alterparam to_2m5_low=1
alterparam to_10m_low=1
alterparam to_2m5_high=1
alterparam to_10m_high=1
alterparam drop_at=3u
alterparam drop_ohms=220k
reset
tran 1n 3.5u 0 0.25n
write transitions_enable.raw v(clk_out) v(range) v(en) v(xdut.range_held) v(xdut.clamp) v(xdut.vctrl)
.endc
.end
