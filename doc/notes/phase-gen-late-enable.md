# Phase generator: a late enable clears the flops, EN only stops the counter

Design review T2 asks that EN falling let the output cycle finish, stop the counter in cycle 0 with CLK_OUT low,
and only then clamp VCTRL. The first attempt took the reset off the counter and the phase flops, and the loop runs
then started from whatever state the simulator's operating point left in them (design note "Phase generator: the
clean stop on EN left the loop's start to the operating point").

Fix. A new block, fll_enable_delay, gives EN_LATE, which rises with EN within 0.2 to 0.4 ns and falls 1.2 us to
2.2 us after it (enable_delay bench: 1.64 us at tt, 2.20 us at slow, 1.22 us at fast). EN_LATE alone clears every
flop of the phase generator and drives the clamp through EN_B, so with EN low in the operating point every flop is
reset and VCTRL is clamped, as before. EN itself is only sampled by the two-flop synchroniser. Once enable_sync is
low the counter runs on to cycle 0 and stops there, the discharge is not started and the reset is held on, so the
flops already hold their cleared values when EN_LATE falls. The longest stop takes two VCO periods to synchronise
and one output period to finish, about 750 ns on the 2.5 MHz range at slow before trim, well inside 1.22 us.

The hold node is a 1.0 pF MIM cap charged from VDD while EN is high and discharged through 1.8 Mohm of
res_xhigh_po once EN falls. A switched NMOS at the foot of the resistor and a snap NMOS on the hold node leave no
static path in either state and make one clean falling edge of EN_LATE (21 ns at slow). The block draws 0.3 nA to
0.8 nA at tt and up to 0.53 uA of leakage at fast.

The held range and its complement now leave the phase generator (RANGE_HELD, RANGE_HELD_B) and drive the OTA
slices, the VCO's control units and its ring loads, so all of them change range at the entry to cycle 0 together
with the discharge leg (review T1). While EN_LATE is low the held range follows RANGE, so a run on 2.5 MHz starts
with the VCO and the integrator on that range. The library has this asynchronous load only as a flop with separate
set and clear, so the synthesis script legalises it to sky130_fd_sc_hd__dfbbp_1. The phase generator now also uses
buf_1, mux2_1 and or2_0 in place of a21oi_1 and a31o_1, and the signoff configuration lists them.

The loop still starts and locks as before. At commit dfb4a63, `signoff sim signoff/clip_fll.toml typ --corner tt`
read 9.9543 MHz and 2.5040 MHz (9.953 MHz and 2.503 MHz before) and 48.66 uA (48.3 uA), `lock --corner tt` read
9.9537 MHz and 4.19 us (4.19 us), `lock --corner slow` read 7.9304 MHz and 4.00 us (7.936 MHz and 4.00 us), and
`trim --corner tt` ended at 0.0066% in two loop runs (0.010%). The transitions testbench and its figures are in the
document "clip-fll RANGE and EN transitions".

The error after a RANGE change is still set by the gap between the two ranges' lock points (5.5 mV of VCTRL at tt,
25 mV at slow), which the loop takes about 3.9 us (5.5 us at slow) to close on 2.5 MHz. The earlier wiring gave
about the same figures at tt, so the error measured in review T1 came from the lock-point gap rather than the
misaligned switching.
