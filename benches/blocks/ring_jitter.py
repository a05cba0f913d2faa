"""Block measurement of the ring's random jitter at the lock point, for the budget (model/budget.py [B4]).

measure_ring_jitter(run, band, vctl_v) -> the "jitter" record of the ring (docs/model-interface.md:
ring.jitter), at the lock band and vctl that bench model's ring record found (ring_osc.measure_ring's
detail lock_band, lock_vctl_v).

The ring, its four clk_buf and the bias block with the bench's 20 uA, placed as circuits/rx_lane.sp
places them (the ring bench's deck, benches/blocks/ring_osc.py ring_segments: vctl, the band pins
and vdd held by the bench, as in every ring measurement). Two decks (in run.folder):
  rj_noise   the operating point (the ring's symmetric point: every tap at its switching level, where
             a stage's impulse sensitivity is largest) and `.noise` of v(r0) against a current source
             Itest into r0 (ac 1 A): inoise_spectrum, the deck's noise referred to a current into r0
             (A/sqrt(Hz)). At low frequencies the stages' gain carries the other taps' noise round
             the ring to r0 (the referred density falls from 43 to 6.4 pA/sqrt(Hz) over 1-16 GHz at
             tt, design run build/dev/rj_tt1 of 2026-12-22); above NOISE_BAND_HZ[0] (4 f_ring) it
             has flattened to the noise of r0's own devices and buffer. Its mean square over
             NOISE_BAND_HZ is S_i (A^2/Hz, one-sided; noise_flatness the band's max / min density).
             `.options sparse`: KLU breaks .noise (tool notes).
  rj_tran    a transient of the ring (uic, common.ring_start, as the ring bench starts it) with a
             seeded Gaussian current source on each of the four taps (ngspice trrandom type 2,
             a new value every TS_S, seed SEED by `setseed` in .control before the run: trnoise
             cannot be seeded, and a deck's `.options seed` loses to the corner header's own
             `.option seed=1`, the first one read):
             independent sources of S_i each (every tap's own devices, the four taps alike), each of
             rms sqrt(S_i / (2 TS_S)) (a value held for TS_S has a one-sided density 2 sigma^2 TS_S
             below 1 / TS_S), scaled in amplitude by NOISE_SCALE so that the noise's jitter stands
             well above the transient's own timing error (the jitter of a ring is linear in the
             noise amplitude while it is small against a period: the figure is divided by
             NOISE_SCALE). The transient's own period spread without the sources, at the same
             step, was 24 fs against 1.44 ps with them at 4 times the noise (tt, band 13, design
             run build/dev/rj_tt2 of 2026-12-22, rj_quiet): below 0.3 % of the figure in
             quadrature, so the bench runs no quiet deck (it cost 67 CPU s).
             The rising mid-level crossings of r0 after SETTLE_PERIODS: periods T_k, their
             standard deviation sigma_T. For white noise the ring's phase is a random walk,
             variance kappa^2 t after a time t with kappa^2 = sigma_T^2 / T (Hajimiri, Limotyrakis
             and Lee, "Jitter and phase noise in ring oscillators", 1999, section III): the
             ring's frequency disturbance d = dy/dt is white with one-sided density 2 kappa^2
             (1/Hz), which the budget filters through the PLL (model/budget.py [B4]).
Record: kappa2_s (kappa^2, s of variance per s), sigma_period_s (the ring's own period jitter, the
noise's, unscaled), period_s, noise_a2_per_hz (S_i), and detail: the scaled spread, periods
counted, the seed and the CPU seconds of each deck.
"""

import pathlib

import numpy as np

BLOCKS = pathlib.Path(__file__).resolve().parent

from benches.blocks import common  # noqa: E402
from benches import spice_run  # noqa: E402
from benches import wave  # noqa: E402

CELLS = ["bias", "ring_osc", "clk_buf"]
TAPS = common.RING_TAPS
NOISE_BAND_HZ = (16e9, 40e9)     # 4 to 10 f_ring: the referred noise flattened to r0's own devices'
NOISE_POINTS = 25                 # .noise points, evenly spread over the band
TS_S = 6e-12                      # a trrandom value held this long (white to 1 / (2 TS_S) = 83 GHz, 20 times f_ring)
T_STEP_S = 2e-12                  # largest step (the ring bench's own at the fast bands)
NOISE_SCALE = 2.0                 # amplitude scale of the noise sources (the figure divided by it)
SEED = 2201                       # the transient's fixed seed (setseed)
SETTLE_PERIODS = 6                # periods of r0 skipped after the start
PERIODS = 64                      # periods measured in rj_tran (sigma_T to about 9 %: 1 / sqrt(2 N))
T_START_S = 0.3e-9                # the ring's start from common.ring_start


def _ring_lines(band, vctl_v, vdd_v):
    ties = "\n".join(f"Vtie_b{k} b{k} 0 {vdd_v * ((band >> k) & 1):.6f}" for k in range(5))
    return f"""{ties}
Vctl vctl 0 {vctl_v:.6f}
Vdd vdd 0 {vdd_v:.6f}
Vss vss 0 0
* the bias block with the bench's 20 uA (the ring's floor and cascode gates are on its nbias)
{common.parts_includes(["bias_source.sp"])}
{common.bias_lines()}
{common.lane_lines(["Xring", "Xcb0", "Xcb90", "Xcb180", "Xcb270"])}"""


