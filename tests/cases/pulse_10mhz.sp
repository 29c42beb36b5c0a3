10 MHz pulse for the raw-file tests
Vclk clk_out 0 pulse(0 1.8 10n 0.2n 0.2n 49.8n 100n)
Rload clk_out 0 1k
.control
set num_threads=1
tran 0.5n 6u
write pulse_10mhz.raw v(clk_out)
.endc
.end
