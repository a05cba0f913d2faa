# slicer_offset: operating points at ff that the rescue did not find, with the redesigned CTLE and slicer

**Seen.** Bench slicer_offset stopped at ff in both clean-clone CI runs of the front end's redesign (tt and ss
ran through):
1. CI run of 11c9d46 from 2026-12-20T17:55Z: the run's very first trim deck (seed mm01,
   trim_mm01_00, solved from the state guesses alone) found no operating point: dynamic and true
   gmin stepping and source stepping failed ("singular matrix" at the slicers' reset devices'
   thermal nodes), and so did its rescue with OP_RESCUE.
2. CI run of d146117 from 19:07Z: the first lane deck of seed mm25 (after0_mm25_00) failed the same
   way, rescue included.

**Cause.** Not found in full: the operating point of these decks (eight slicers with the buffered
pull-ups, the redesigned CTLE, the DACs and clock buffers at ff) is sensitive to the
.nodeset guesses of the slicers' internal nodes. The same trim deck converged without guesses for
the new nodes ra / rb (scratch build/dev/opfix/a against b of 2026-12-20; ra / rb guesses had come
with the two-sided T1 search in c32538f and were dropped in d146117); the same lane deck converged
with guesses for ra / rb (build/dev/opfix/e) and without any slicer internal-node guess
(build/dev/opfix/c).

**First fix, wrong.** A last rescue without the slicers' internal-node .nodeset line
(NAME_fresh), but built on the rescued deck, so it kept OP_RESCUE; the by-hand deck that had
converged (build/dev/opfix/c) had neither. In signoff sim run build/dev/so_ff13 of 2026-12-20
(bench slicer_offset at ff, commit 3b8fa38) seed mm25's after0 deck failed all three ways again,
and the after-stop CI run of 3b8fa38 failed in its spec group (the part of its log on record does not name the bench).

**Fix.** The third attempt (NAME_fresh) is the deck without the slicers' guesses and without
OP_RESCUE; a fourth (NAME_fresh_rescue) adds OP_RESCUE back. The .ic of each slicer's stated
decision stays, so the measurement is the same
(test_the_last_operating_point_rescue_drops_only_the_slicer_guesses,
test_fresh_rescue_after_two_failed_operating_points). The failed deck of build/dev/so_ff13 without
both converged by hand (after0_mm25_00_fresh2 there, 7 CPU s).
