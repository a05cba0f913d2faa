* bias_source: the bench's bias current of shortreach_pam4_rx (a bench part, not a block of the IP).
* Function: 20 uA into the ibias pin of the bias block, as the specification's Environment says.
* Direction: the current flows from vdd through the source into ibias, i.e. into the pin, where
*   the bias block sinks it in a diode-connected NMOS (ngspice: I n+ n- flows from n+ through
*   the source to n-, so 'Ibias vdd ibias' pushes 20 uA into ibias).
* Topology: one ideal DC current source; iref (default 20u) may be overridden per instance for a
*   fault or a sweep (Xb ibias vdd bias_source iref=18u).
* Ports: ibias (out: the current into the bias block's ibias pin) vdd.
* Sizes: no transistors, so no design/tables row applies; 20 uA is the specification's figure.
* Bench part outside the die's corners: no rscale, cscale or cwire (its current is the spec's
*   fixed 20 uA at every corner).
.subckt bias_source ibias vdd iref=20u
Ibias vdd ibias DC {iref}
.ends bias_source
