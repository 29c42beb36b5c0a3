# Loop: read near 10 MHz at four alignments, the ripple row misses at slow and fast

The ripple row had passed at every corner with 0.272% at worst at slow. Those runs used the nominal code, so at
slow the loop ran at 7.94 MHz, and they read two ripple phases half a ripple period apart. The shift depends on
where the supply edges meet the loop's cycle, and at 7.94 MHz that meeting point drifts from one ripple period to
the next, which averages it out.

The ripple testbench now runs at the trim's first code, near 10 MHz, where about ten output periods fill one
ripple period and the edges meet nearly the same point of every cycle. It reads four alignments a quarter output
period apart, each as the mean frequency by time over whole ripple periods. The worst shifts were these.

| corner | clean frequency | four ripple periods (slow only) | two ripple periods |
|--------|-----------------|---------------------------------|--------------------|
| tt     | 10.007 MHz      |                                 | -0.247%            |
| slow   | 10.178 MHz      | -0.371%                         | -0.526%            |
| fast   | 9.608 MHz       |                                 | -0.338%            |

The two-period figures come from the `.ci/run` of commit 8bde987, and the four-period figure from `signoff sim
signoff/clip_fll.toml ripple --corner slow` on commit 7c05e71. The row misses its 0.3% at slow and fast. The four
alignments at slow read -0.156%, -0.526%, -0.249% and -0.290% over two ripple periods. Over four the worst reads
less, because at 10.18 MHz the meeting point drifts by 0.18 of an output period each ripple period and the longer
mean spans more of the alignments.

Cause, not yet shown. The shift is negative at nearly every alignment. The DC slope explains only about -0.02% of
it (a square ripple of 50 mV about 1.8 V, with 1.37 %/V below 1.8 V and about 0.6 %/V above at slow and 27 C), so
most of it comes from where the edges fall in the cycle. The supply path of the discharge width, which sets most
of the DC slope at slow (design note "Loop: where the supply sensitivity comes from"), is the first suspect,
because an edge inside the discharge moves its width directly.

Fix, not yet made. The row stands in signoff/pending with its figures. The supply row's next attempt (both edges
of the discharge width from matched paths) is the one to try for both rows.
