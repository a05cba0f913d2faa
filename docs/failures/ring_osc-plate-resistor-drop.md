# ring_osc: the junctions do not give the band plates a DC path

Seen: with junction areas on every device, the ring without its 1 Gohm plate resistors (netlist
build/dev/h1/cand/Ap.sp: I5-like sizes, starving 56 fins, unit 1.0 fF, no Rl*) failed its
operating point at ff ("Error: Transient op failed, timestep too small",
build/dev/h1/probe/Ap/ff_w1/c26_v55.log); at ss dynamic gmin, true gmin and source stepping all
failed and only ngspice's transient-op fallback found a point (build/dev/h1/probe/Ap/ss_w0/c3_v15.log).
Cause: the cards leave the junction current at BSIM-CMG's defaults; a plate's junction is a
reverse-biased diode of about 1e-15 m^2, whose saturation current (order 1e-19 A) is no DC path
for the solver, and an off switch is only subthreshold leakage.
Fix: the 1 Gohm resistors stay (they load the plates by 0.35 nA at vdd/2, against the
junction's and switch's own leakage); circuits/ring_osc.sp keeps them, as
docs/failures/ring_osc-op-convergence.md first found.
