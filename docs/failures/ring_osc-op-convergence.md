# ring_osc: operating point did not converge with a band capacitor switched on

- Seen: build/dev/ring_osc quick runs at tt, code 16 (and code 1), vctl 0.15 V: "Transient op
  failed, timestep too small" after gmin and source stepping failed; code 0 converged. Removing the
  cross-coupled inverters did not help.
- Cause: each band capacitor's plate net is reached in DC only through its NMOS switch (the
  capacitor is open), so with the switch on the operating point has vds = 0 on a node with no other
  DC path, where the BSIM-CMG (OSDI) Newton iteration does not settle.
- Fix: a 1 Gohm ({1g*rscale}) resistor from each plate net to vss, standing for the capacitor's
  leakage. It draws at most 0.7 nA a net (40 nets: under 30 nA), nothing against the ring's
  0.2-0.7 mA.
- After: the same point converges (tap 0.326 V at op) and every run of
  benches/blocks/ring_osc.py at tt, ss and ff starts from its operating point.
