"""Bench channel of shortreach_pam4_rx: the bench channel's loss and its pulse check, and the same
two figures of every member of the host channel family.

Run by signoff:  signoff sim signoff/shortreach_pam4_rx.toml channel --corner tt
It reads $SIGNOFF_HEADER (and the empty $SIGNOFF_NETLIST) in its decks, works only in
$SIGNOFF_DIR, and prints on stdout exactly
    loss_4ghz_db = X          insertion loss |S21| at 4 GHz between 50 ohm ports, pads excluded (dB)
    pulse_fft_error_pct = Y   largest |transient - inverse FFT of S21 x pulse| over the whole
                              window, in percent of the pulse response's peak
    <name>_loss_4ghz_db, <name>_pulse_fft_error_pct   the same two of each family member <name>
                              (ch2db, ch4db, ch6db, ch10db), in that order
    cpu_s = Z                 CPU seconds of the bench: its own process and its ngspice runs
Devices under test: benches/parts/channel.sp (subckt 'channel in out vss', one side of the pair)
and each member of benches/parts/channel_family.sp (subckt 'channel_<name> in out vss'), each
between a 50 ohm source and a 50 ohm load; S21 = 2 V(out) / V(source).

Decks (the bench channel's; a member's are <name>_ac and <name>_tran, the same but for the subckt):
  channel_ac    .ac lin from 0 to 100 GHz in 10 MHz steps (10001 points). The 10 MHz grid makes
                the inverse FFT's window 100 ns, far longer than the channel's ~0.5 ns delay
                (T line 300 ps plus the ladder's ~0.2 ns) and its tail, so nothing wraps around;
                the T line's phase turns by 0.03 rad a step, which the grid follows.
  channel_tran  a one-UI pulse: 0 -> 1 V Thevenin, 25 ps 0-100 % edges, the falling edge starting
                125 ps after the rising one (rise from 100 ps); transient to 4 ns, time step at
                most 0.25 ps (the longest member, ch10db, is about 0.6 ns: its pulse's tail lies
                inside the 4 ns as well).
The reference is the inverse FFT of S21(f) times the trapezoid's exact spectrum
T sinc(f T) sinc(f tr) exp(-j 2 pi f (t0 + (T + tr) / 2)), zero-padded above 100 GHz to a
1 ps time grid; the transient is interpolated onto that grid.

The channel is a board model outside the die's corners: the figures are the same at every known
corner, and the limits hold its rows at tt only. Without signoff's environment, at an unknown
corner, or with a figure missing, the bench stops with a message and exit code 1.
"""

import resource

from benches.channel_decks import FAMILY, channel_figures  # noqa: E402
from benches.spice_run import main_guard, signoff_run  # noqa: E402


def cpu_s():
    """CPU seconds (user and system) of this process and of its ended children (the ngspice runs)."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    run = signoff_run("channel")
    loss_db, error_pct = channel_figures(run)
    print(f"loss_4ghz_db = {loss_db:.4f}")
    print(f"pulse_fft_error_pct = {error_pct:.4f}")
    for member in FAMILY:
        loss_db, error_pct = channel_figures(run, member)
        print(f"{member}_loss_4ghz_db = {loss_db:.4f}")
        print(f"{member}_pulse_fft_error_pct = {error_pct:.4f}")
    print(f"cpu_s = {cpu_s():.1f}")


if __name__ == "__main__":
    main_guard(main, "channel")
