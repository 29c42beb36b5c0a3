# Loop: a .if block in the harness broke the kit's model parameters

The first stability runs switched the coarse LSB driver between a plain source and a register with a `.if` block
in benches/harness.spice. Every loop run then stopped at parse time with "Undefined parameter" for the kit's
capacitor and resistor model parameters (crdlm4, rrdl, cp1f) and a fatal error.

ngspice evaluates `.if` conditions during netlist preprocessing, and the kit's parameter files were then no longer
evaluated in the order they need. The same deck without the `.if` block ran.

The harness now leaves the coarse LSB's complement (tc0_n) to the including deck. The typ and lock decks drive it
from a plain source, and clipfll/loop.py writes either the source or the step register into each run's deck.
