# ring_osc: ring sat on its operating point (start-up hung on the solver's residue)

- Seen: benches/blocks/ring_osc.py --corner ss --cwire 3e-16 (first cut, no kick): stuck_runs = 1
  (code 23, vctl 0.55 V: all four taps at 0.3133 V for the whole 113 ns of the longest retry),
  startup_cycles_max = 18.7, hence monotonic_vctl = 0 and monotonic_code = 0. The same bench at
  tt, ss and ff with the nominal cwire had no stuck run and started within 2.0 periods.
- Cause: the operating point is the symmetric point of the ring (all 8 nodes at one voltage).
  It is unstable, but in the simulator the oscillation grows only from the op's residue (the
  four taps differed by about 1 nV); where that residue is balanced, the transient holds the
  equilibrium for ever. A real ring starts from noise; a deck needs a deterministic start.
- Fix: a built-in kick in circuits/ring_osc.sp, `Ikick vss ck0 pulse(0 20u 0 2p 2p 10p 1)`:
  20 uA into ck0 for about 12 ps at the start of every transient, zero in the operating point.
  It needs no port and nothing from the decks that use it.
- After: the same point (ss, cwire 0.3 fF, code 23, vctl 0.55 V) runs at 1.624 GHz with full
  swing after 0.93 periods; ss code 0 at vctl 0.15 V is unchanged (8.426 GHz with and without
  the kick). The full rerun at ss with cwire 0.3 fF then had stuck_runs = 0 and startup_cycles_max = 1.04.
- Later (the doubled-wire work): the kick was itself an ideal source driving a node of the IP
  during the transients whose figures feed the model, against the design rules. It went first
  into the benches (benches/blocks/common.py RING_KICK) and is now gone: every bench starts the
  ring by an .ic of its taps with uic (ck0 at the supply, ck180 at 0, ck90 and ck270 at half the
  supply) and of each clock buffer's input at its tap's voltage (common.ring_start;
  docs/failures/ring_osc-uic-start-coupling-cap.md says why the buffers' inputs are set too).
  The stuck point above (ss, cwire 0.3 fF, code 23, vctl 0.55 V) reaches full swing after 0.60
  periods from that start (build/dev/h1/deck).
