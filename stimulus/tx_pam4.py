"""tx_pam4: the bench transmitter of shortreach_pam4_rx (a bench part, not a block of the IP).

Seeded PRBS7 (x^7 + x^6 + 1), Gray-coded PAM4 at 8 GBd, written as a SPICE subcircuit.

PRBS7: the state holds the last seven bits, b[n-1] in bit 0 ... b[n-7] in bit 6; each step
makes b[n] = b[n-7] xor b[n-6] (bit 6 xor bit 5: taps 7 and 6 of x^7 + x^6 + 1), shifts it in
at bit 0 and outputs it. The seed is the starting state (not output); the zero state would lock
the register at zero, so a zero seed is refused. The bit period is 127; symbols take two bits,
so since 127 is odd the symbol sequence repeats after 127 symbols (254 bits).

Gray PAM4 (the logic's map, levels -3 -1 +1 +3 = 00 01 11 10): symbol n takes bits 2n (MSB) and
2n+1 (LSB): 00 -> -3, 01 -> -1, 11 -> +1, 10 -> +3.

The subcircuit 'tx_pam4 outp outn vss' (write_subckt):
  Vp srcp vss PWL(...)   Thevenin source per side: V_CM + level * 100 mV
  Vn srcn vss PWL(...)   and V_CM - level * 100 mV
  Rp srcp outp 50        50 ohm series per side
  Rn srcn outn 50
  Cp outp vss 150f       150 fF of pad per side
  Cn outn vss 150f
600 mVppd means: into a matched 100 ohm differential load at DC (50 ohm per side to a common
node), the differential voltage v(outp) - v(outn) swings 600 mV peak to peak, levels -300, -100,
+100, +300 mV. The Thevenin source is twice that: 1.2 Vppd open circuit, i.e. +-300 / +-100 mV
per side around V_CM.
V_CM = 0.45 V (open-circuit common mode): the receiver is AC coupled, so it is free; 0.45 V is
near rx_term's common mode, so the coupling capacitors hold almost no charge at the operating
point.
Timing: symbol n's edge starts at launch_time_s(n) = t_first_s + n * ui_s and is a 25 ps 0-100 %
linear ramp from the previous level (before symbol 0: the idle level, 0 V differential); the
level then holds until the next boundary. The PWL has a breakpoint at every symbol boundary,
even where the level does not change. UI = 125 ps (8 GBd) unless ui_s says otherwise.
center_time_s(n) is the middle of symbol n between the midpoints of its edges:
launch + 12.5 ps + UI/2.
These are bench sources outside the die's corners: no rscale, cscale or cwire.

Run:  .venv/bin/python stimulus/tx_pam4.py --seed lane_default --count 254 --out FILE.sp
"""

import argparse
import pathlib
import sys

# Readable names of the fixed seeds (7-bit PRBS7 starting states).
SEEDS = {
    "lane_default": 0b1010110,   # the lane bench's stimulus
    "all_ones": 0b1111111,       # starts with the longest run of ones
    "lone_one": 0b0000001,       # starts with the longest run of zeros behind it
    "model_check": 0b0110011,    # a second pattern phase for model-against-transistor checks
}

PRBS_PERIOD = 127
MIN_COUNT = 127
GRAY = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}
UI_S = 125e-12
EDGE_S = 25e-12
T_FIRST_DEFAULT_S = 1e-9
R_SERIES_OHM = 50.0
C_PAD_F = 150e-15
V_CM = 0.45
V_STEP_THEVENIN = 0.100   # per side, per unit of level: +-3 -> +-300 mV open circuit
SWING_MVPPD = 600.0       # differential peak to peak into a matched 100 ohm load


def _seed(seed_name):
    if seed_name not in SEEDS:
        raise ValueError(f"unknown seed name {seed_name!r}; the seeds are {', '.join(sorted(SEEDS))}")
    value = SEEDS[seed_name]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0 or value > 0x7F:
        raise ValueError(f"seed {seed_name!r} = {value!r} is not a 7-bit state")
    if value == 0:
        raise ValueError(f"seed {seed_name!r} is zero: a PRBS7 register from the zero state stays at zero")
    return value


def _count(count, what):
    if isinstance(count, bool) or not isinstance(count, int):
        raise ValueError(f"{what} count must be an integer, not {count!r}")
    if count < MIN_COUNT:
        raise ValueError(f"{what} count {count} is under {MIN_COUNT}, one PRBS7 period")
    return count


def prbs7_states(state, count):
    """The successive states from a 7-bit `state` (after each step), for `count` steps."""
    if state & 0x7F == 0 or state < 0 or state > 0x7F:
        raise ValueError(f"PRBS7 state {state} must be a non-zero 7-bit value")
    out = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1     # b[n] = b[n-7] xor b[n-6]: x^7 + x^6 + 1
        state = ((state << 1) | bit) & 0x7F
        out.append(state)
    return out


def bits(seed_name, count):
    """`count` PRBS7 bits (at least 127) from the named seed; the new bit of each step."""
    state = _seed(seed_name)
    return [s & 1 for s in prbs7_states(state, _count(count, "bit"))]


def symbols(seed_name, count):
    """`count` Gray PAM4 levels (-3, -1, +1, +3; at least 127) from the named seed."""
    stream = bits(seed_name, 2 * _count(count, "symbol"))
    return [GRAY[(stream[2 * n], stream[2 * n + 1])] for n in range(count)]