def noise_deck(band, vctl_v, vdd_v):
    lo, hi = NOISE_BAND_HZ
    return f"""
.options sparse
{_ring_lines(band, vctl_v, vdd_v)}
* the test input: a current into r0 (noise referred to it)
Itest 0 {TAPS[0]} dc 0 ac 1
.control
op
noise v({TAPS[0]}) Itest lin {NOISE_POINTS} {lo:.4e} {hi:.4e}
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata rj_noise.dat inoise_spectrum
.endc
"""


def tran_deck(run, band, vctl_v, sigma_a, periods_s, name, noisy):
    t_stop = T_START_S + periods_s
    sources = "\n".join(f"Inoise_{tap} 0 {tap} dc 0 trrandom(2 {TS_S:.3e} 0 {sigma_a:.6e} 0)" for tap in TAPS) \
        if noisy else "* no noise sources (the transient's own timing error)"
    return f"""
{_ring_lines(band, vctl_v, run.vdd)}
{sources}
* the start (uic): the taps set apart, each clk_buf input x at its tap, the bias block's nodes at
* their settled voltages (common.bias_point), every other node at 0 V
{common.ring_start(run.vdd)}
{common.bias_ic(common.bias_point(run))}
.control
{f"setseed {SEED}" if noisy else "* no seed: no random source"}
save v({TAPS[0]})
tran 1p {t_stop:.6e} 0 {T_STEP_S:.1e} uic
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v({TAPS[0]})
.endc
"""


def period_spread(run, name, least):
    """(mean period, standard deviation of the periods, count) of r0's rising mid-level crossings
    after SETTLE_PERIODS; BenchError when fewer than `least` periods are there."""
    data = common.read(run, f"{name}.dat", [f"v({TAPS[0]})"])
    edges = wave.crossings(data["time"], data[f"v({TAPS[0]})"], run.vdd / 2)
    periods = np.diff(edges)[SETTLE_PERIODS:]
    if periods.size < least:
        raise spice_run.BenchError(f"{name}: {periods.size} periods of {TAPS[0]} after the start ({least} wanted); "
                                   f"see {run.folder}")
    return float(periods.mean()), float(periods.std(ddof=1)), int(periods.size)


def measure_ring_jitter(run, band, vctl_v, period_guess_s=250e-12):
    """The ring.jitter record of this run at (band, vctl_v); see the module's comment."""
    cpu = {}
    before = common.children_cpu_s()
    spice_run.simulate(run, "rj_noise", noise_deck(band, vctl_v, run.vdd))
    data = common.read(run, "rj_noise.dat", ["inoise_spectrum"])
    f, density = data["time"], data["inoise_spectrum"]
    lo, hi = NOISE_BAND_HZ
    if f[0] > lo * 1.01 or f[-1] < hi * 0.99 or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise spice_run.BenchError(f"rj_noise: the referred noise spans {f[0]:.3g}-{f[-1]:.3g} Hz or holds a "
                                   f"value that is not positive; see {run.folder}")
    s_i = float(np.trapezoid(density ** 2, f) / (f[-1] - f[0]))            # A^2/Hz, mean over the band
    flatness = float(density.max() / density.min())
    cpu["rj_noise"] = common.children_cpu_s() - before
    sigma_a = NOISE_SCALE * np.sqrt(s_i / (2 * TS_S))
    before = common.children_cpu_s()
    spice_run.simulate(run, "rj_tran", tran_deck(run, band, vctl_v, sigma_a,
                                                 (PERIODS + SETTLE_PERIODS + 2) * period_guess_s * 1.05, "rj_tran", True))
    period_s, spread_s, count = period_spread(run, "rj_tran", PERIODS)
    cpu["rj_tran"] = common.children_cpu_s() - before
    sigma_t = float(spread_s / NOISE_SCALE)
    record = {"kappa2_s": sigma_t ** 2 / period_s, "sigma_period_s": sigma_t, "period_s": period_s,
              "noise_a2_per_hz": s_i}
    common.finite(record, "ring.jitter")
    measure_ring_jitter.detail = {"band": band, "vctl_v": vctl_v, "noise_flatness": flatness, "noise_scale": NOISE_SCALE,
                                  "source_rms_a": float(sigma_a), "ts_s": TS_S, "seed": SEED,
                                  "spread_scaled_s": spread_s, "periods": count, "cpu_s": cpu}
    return record


def main():
    import argparse
    import json
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctl", type=float, required=True)
    args = parser.parse_args()
    run = spice_run.dev_run(args.corner, pathlib.Path(args.out), CELLS)
    record = measure_ring_jitter(run, args.band, args.vctl)
    print(json.dumps({"record": record, "detail": measure_ring_jitter.detail}, indent=1))


if __name__ == "__main__":
    spice_run.main_guard(main, "ring_jitter")
