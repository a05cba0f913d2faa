# ring_osc: ring stuck at a DC point (internal nets named like band ports)

- Seen: first transistor draft, build/dev/ring_osc quick transient at tt (code 0, vctl 0.35 V):
  the taps sat at 0.57 / 0.40 / 0.46 / 0.54 V for 2 ns and returned there after a 50 uA, 20 ps
  current kick into ck0 (a stable stuck state, frequency 0).
- Cause: the outputs of the B ring's stages 2 and 4 were named `b2` and `b4`, the same names as
  the band-code ports `b2` and `b4`, so two ring nodes were tied to the band sources.
- Fix: the internal ring nets are `ra2 ra4 rb2 rb4`; no internal net shares a port's name.
- After: the same run starts from the symmetric operating point (all taps 0.329 V) and oscillates
  rail to rail within about 100 ps.
