# lane bench: the data run at a 2 ps step aborted at the channel's output

**Seen.** `signoff sim signoff/shortreach_pam4_rx.toml lane --corner tt` at commit 828c9b0: the
data run (the whole lane, largest step 2 ps) stopped at 5.708 ns with "Timestep too small ...
trouble with node chp" (the channel's output into the AC coupling), so the bench exited 1 and
every lane row at tt was unmeasured. The same command's run with every wire load doubled
(cwire = 0.3 fF), also at 2 ps, ran to the end (0 errors in 136 symbols). A 3 ns test of the tt
data deck at 2 ps had run clean and matched the 1 ps run within 0.7 mV and 0.25 ps
(`build/dev/speed`), which is why 2 ps had been taken to cut the run's cost by a third.

**Cause.** Not analysed to the end. The kit's tool notes warn that ASAP7 decks may need a step of
1 ps or less; an earlier run saw the same abort at the channel node with a 5 ps step. The
abort comes at the node between the channel's T line and its RLGC ladder and the pads, where a
larger step leaves ngspice's step control room to collapse; whether it does depends on the run,
so a short clean test proves nothing.

**Fix.** Every deck with the channel in it runs at 1 ps again (the data run, the front-end
training); only the clock trainings, which have no channel, stay at 2 ps. To hold the cost the
data run compares 130 symbols (the limit asks for 127) after 8 of settling, since it starts at
its operating point; the bench's time-out is 55 minutes (a lane run at 1 ps costs about 88 CPU
seconds a nanosecond of the whole lane).
