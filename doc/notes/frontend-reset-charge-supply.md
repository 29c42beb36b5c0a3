# Front end: reset charge and the supply row on the extracted core

The reset PMOS still leaves 3.7 fC to 5.9 fC on C0 at every corner and crossing (frontend_phases, doc/crossings.md),
against 1 fC, and the charge grows less than in proportion to VDD. The supply row was to show whether that matters.

On the extracted front end the supply testbench reads 0.610 %/V at tt and 1.177 %/V at slow, against 0.4 %/V, and
0.314 %/V at fast (`.ci/run` of commit b76a567). The frequency rises with VDD at every corner. So the residue is not
shown harmless, and it stays the first suspect beside VCTRL - Vbal at the VCO's lock point (-131 mV at slow,
crossings table), which the finite OTA gain turns into a supply term. Neither is separated yet; the next step is a
supply run with a dummy reset switch, and one with the OTA tail set for the ring's own current.

The second attempt at the supply row answered the question. With the reset PMOS switches replaced by ideal
switches on PH_RST, the front end's balance slope at tt fell from 0.353 to 0.262 %/V between 1.62 V and 1.8 V and
from 0.214 to 0.136 %/V above, so the residue matters and is not fixed yet. It is the smaller of the two terms,
because the discharge width adds about 0.5 %/V at slow (design note "Loop: where the supply sensitivity comes
from").
