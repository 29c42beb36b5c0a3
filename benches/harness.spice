* ----------------------------------------------------------------------------
* harness.spice    Supply, control drivers and load around clip_fll
* ----------------------------------------------------------------------------
* The including deck sets vsupply, range_2m5, coarse, fine, enable_at,
* ripple_pp, ripple_hz and ripple_delay, and drives tc0_n, the complement of
* the coarse LSB, so that a run can step it through a register.

* Integration accuracy
* The discharge width is the time reference, so its switch edges must be
* resolved to a few ps. At the default reltol the loop reads several tenths of
* a percent of numerical jitter from the switch turn-off. Every deck also caps
* the step (0.25 ns on 10 MHz, 0.5 ns on 2.5 MHz), because the clock comes from
* the ring and sets no breakpoints.
.option reltol=2e-4

* Supply with source impedance
.param ripple_edge = 2n
.param ripple_half = {0.5/ripple_hz}
Vsupply supply_pin 0 pulse({vsupply - ripple_pp/2} {vsupply + ripple_pp/2} {ripple_delay}
+ {ripple_edge} {ripple_edge} {ripple_half - ripple_edge} {2*ripple_half})
Rsupply supply_pin vdd 1

* Control inputs through kit inverters
* Each source holds the complement of its pin, because the inverter flips it.
.param edge = 0.2n
.func pin_n(level) {vsupply*(1 - level)}
.func bit(code, k) {floor(code/2**k) - 2*floor(code/2**(k + 1))}

Ven_n en_n 0 pwl(0 {vsupply} {enable_at} {vsupply} {enable_at + edge} 0)
Vrange_n range_n 0 {pin_n(range_2m5)}
Vtc1_n tc1_n 0 {pin_n(bit(coarse, 1))}
Vtc2_n tc2_n 0 {pin_n(bit(coarse, 2))}
Vtc3_n tc3_n 0 {pin_n(bit(coarse, 3))}
Vtc4_n tc4_n 0 {pin_n(bit(coarse, 4))}
Vtc5_n tc5_n 0 {pin_n(bit(coarse, 5))}
Vtf0_n tf0_n 0 {pin_n(bit(fine, 0))}
Vtf1_n tf1_n 0 {pin_n(bit(fine, 1))}
Vtf2_n tf2_n 0 {pin_n(bit(fine, 2))}
Vtf3_n tf3_n 0 {pin_n(bit(fine, 3))}
Vtf4_n tf4_n 0 {pin_n(bit(fine, 4))}
Vtf5_n tf5_n 0 {pin_n(bit(fine, 5))}


Xen_drive    en_n    0 0 vdd vdd en    sky130_fd_sc_hd__inv_1
Xrange_drive range_n 0 0 vdd vdd range sky130_fd_sc_hd__inv_1
Xtc0_drive   tc0_n   0 0 vdd vdd tc0   sky130_fd_sc_hd__inv_1
Xtc1_drive   tc1_n   0 0 vdd vdd tc1   sky130_fd_sc_hd__inv_1
Xtc2_drive   tc2_n   0 0 vdd vdd tc2   sky130_fd_sc_hd__inv_1
Xtc3_drive   tc3_n   0 0 vdd vdd tc3   sky130_fd_sc_hd__inv_1
Xtc4_drive   tc4_n   0 0 vdd vdd tc4   sky130_fd_sc_hd__inv_1
Xtc5_drive   tc5_n   0 0 vdd vdd tc5   sky130_fd_sc_hd__inv_1
Xtf0_drive   tf0_n   0 0 vdd vdd tf0   sky130_fd_sc_hd__inv_1
Xtf1_drive   tf1_n   0 0 vdd vdd tf1   sky130_fd_sc_hd__inv_1
Xtf2_drive   tf2_n   0 0 vdd vdd tf2   sky130_fd_sc_hd__inv_1
Xtf3_drive   tf3_n   0 0 vdd vdd tf3   sky130_fd_sc_hd__inv_1
Xtf4_drive   tf4_n   0 0 vdd vdd tf4   sky130_fd_sc_hd__inv_1
Xtf5_drive   tf5_n   0 0 vdd vdd tf5   sky130_fd_sc_hd__inv_1

* Device under test
Xdut vdd 0 en range tc0 tc1 tc2 tc3 tc4 tc5 tf0 tf1 tf2 tf3 tf4 tf5 clk_out clip_fll
Cload clk_out 0 20f
