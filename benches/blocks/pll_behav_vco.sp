* pll_behav_vco: behavioural stand-in for ring_osc + two div2 stages, for the rotator bench's
*   closed-loop runs only (not a block of the IP, never listed as a cell).
* Function: a 4 GHz oscillator whose frequency is fc + kvco * (vctl - vpre) + dfhz, followed by
*   an ideal divide-by-4 into rail-to-rail I/Q at 1 GHz; q and qb lag i and ib by a quarter of
*   the 1 GHz period (the div2 convention). Frequency rises with vctl, as the ring's does.
* Topology: the integrator node th holds the phase deviation in 4 GHz cycles (current =
*   frequency deviation * 1e-9 A into 1 nF), so the simulator integrates a small number and
*   its relative tolerance gives sub-ps phase; the outputs are tanh-shaped squares of
*   sin(2 pi (fc t + th) / 4), sharpness ksh (12 gives ~16-20 ps 20-80 % edges). The
*   integrator is off at time 0, so the operating point starts at th = 0.
* Ports: vctl (in) i ib q qb (out, 0..vdd) th (out: phase deviation, 4 GHz cycles) vdd vss.
* Parameters: fc (Hz, the nominal 4 GHz), kvco (Hz/V at 4 GHz), vpre (V), dfhz (Hz, the free
*   running error at vctl = vpre), ksh.
.subckt pll_behav_vco vctl i ib q qb th vdd vss fc=4e9 kvco=8e9 vpre=0.35 dfhz=0 ksh=12
Bth vss th I = (time > 1e-12 ? ({dfhz} + {kvco}*(v(vctl)-{vpre}))*1e-9 : 0)
Cth th vss 1n
Rth th vss 1e12
Bi i vss V = v(vdd)*0.5*(1+tanh({ksh}*sin(2*pi*({fc}*time+v(th))/4)))
Bib ib vss V = v(vdd)*0.5*(1-tanh({ksh}*sin(2*pi*({fc}*time+v(th))/4)))
Bq q vss V = v(vdd)*0.5*(1+tanh({ksh}*sin(2*pi*(({fc}*time+v(th))/4-0.25))))
Bqb qb vss V = v(vdd)*0.5*(1-tanh({ksh}*sin(2*pi*(({fc}*time+v(th))/4-0.25))))
.ends pll_behav_vco
