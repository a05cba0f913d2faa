"""refclk: the bench's 1 GHz reference of shortreach_pam4_rx (a bench part, not a block of the IP).

The reference runs at +100 ppm from the transmitter: the transmitter's 1 GHz (8 GBd / 8) has a
period of 1 ns, the reference's is 1 ns / (1 + 100e-6) = 0.99990001 ns. It is rail-to-rail,
0 to vdd (the corner's global parameter {vdd} by default), with 25 ps 0-100 % edges and a 50 %
duty cycle measured at vdd/2: high for period/2 - 25 ps at the top, so that mid-rise to
mid-fall is period/2.

    source_line(t_start_s, name="Vref", node="ref", ref_node="vss", ppm=100.0, vdd="{vdd}")
returns two SPICE lines, the generator and its source resistance,
    Vref ref_src vss PULSE(0 {vdd} <t_start> 25p 25p <period/2 - 25p> <period>)
    RVref_src ref_src ref 50
whose first rising edge starts at t_start_s (0 V until then). The node `node` (the IP's `ref`
pin) is driven through the 50 ohm: the specification wants every bench clock and reference to
come through a real source impedance with real edges, and 50 ohm is the output impedance of a
lab clock generator on its 50 ohm cable (the same 50 ohm per side as the bench transmitter).
The IP's ref pin is a CMOS gate input of a few fF, so 50 ohm adds well under 1 ps to the 25 ps
edges and the open-circuit swing, 0 to vdd, reaches the pin. The generator's own node is
`node` + "_src". A bench part outside the die's corners: it takes no rscale, cscale or cwire
(the 50 ohm is the generator's, not a resistor of the die).
"""

import sys

F_NOMINAL_HZ = 1e9
EDGE_S = 25e-12
R_SOURCE_OHM = 50.0     # a lab clock generator's output impedance (see the module text)
PPM_DEFAULT = 100.0


def period_s(ppm=PPM_DEFAULT):
    """Reference period: 1 ns / (1 + ppm * 1e-6)."""
    if not -1000.0 <= ppm <= 1000.0:
        raise ValueError(f"reference offset {ppm} ppm is outside +-1000 ppm")
    return 1.0 / (F_NOMINAL_HZ * (1.0 + ppm * 1e-6))


def source_line(t_start_s, name="Vref", node="ref", ref_node="vss", ppm=PPM_DEFAULT, vdd="{vdd}"):
    """The reference: a PULSE generator on node + "_src" and its 50 ohm to node (two lines);
    its first rising edge starts at t_start_s."""
    if t_start_s < 0:
        raise ValueError(f"reference start {t_start_s} s is negative")
    return _lines(t_start_s, name, node, ref_node, ppm, vdd)


def continued_source_line(t_start_s, name="Vref", node="ref", ref_node="vss", ppm=PPM_DEFAULT, vdd="{vdd}"):
    """The reference of a run whose reference started at t_start_s (0 <= t_start_s < a period),
    continued in a new run that starts from the old one's state after whole periods: its edges
    at t_start_s + k period for k >= 0, and the one before, at t_start_s - period, already
    under way at t = 0 (the generator's delay is negative: ngspice's PULSE runs its period from
    there, so the waveform at t >= 0 is the old run's, with no edge missing)."""
    period = period_s(ppm)
    if not 0 <= t_start_s < period:
        raise ValueError(f"reference start {t_start_s} s is not within one period ({period} s)")
    return _lines(t_start_s - period, name, node, ref_node, ppm, vdd)


def _lines(t_start_s, name, node, ref_node, ppm, vdd):
    if not name.upper().startswith("V"):
        raise ValueError(f"a voltage source's name starts with V, not {name!r}")
    period = period_s(ppm)
    high = period / 2 - EDGE_S
    src = f"{node}_src"
    return (f"{name} {src} {ref_node} PULSE(0 {vdd} {t_start_s * 1e12:.6f}p {EDGE_S * 1e12:g}p {EDGE_S * 1e12:g}p "
            f"{high * 1e12:.6f}p {period * 1e12:.6f}p)\n"
            f"R{name}_src {src} {node} {R_SOURCE_OHM:g}")


def rising_edge_mid_s(k, t_start_s, ppm=PPM_DEFAULT):
    """Time at which the k-th rising edge (k = 0 first) crosses vdd/2."""
    return t_start_s + k * period_s(ppm) + EDGE_S / 2


if __name__ == "__main__":
    start = float(sys.argv[1]) if len(sys.argv) > 1 else 0.0
    print(source_line(start))
