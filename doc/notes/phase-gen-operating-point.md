# Phase generator: the operating point left the phase flops anywhere

A graceful stop on EN falling means that EN can no longer clear the counter and the phase flops, because they must
run on to the end of the output cycle. The first version of that change kept only the enable synchroniser under
EN's clear. In a 400 ns start of the typ deck at tt (EN rising at 0.2 ns from an operating point with EN low, kit
cells from the kit's SPICE), the operating point came up with the reset released, the counter in cycle 0 and the
held range on the 2.5 MHz setting of a 10 MHz run. The first rising edge of CLK_VCO then started a discharge
before any reset, the VCO ran at a quarter of its speed for four edges, and the sample in cycle 2 pulled VIN from
1.109 V to 0.531 V.

No rule that acts on EN alone can fix the operating point and still let a running counter finish, because the
operating point cannot tell EN low at power-up from EN that has just fallen. The phase generator therefore keeps
its counter free and makes the start safe from any state:

- The synchroniser, which EN still clears, masks PH_DCHG_10M, PH_DCHG_2M5 and PH_SMP at their outputs and blocks
  the sample register.
- The counter leaves cycle 0 only while enabled and after the reset was released at the falling edge inside
  cycle 0, which a stopped synchroniser never releases. The first discharge therefore follows a whole reset.
- While stopped, RANGE_HELD is RANGE itself, so the integrator and the VCO see the pin's range in the operating
  point.

The same start then came up in cycle 2 with the discharge register set, which the mask held off, and ran its
first discharge of 24.6 ns against a VCO period of 24.7 ns, two edges after the synchroniser released. VCTRL moved
by 3.3 mV in the first 400 ns. The lock deck, with EN rising at 200 ns and VCTRL at ground, came up with the reset
released, stopped in cycle 0 at the first falling edge, clamped VCTRL at 10 ns, and ran its first discharge of
6.7 ns against a VCO period of 6.8 ns after EN rose. No flop output was left between the rails in either operating
point. Both discharge widths are taken at the buffered outputs, whose rising and falling delays differ by about
0.1 ns.
