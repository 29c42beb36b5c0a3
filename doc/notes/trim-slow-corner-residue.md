# Trim: two runs left 0.6% to 0.8% at the slow corner

With the TC tap at joint 51 and the svt input pair, accuracy_10m at the slow corner read -1.01% at -40 C against
its 1.0% limit, and accuracy_2m5 -1.05% at 27 C and 1.62 V (`signoff sim signoff/clip_fll.toml accuracy_10m
--corner slow` and `CLIPFLL_FULL=1 signoff sim signoff/clip_fll.toml accuracy_2m5 --corner tt,slow,fast`, before
commit 1631f2d). Most of it was the trim: the part trims of these testbenches stopped after two loop runs, and the
second run landed at -0.55% (10 MHz, code 9/20) and -0.78% (2.5 MHz, code 9/44). At tt and fast it landed within
0.1%.

Cause. At the slow corner the front end balances near 7.8 MHz at 27 C and 1.8 V, so the trim needs about 0.78 of
the nominal C0, which lies among the lowest coarse codes. The first code, from the front end's balance and the
capacitance model of design.py (uniform steps and the fixed part measured at tt), landed 3.9% and 4.0% fast, at
coarse code 6. The second then crossed the step from 7 to 8, where three small bits turn off and bit 3 turns on,
each with its bottom-plate parasitic. A table of C0 against code at each corner (frontend_trim's deck with all 64
coarse codes, outside the project) shows that no linear model in the bits fits the drawn bank better than 0.5%, and
that the fixed part is 0.694 of the nominal C0 at slow against 0.709 at tt.

Fix. The part trims of the accuracy testbenches still stop after two runs where the second lands within 0.25%,
and take a third run from the line through the first two where it does not. Among the runs above only the slow
corner takes it, and accuracy_10m there reads 0.27% at worst with its trim at +0.18% (`.ci/run` of commit 1631f2d),
but its chain grew to 76 minutes. The supply testbench took the third run too in that CI run and did not finish
at slow within its 60 minutes. A slope across the supply carries little of the trim's residue, so the supply
testbench keeps two trim runs at every corner, and its time-out is now 90 minutes after chains of 57 and 58
minutes at tt and fast. The production trim (the trim testbench) keeps its three runs.