def launch_time_s(n, t_first_s=T_FIRST_DEFAULT_S, ui_s=UI_S):
    """Ideal launch time of symbol n: the start of its edge, t_first_s + n * ui_s."""
    if n < 0:
        raise ValueError(f"symbol index {n} is negative")
    return t_first_s + n * ui_s


def center_time_s(n, t_first_s=T_FIRST_DEFAULT_S, ui_s=UI_S):
    """Middle of symbol n at the transmitter: launch + half an edge + half a UI."""
    return launch_time_s(n, t_first_s, ui_s) + EDGE_S / 2 + ui_s / 2


def pwl_points(levels, t_first_s=T_FIRST_DEFAULT_S, ui_s=UI_S):
    """[(t_s, level)] of the PWL: idle 0 until t_first_s, then a 25 ps ramp at each boundary."""
    if t_first_s < 0:
        raise ValueError(f"t_first_s {t_first_s} is negative")
    if not EDGE_S < ui_s:
        raise ValueError(f"ui_s {ui_s} must exceed the {EDGE_S * 1e12:g} ps edge")
    points = [(0.0, 0)] if t_first_s > 0 else []
    previous = 0
    for n, level in enumerate(levels):
        start = launch_time_s(n, t_first_s, ui_s)
        points += [(start, previous), (start + EDGE_S, level)]
        previous = level
    points.append((launch_time_s(len(levels), t_first_s, ui_s), previous))   # the end boundary
    return points


def _ps(t_s):
    """A time in ps with up to 4 decimals and no trailing zeros."""
    return f"{t_s * 1e12:.4f}".rstrip("0").rstrip(".")


def _pwl_text(points, sign, v_cm_v=V_CM):
    items = [f"{_ps(t)}p {v_cm_v + sign * level * V_STEP_THEVENIN:.4g}" for t, level in points]
    lines = []
    for k in range(0, len(items), 6):
        lines.append("+ " + " ".join(items[k:k + 6]))
    return "\n".join(lines)


def subckt_text(seed_name, count, t_first_s=T_FIRST_DEFAULT_S, ui_s=UI_S, name="tx_pam4", v_cm_v=V_CM):
    """The text of the subcircuit NAME outp outn vss for `count` symbols of the named seed, with
    the open-circuit common mode v_cm_v (the lane bench takes 0 V, so that with the pads started
    at the receiver's common mode the AC coupling starts at its DC charge)."""
    levels = symbols(seed_name, count)
    points = pwl_points(levels, t_first_s, ui_s)
    head = [
        f"* {name}: bench transmitter, PRBS7 (x^7 + x^6 + 1) Gray PAM4 from seed {seed_name!r}"
        f" = 0b{SEEDS[seed_name]:07b}, {count} symbols.",
        "* GENERATED by stimulus/tx_pam4.py (write_subckt) -- do not edit.",
        f"* UI {ui_s * 1e12:g} ps; symbol n's 25 ps 0-100 % edge starts at {t_first_s * 1e12:g} ps + n UI;"
        " idle (0 V differential) before symbol 0.",
        f"* {SWING_MVPPD:g} mVppd into a matched 100 ohm differential load (levels -300 -100 +100 +300 mV);"
        f" Thevenin per side V_CM +- level x 100 mV, V_CM {v_cm_v:g} V.",
        "* 50 ohm series and 150 fF of pad per side; bench part: no rscale, cscale or cwire.",
        "* Ports: outp outn (out) vss.",
        f".subckt {name} outp outn vss",
        "Vp srcp vss PWL(",
        _pwl_text(points, +1, v_cm_v),
        "+ )",
        "Vn srcn vss PWL(",
        _pwl_text(points, -1, v_cm_v),
        "+ )",
        f"Rp srcp outp {R_SERIES_OHM:g}",
        f"Rn srcn outn {R_SERIES_OHM:g}",
        f"Cp outp vss {C_PAD_F * 1e15:g}f",
        f"Cn outn vss {C_PAD_F * 1e15:g}f",
        f".ends {name}",
        "",
    ]
    return "\n".join(head)


def write_subckt(path, seed_name, count, t_first_s=T_FIRST_DEFAULT_S, ui_s=UI_S, name="tx_pam4", v_cm_v=V_CM):
    """Write the subcircuit 'NAME outp outn vss' to `path`; returns the list of levels sent."""
    text = subckt_text(seed_name, count, t_first_s, ui_s, name, v_cm_v)
    pathlib.Path(path).write_text(text)
    return symbols(seed_name, count)


def running_sum_max(seed_name, count):
    """Largest |sum of levels| over the first k symbols, k <= count (baseline wander's driver)."""
    total, worst = 0, 0
    for level in symbols(seed_name, count):
        total += level
        worst = max(worst, abs(total))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--seed", default="lane_default", help=f"one of {', '.join(sorted(SEEDS))}")
    parser.add_argument("--count", type=int, default=2 * PRBS_PERIOD, help="symbols (at least 127)")
    parser.add_argument("--t-first", type=float, default=T_FIRST_DEFAULT_S, help="launch of symbol 0, s")
    parser.add_argument("--out", help="write the subcircuit here (default: print the levels)")
    args = parser.parse_args(argv)
    try:
        if args.out:
            write_subckt(args.out, args.seed, args.count, t_first_s=args.t_first)
            print(f"wrote {args.out}", file=sys.stderr)
        else:
            print(" ".join(f"{level:+d}" for level in symbols(args.seed, args.count)))
    except ValueError as error:
        print(f"tx_pam4: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
