# ring_osc: too little tuning per band, bands too slow, wrong centring

Three steps of the first cut, all from quick transients in build/dev/ring_osc (q2.py), frequency
of ck0 from its period.

1. Seen (tt): with 4-fin starving devices on 2-fin bias diodes, code 0 ran at 0.85 GHz; with
   16-fin starving devices 14.5 GHz at vctl 0.15 V and 14.9 GHz at 0.55 V (ratio 1.03): the main
   2-fin inverters, not the starving devices, set the speed, and vctl did almost nothing.
   Fix: main inverters 6/6 fins, starving devices 28-32 fins, so the mirrored current limits.
2. Seen (tt): per-band ratio f(0.55 V)/f(0.15 V) = 1.2-1.3 (Kvco about 2.5 GHz/V at 4 GHz) even
   with 2 fins of vctl device: the 2-fin PMOS bias diode carried up to 45 uA/fin, its vgs ran out
   of headroom and the vctl and floor devices went into triode.
   Fix: bias diodes 12 fins (under 8 uA/fin at vctl 0.55 V). Ratio became 1.6, Kvco 4-5 GHz/V.
3. Seen: with 0.5 fF band units and 32-fin starving devices, ss code 3 at 0.15 V gave 5.82 GHz
   (spare-high margin 1.45x) but ff code 28 at 0.55 V gave 3.90 GHz (spare-low margin 1.03x).
   Fix: band unit 0.6 fF (wider capacitance ratio) and 28-fin starving devices (about 12 % less
   current), which balanced the margins: ss code 3 at 0.15 V 5.01 GHz (1.25x), ff code 28 at
   0.55 V 3.25 GHz (1.23x).
After: see the figures of benches/blocks/ring_osc.py at tt, ss and ff in the circuit's header.
