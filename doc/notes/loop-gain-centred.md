# Loop: shorter runs at L near 0.25 failed at slow, so CINT stays at eighteen units

With CINT at eighteen units (17.6 pF) the stability testbench fitted L = 0.18, 0.20 and 0.15 on the 10 MHz range
at tt, slow and fast, and 0.22, 0.20 and 0.16 on the 2.5 MHz range, all at the nominal code (`.ci/run` of commit
1631f2d). The slower pole of z^2 - z + L then decays by about 0.8 a period, and every loop run spends some 40
periods settling before its 32-period window, which sets most of CI's time.

Attempt. CINT of fourteen units of 21.8 um x 21.8 um (about 13.5 pF) raises L by about 1.3. With it, loop runs of
68 periods (32 to settle, 32 in the window, 4 spare), a meter whose window opens from a bound on the tail's bias,
and the stability testbench at the trim's first code fitted (work tree of commit c45fbc4 with that change,
`signoff sim signoff/clip_fll.toml stability --corner tt`, then `--corner slow,fast`):

| range   | tt                      | slow                     | fast                    |
|---------|-------------------------|--------------------------|-------------------------|
| 10 MHz  | L 0.228, overshoot 2.5% | L 0.162, overshoot 3.5%  | L 0.340, overshoot 3.2% |
| 2.5 MHz | L 0.233, overshoot 0.7% | L 0.238, overshoot 2.3%  | L 0.262, overshoot 2.6% |

The 10 MHz figures at slow and fast fall outside 0.2 to 0.3: the OTA's gm and the VCO's gain move in opposite
directions over the corners, and no single CINT centres both ends.

Failure. The short runs did not hold at slow (`signoff sim signoff/clip_fll.toml accuracy_10m --corner slow
--samples 0` on the same tree). The temperature runs at 1.62 V started up to 8.6% off, because the start comes
from the front end's balance and the loop locks about 3.5% away from it at slow, and a start that far off decays
by about 0.86 a period, not 0.5, as the integrator slews. Every temperature run needed a continuation, and the
continuation at -40 C restarted 10% off. The locked period also wanders by about 0.02% with a cycle of some 16 to
20 periods; two span differences of that wander stand clear of the jitter floor with a ratio near 1, so the bias
bound refused windows that were settled (the -40 C run was within 0.02% from its tenth period on). The supply
run of the same tree refused its 1.62 V segment for the same reason.

Fix, in part. CINT stays at eighteen units, so L stays near 0.15 to 0.22 and is not centred. The window rule now
counts the wander as noise: it reads the scatter of six-period means about a line over the record's second half,
and takes probes within twice that scatter at the scatter's size (clip-fll, section 4.1 "Frequency meter"). Every run starts near lock,
because the trim's first code is searched on the front end, which the loop follows within about 0.05% (design note
"Trim: the first code from the capacitance table started the slow runs 3.8% off"), and runs are planned at a decay
of 0.88 a period, 63 periods from a start 0.6% off against 72 to 83 before. The supply testbench is one run at the
first code with the supply stepped, and ripple and stability run at that code too.
