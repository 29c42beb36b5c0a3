# Findings testbenches ran at 1.8 V at every corner

At `signoff sim signoff/clip_fll.toml integrator_gain --corner fast` the run deck held the corner's `.param vdd=1.98` from the sign-off header and, below it, the deck's own `.param vdd = 1.8`. ngspice keeps the last definition, so the integrator and VCO testbenches ran at 1.8 V at the slow and fast corners. The front-end testbenches also set their own temperature (27 C, and 125 C with 1.98 V in frontend_leakage), and signoff refuses a run whose temperature differs from the corner's, so each of them could run at one corner only.

The decks were written to run on their own, with the kit's `.lib` section, a temperature and a supply of their own. Every findings testbench now takes the models, the temperature and vdd from the sign-off header, and tools/crossings.py writes the same header for the crossings.

vco_tuning and vco_supply also drove RANGE through sky130_fd_sc_hd__inv_2, which is not in the configuration's cell list, so signoff simulated that cell's schematic while every other kit cell came from its layout. Both now use sky130_fd_sc_hd__inv_1.
