# slicer_offset: thresholds wandered with the operating point's slicer state

**Seen.** Early cuts of the slicer_offset bench started each deck from whatever operating point
ngspice found. One seed's units, bisected over 12 steps at tt, gave thresholds that differed by
up to 2 mV between two otherwise equal runs, one whose decks took the previous deck's node
voltages as a starting guess and one that solved every operating point afresh (scratch runs
`build/dev/h3/scratch/diag_ns_80` and `diag_nons_80`: slicer 7 -66.9 / -68.8 mV, slicer 4
96.2 / 95.2 mV). The operating point of a slicer in reset leaves q and qb at their metastable
middle (0.346 / 0.352 V in the first trim deck), and where Newton ended depended on its start.

**Cause.** The slicer remembers its previous decision: with q and qb held at 0 / vdd before the
edge, the thresholds lay 3.7-4.9 mV lower than with 1 / 0 (`build/dev/h3/scratch/diag_h0`,
`diag_h1`, same seed, all eight slicers). The threshold after a 0 is the lower one, so the
memory favours a change of decision. A start from the metastable middle, or from one or the
other state depending on the guess, gave one of these thresholds or something between them.

**Fix.** Every deck states each slicer's previous decision: q / qb held at it by .ic (released at
t = 0), the internal nodes guessed, oa / ob held too for the slicers whose clock is high at
t = 0; the state is checked at t = 0 and just before the slicer's clock edge. Offsets are
measured after a 0 and after a 1, and the printed maxima take the worse; the trim decks start
after a 0 (noise-free, the RTL's count then compares exactly as with the true sequence, which
alternates between the two thresholds).

Two further start-up failures of the same cut: a guess copied from an earlier deck at other
codes sent Newton into gmin stepping (about 300-400 iterations instead of 5-20), because the
DACs' bit inverters started at the wrong rail; the copied guesses now leave out every node that
a deck sets itself, and the DAC inverters get theirs from the code. And one operating point of
42 unit decks solved without a guess failed outright ("Transient op failed, timestep too small",
`build/dev/h3/scratch/nonodeset_tt`, deck after1_mm02_02); the run's first seed now runs its
first deck of a kind alone and the other seeds start from its node voltages, and a deck whose
operating point fails is run once more with finer gmin and source stepping. The failed deck
converged both ways (with another seed's guesses directly; with the finer stepping by source
stepping).

One more, at ff: the run's first lane deck (data mode, series offset sources), solved from the
state guesses alone, failed its operating point, and so did its rerun with finer stepping
(signoff attempt at ff, deck after0_mm01_00, copied to `build/dev/h3/scratch/ff_op`). With the
same seed's trim-deck node voltages as guesses (cal left out) it converged with no stepping at
all; a seed's first lane deck now starts from its own trim decks' guesses.

**After.** tt, ss, ff, 30 seeds each (signoff runs, copied to `build/dev/h3/runs/<corner>`): every
corner completed; 0 / 4 / 0 decks were run again for a slicer not yet decided at the read time,
none for a failed operating point. A 2-seed check at tt gave the same offsets, zero codes and
figures with every operating point solved afresh as with the copied guesses
(`build/dev/h3/check_guesses`). The memory (hysteresis_min_mv / _max_mv) is 2.9 / 6.6 mV at tt,
3.6 / 8.1 at ss, 3.4 / 7.8 at ff, and it is what after_trim_max_mv (6.16 / 7.22 / 7.84 mV) is
made of: the trimmed thresholds after a 0 lie within one code below zero (-2.16 ... +0.03 mV at
every corner), those after a 1 up to the figure above.
