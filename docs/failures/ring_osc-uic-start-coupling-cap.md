# ring_osc: a uic start of the ring taps alone left the clock buffers' coupling capacitors charged

- Seen: the block measurements of the ring (measure_ring) with the 20 uA kick replaced by an .ic
  of the four ring taps with uic (r0 at the supply, r180 at 0, r90 and r270 at half the supply,
  every other node at 0 V), against the kicked start from the operating point, ss
  (build/dev/h1/after_tapsonly/ss against build/dev/h1/before/ss): the lock frequency read in
  the first segment of a run came out 0.29 % higher (4.0147 against 4.0031 GHz) and the lock
  vctl 2.5 mV lower (0.3601 against 0.3626 V); at tt 1.6 mV lower, and the PLL step's start
  36 ps late came out 47.6 ps late (40.2 with the kick). A single 5 ns run at ss, band 8, vctl
  0.363 V (build/dev/h1/start/ss_b8) showed the ring's period rising from 249.08 ps in the
  first nanosecond to 249.89 ps at 5 ns.
- Cause: each clk_buf couples its tap through Cac (10 fF) into its input x, which Rfb (200 kohm)
  self-biases near half the supply. With uic, x starts at 0 V while its tap starts at the
  supply or half of it, so Cac starts charged to the tap's full start voltage and x sits far
  below its switching point; it recovers through Rfb with a time constant of about
  200 kohm x 10 fF = 2 ns. While x is off its bias the ring's period is off: 0.3 % short at ss,
  band 8, vctl 0.363 V, and 0.2 % long in the first periods at tt, band 0, vctl 0.15 V
  (build/dev/h1/start/tt_b0); the likely
  path is the first inverter's gate capacitance, which the tap sees through Cac and which
  depends on x's bias (not isolated further).
- Fix: the start (the shared ring_start of the block measurements) also sets each buffer's
  input x to its tap's start voltage, so that Cac starts uncharged; in operation its charge is
  the tap's mean minus x's self-bias, both near half the supply.
- After: the same 5 ns run gives 249.95-249.98 ps from the second period on; measure_ring
  against the kicked start (build/dev/h1/after/{tt,ss,ff} against build/dev/h1/before/{tt,ss,ff}):
  lock vctl +0.04 / +0.37 / -0.00 mV, lock frequency -0.001 / -0.057 / -0.004 % at tt / ss /
  ff; the PLL step at tt starts 36.5 ps late.
- The lane bench's clock training (benches/lane.py) started the ring the same way with the taps
  only; it now takes the same shared start (common.ring_start with the buffers' inputs). Its
  figures with this start are those of the signoff run that the datasheet names.
