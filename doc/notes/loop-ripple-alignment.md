# Loop: read near 10 MHz at four alignments, the ripple row misses at slow

The ripple row had passed at every corner with 0.272% at worst at slow. Those runs used the nominal code, so at
slow the loop ran at 7.94 MHz, and they read two ripple phases half a ripple period apart. The shift depends on
where the supply edges meet the loop's cycle, and at 7.94 MHz that meeting point drifts from one ripple period to
the next, which averages it out.

The ripple testbench now runs at the trim's first code, near 10 MHz, where ten output periods fill one ripple
period and the edges meet the same point of every cycle. It reads four alignments a quarter output period apart,
each as the mean frequency over four whole ripple periods by time. At slow (-40 C, 1.62 V, code 8/41, 10.177 MHz)
the shifts were -0.144%, -0.371%, -0.112% and -0.127%, so the row misses its 0.3% at the second alignment
(`signoff sim signoff/clip_fll.toml ripple --corner slow` on the tree of commit 7c05e71).

Cause, not yet shown. The shift is negative at every alignment. The DC slope explains only about -0.02% of it
(a square ripple of 50 mV about 1.8 V, with 1.37 %/V below 1.8 V and about 0.6 %/V above at slow and 27 C), so most of it
comes from where the edges fall in the cycle. The supply path of the discharge width, which sets most of the DC
slope at slow (design note "Loop: where the supply sensitivity comes from"), is the first suspect, because an edge
inside the discharge moves its width directly.

Fix, not yet made. The row stands in signoff/pending with its figure. The supply row's next attempt (both edges
of the discharge width from matched paths) is the one to try for both rows.
