"""Block measurement of the slicer's input-referred noise, for the budget (model/budget.py [B1], [T]).

measure_slicer_noise(run, cm_v, thr_offset_v) -> the slicer's noise keys (docs/model-interface.md:
slicer.noise_vrms and what it rests on), at the front end's common mode cm_v (front_end.cm_v) and
about the slicer's code-128 threshold thr_offset_v (slicer.thr_offset_v of measure_slicer).

A regenerative latch has no small-signal noise (a `.noise` of it means nothing), so the figure is
made as the ring's random jitter is (benches/blocks/ring_jitter.py): a seeded transient whose noise
sources are sized from the deck's own `.noise`. Everything is placed as benches/blocks/slicer.py's
measure_slicer places it: the bias block with the bench's 20 uA, each slicer with its own thr_dac
at code 128, its inputs from DC sources through SOURCE_OHM a side (the CTLE's output resistance),
q and qb loaded with 1 fF + cwire (a demux12 input), its clock from a clk_buf of circuits/ fed by
a 4 GHz sine behind 50 ohm (clk low at the start: .ic, the slicer in reset); every transistor with
its junction areas and every net with its wire load as the run's netlist writes them. Decks (in
run.folder):
  sn_thr_NN   the code-128 threshold again, noise-free, by bisection (slicer.slicer_thresholds)
              over +-THR_SPAN_V about thr_offset_v in THR_STEPS steps (to 0.025 mV, where the
              record's own is to 0.39 mV): mu_0, the slicer's systematic offset, the centre of the
              S-curve's inputs and of its check.
  sn_bias     one slicer at mu_0, noise-free, two clock cycles: the node voltages at the
              integration's instant after the second rising edge, where the mean of da and db
              falls fastest (the input and threshold pairs' current largest; about 2.5 ps after
              the clk pin's mid-level crossing at tt, sn_bias of the signoff sim run
              build/dev/sn_model_tt of 2026-12-22).
  sn_dev      `.noise` of a copy of each device of NOISY_DEVICES (N1-N4, the input pair and the
              threshold pair: the slicer's own lines of the run's netlist, model, fins and junction
              areas) with its gate, drain, source and bulk held at sn_bias's voltages, its drain
              current sensed by a 0 V source and a unit CCVS, against its own gate: inoise, the
              device's channel noise referred to its gate (V/sqrt(Hz)), its mean square over
              NOISE_BAND_HZ (flat there: noise_flatness, the band's max / min density, is kept);
              and of one thr_dac at code 128: `.noise` of v(thp, thn) over DAC_BAND_HZ, the DAC's
              output noise (its ladders' resistors through its 100 fF: a pole near 70 MHz).
  sn_tran     SLICERS slicers (each with its thr_dac) on one clk_buf (as a clock phase drives
              three data slicers), at the inputs mu_0 + OFFSET_STEPS x OFFSET_STEP_V, each of the
              pins inp, inn, thp, thn of each slicer fed through a seeded Gaussian voltage source in
              series (ngspice trrandom type 2, a new value every TS_S; `setseed SEED` in .control
              before the run: trnoise differs from run to run, and a deck's `.options seed` loses
              to the corner header's `.option seed=1`) carrying the gate-referred noise of the
              device whose gate the pin is, independent, of rms sqrt(S / (2 TS_S)) (a value held
              for TS_S has a one-sided density 2 sigma^2 TS_S below 1 / TS_S). A gate-referred
              source acts through the device's own gm as the cycle goes, so the drain noise it
              makes follows the device's state: none while the tail is off, the sizing's while it
              integrates. NOISE_SCALE 1. DECISIONS decisions a slicer are read (q against qb,
              SETTLE_DECISIONS after the start left out) THR_READ_AFTER_S after each rising clock
              edge at the slicer's pin; a read where q and qb are no decision fails the deck.
The figure: a probit fit (maximum likelihood) of the fraction of ones against the input, P(1 | x)
= Phi((x - mu) / sigma): noise_fit_vrms = sigma with its standard error from the fit's
information; noise_dac_vrms the DAC's output noise (thp - thn, referred to the input 1:1: the
threshold pair equals the input pair, circuits/slicer.sp), kept apart since it is slow (70 MHz)
against the transient's 9 ns and against a decision, and noise_dac_v2_per_hz its low-frequency
density (at DAC_BAND_HZ[0], the trim's averaging, model/budget.py [T]); noise_vrms the two in
quadrature, the slicer's input-referred noise with its DAC, differential (V rms). The fit is
refused (BenchError) when it does not converge, when no input lies between all zeros and all
ones, when sigma's relative standard error exceeds MAX_RELATIVE_SE, or when the counts do not fit
the curve (the deviance's chi-square probability with inputs - 2 degrees of freedom below
FIT_P_LEAST). The check: the fraction of ones of the slicer at mu_0 (the input that the noise-free
slicer toggles at) lies within half_tolerance of one half (Z_CHECK binomial sigmas, 1 / (2
sqrt(n)), plus the fine bisection's half resolution times the curve's slope there, phi(0) /
sigma); outside it the deck fails (the noise would have moved the threshold, or the decisions are
not the slicer's).

What the figure leaves out (its limits):
  - the latch's own noise (N5-N8) and the tail's (N0, common mode to first order): no source; nor
    the reset devices N9-N12 (off while the slicer decides), the set-reset latch and its buffers
    (after the decision), the bias block or the clk_buf (the clock's jitter is the timing
    budget's). A stationary current source across a device that is off part of the cycle (a first
    form of this deck, on N0-N8) charges the nodes it floats and gave 8.5 mV at tt, not the
    device's noise (docs/failures/slicer-noise-sources.md);
  - the gate-referred density is taken at the integration's largest current, where gm is largest
    and the gate-referred density 4 k T gamma / gm smallest: at other instants of the cycle the
    device's own gate-referred noise is larger, so the sources are, if anything, small;
  - flicker noise and every correlation over cycles but the DAC's: the pairs' sources are white
    over NOISE_BAND_HZ and hold a value for TS_S, white to about 1 / (2 TS_S) and falling as sinc^2
    beyond: the slicer integrates over a few ps (3.9 +- 0.7 / 5.1 +- 1.0 / 4.6 +- 0.8 mV at tt with
    TS_S 4 / 2 / 1 ps, each within its standard error of the others, design runs
    build/dev/sn_proto/r_tt4, r_tt2 and build/dev/sn_dev/tt_ts1 of 2026-12-22);
  - the 500 ohm source resistors and the CTLE carry no noise here: the front end's output noise is
    front_end.noise_vrms, which the budget adds in quadrature;
  - DECISIONS x SLICERS decisions give sigma to about noise_fit_se_vrms (the fit's standard error,
    kept in the record).
Measured: noise_vrms 4.79 mV at tt (S-curve 4.78 +- 0.81 mV: 6 / 14 / 31 ones of 32 at mu_0 - 6,
mu_0, mu_0 + 6 mV; thr_dac 0.29 mV; 56 CPU s) in the signoff sim run build/dev/sn_model_tt of
2026-12-22, the same to the last digit in the design run build/dev/sn_dev/tt_s2202 (trrandom with
setseed repeats), 5.18 +- 0.91 mV with seed 2203 (build/dev/sn_dev/tt_s2203); 7.20 +- 1.54 mV at ss
and 5.93 +- 1.11 mV at ff (design runs build/dev/sn_dev/ss and ff of 2026-12-22, at the front end's
common mode and code-128 threshold of the clean-clone CI run of 2bfe4a8's bench model), 57-58 CPU s.
Record (slicer.*): noise_vrms, noise_fit_vrms, noise_fit_se_vrms, noise_dac_vrms,
noise_dac_v2_per_hz, noise_decisions (decisions counted in all) and noise_half_fraction (the
fraction of ones at mu_0); detail: mu_0, the inputs and counts, the fit's centre and probability,
the check's tolerance, the bias, the densities and sources, the seed and the CPU seconds of each deck.
Usage (dev runs): slicer_noise.py --corner tt --out DIR [--cm 0.52] [--thr-offset V] [--seed N] [--ts S]
"""

import math
import pathlib
import re

import numpy as np

BLOCKS = pathlib.Path(__file__).resolve().parent

from benches.blocks import common  # noqa: E402
from benches.blocks import slicer  # noqa: E402
from benches import spice_run  # noqa: E402

CELLS = ["bias", "slicer", "thr_dac", "clk_buf"]
NOISY_DEVICES = ("N1", "N2", "N3", "N4")   # circuits/slicer.sp: the input pair and the threshold pair
NOISE_BAND_HZ = (5e9, 50e9)       # the white part of the devices' noise (far above flicker), where it is averaged
NOISE_POINTS = 10
TS_S = 2e-12                      # a trrandom value held this long: white to about 1 / (2 TS_S) = 250 GHz
NOISE_SCALE = 1.0                 # the sources at the devices' own noise
SEED = 2202                       # the transient's fixed seed (setseed)
SLICERS = 3                       # slicers in sn_tran, three on one clk_buf (as a clock phase drives three)
SLICERS_A_BUFFER = 3
OFFSET_STEPS = (-1.0, 0.0, 1.0)   # the slicers' inputs about mu_0, in OFFSET_STEP_V
OFFSET_STEP_V = 6e-3
DECISIONS = 32                    # decisions counted a slicer
SETTLE_DECISIONS = 2              # decisions left out after the start (edge 1 from the .ic start, edge 2)
THR_SPAN_V = 0.4e-3               # the fine bisection of mu_0: +-0.4 mV about the record's threshold
THR_STEPS = 5                     # 0.8 mV / 2^5 = 0.025 mV
DAC_BAND_HZ = (1e6, 1e11)          # thr_dac's output noise (its ladders' R with its 100 fF: a pole near 70 MHz)
DAC_POINTS_PER_DECADE = 10
MAX_RELATIVE_SE = 0.35            # the fit is refused when sigma is known to worse than this
FIT_P_LEAST = 1e-3                # ... or when the counts' deviance is less likely than this
Z_CHECK = 3.29                    # two-sided 1e-3 binomial sigmas of the half check

assert len(OFFSET_STEPS) == SLICERS and SLICERS % SLICERS_A_BUFFER == 0


def slicer_devices(netlist_text, names=NOISY_DEVICES):
    """{name: (drain, gate, source, bulk, the rest of the line)} of the slicer subcircuit's devices
    `names` in a netlist text (the run's own: its models, fins and junction areas); BenchError when
    the subcircuit or a device is missing."""
    match = re.search(r"^\.subckt\s+slicer\s+(.*?)$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise spice_run.BenchError("the run's netlist holds no .subckt slicer")
    found = {}
    for line in match.group(2).split("\n"):
        words = line.split()
        if words and words[0] in names:
            if len(words) < 6:
                raise spice_run.BenchError(f"slicer device line {line!r} has no four nodes and a model")
            found[words[0]] = (words[1], words[2], words[3], words[4], " ".join(words[5:]))
    missing = [name for name in names if name not in found]
    if missing:
        raise spice_run.BenchError(f"the run's slicer has no device(s) {', '.join(missing)}")
    return found


def ports(netlist_text):
    """The slicer subcircuit's port names, in order."""
    match = re.search(r"^\.subckt\s+slicer\s+(.*?)$", netlist_text, re.M | re.I)
    if not match:
        raise spice_run.BenchError("the run's netlist holds no .subckt slicer")
    return match.group(1).split()


def node_of(net, k, port_map):
    """The deck's name of the slicer k's net `net`: a port's instance net, or the internal xslK.net."""
    return port_map[net] if net in port_map else f"xsl{k}.{net}"


def _port_map(k, clk, netlist_text):
    nets = [f"inp{k}", f"inn{k}", f"thp{k}", f"thn{k}", clk, f"q{k}", f"qb{k}", "vdd", "vss"]
    names = ports(netlist_text)
    if len(names) != len(nets):
        raise spice_run.BenchError(f"the run's slicer has ports {names}, not the nine of circuits/slicer.sp")
    return dict(zip(names, nets))


def unit(k, clk, vp, vn, sources=None):
    """Slicer k with its thr_dac at code 128 on clock net clk (slicer.py's _unit); vp, vn its inputs'
    DC sources (V). sources: {pin: (rms V, ts s)} of the trrandom voltage sources in series with the
    slicer's pins inp, inn, thp, thn (None: noise-free, the same pins through 0 V sources)."""
    series = {pin: "dc 0" if sources is None else f"dc 0 trrandom(2 {sources[pin][1]:.3e} 0 {sources[pin][0]:.6e} 0)"
              for pin in ("inp", "inn", "thp", "thn")}
    return slicer._unit(k, 128, f"dc {vp:.7f}", f"dc {vn:.7f}", clk=clk, series=series)


def clocks(buffers):
    """The clock suffixes of the deck's clk_buf: clk0, clk1, ... (slicer.py's _clock_lines)."""
    return tuple(str(b) for b in range(buffers))


def bias_deck(run, cm_v, mu_v):
    """sn_bias: slicer 0 at mu_v, noise-free, two cycles; its nodes written to sn_bias.dat."""
    nodes = ["v(clk0)"] + [f"v(xsl0.{n})" for n in ("tail", "da", "db", "oa", "ob")] + \
        [f"v({n}0)" for n in ("inp", "inn", "thp", "thn")]
    t_stop = 2 / slicer.F_CLK_HZ
    return nodes, slicer._deck(run, [unit(0, "clk0", cm_v + mu_v / 2, cm_v - mu_v / 2)], t_stop, "sn_bias", nodes,
                               clocks=clocks(1))


def bias_point(run, data):
    """({net: volts} of slicer 0's nets by their subcircuit names, vdd and vss included, at the
    integration's instant after edge 2, that instant after the clk pin's rising mid-level
    crossing): the instant where the mean of da and db falls fastest, the pairs' current largest."""
    t = data["time"]
    edges = common.rising_edges(run, data, "clk0", least=2)
    mean_d = (data["v(xsl0.da)"] + data["v(xsl0.db)"]) / 2
    window = (t > edges[1]) & (t < edges[1] + 0.5 / slicer.F_CLK_HZ)
    if np.count_nonzero(window) < 3:
        raise spice_run.BenchError(f"sn_bias: the run holds no half cycle after edge 2; see {run.folder}")
    slope = np.gradient(mean_d, t)
    i = int(np.flatnonzero(window)[np.argmin(slope[window])])
    if not slope[i] < 0:
        raise spice_run.BenchError(f"sn_bias: da and db do not fall after edge 2; see {run.folder}")
    volts = {"vdd": run.vdd, "vss": 0.0, "clk": float(data["v(clk0)"][i])}
    for key, value in data.items():
        m = re.fullmatch(r"v\(xsl0\.(\w+)\)", key) or re.fullmatch(r"v\((inp|inn|thp|thn)0\)", key)
        if m:
            volts[m.group(1)] = float(value[i])
    return volts, float(t[i] - edges[1])


def device_deck(devices, volts):
    """sn_dev: a copy of each device of NOISY_DEVICES at the integration's bias (gate, drain,
    source, bulk held by DC sources, the gate's with ac 1; its drain current sensed by Vm_ and the
    unit CCVS Hm_, v(o_) = i_d x 1 ohm): `.noise` of v(o_) against its own gate, inoise the
    device's noise referred to its gate (V/sqrt(Hz)); and thr_dac at code 128: `.noise` of
    v(thp, thn), its output noise (V/sqrt(Hz)) over DAC_BAND_HZ."""
    lines, analyses = [".options sparse"], []
    for name, (d, g, s, b, rest) in devices.items():
        for net in (d, g, s, b):
            if net not in volts:
                raise spice_run.BenchError(f"sn_dev: no bias read for net {net} of {name}")
        lines += [f"Vg_{name} g_{name} 0 dc {volts[g]:.6f} ac 1", f"Vd_{name} dd_{name} 0 dc {volts[d]:.6f}",
                  f"Vm_{name} dd_{name} d_{name} dc 0", f"Vs_{name} s_{name} 0 dc {volts[s]:.6f}",
                  f"Vb_{name} b_{name} 0 dc {volts[b]:.6f}",
                  f"{name} d_{name} g_{name} s_{name} b_{name} {rest}", f"Hm_{name} o_{name} 0 Vm_{name} 1"]
        analyses.append((name, f"v(o_{name})", f"Vg_{name}", f"lin {NOISE_POINTS} {NOISE_BAND_HZ[0]:.4e} {NOISE_BAND_HZ[1]:.4e}"))
    bits_k = " ".join("vdd" if bit else "vss" for bit in common.bits_of(128, 8))
    lines += [common.supplies(), "Vnb nbias 0 dc 0", f"Xdac {bits_k} thp thn nbias vdd vss thr_dac",
              "Itp 0 thp dc 0 ac 1"]
    analyses.append(("dac", "v(thp,thn)", "Itp", f"dec {DAC_POINTS_PER_DECADE} {DAC_BAND_HZ[0]:.4e} {DAC_BAND_HZ[1]:.4e}"))
    control = []
    for i, (name, out, source, sweep) in enumerate(analyses):
        control += [f"noise {out} {source} {sweep}", f"setplot noise{2 * i + 1}",
                    "set wr_singlescale", "set wr_vecnames", f"wrdata sn_dev_{name}.dat onoise_spectrum inoise_spectrum"]
    return "\n".join(lines) + "\n.control\n" + "\n".join(control) + "\n.endc\n"


def _spectrum(run, name, column, band):
    data = common.read(run, f"sn_dev_{name}.dat", ["onoise_spectrum", "inoise_spectrum"])
    f, dens = data["time"], data[column]
    lo, hi = band
    if f[0] > lo * 1.01 or f[-1] < hi * 0.99 or np.any(dens <= 0) or not np.all(np.isfinite(dens)):
        raise spice_run.BenchError(f"sn_dev {name}: the noise spans {f[0]:.3g}-{f[-1]:.3g} Hz or holds a value "
                                   f"that is not positive; see {run.folder}")
    return f, dens


def densities(run, devices):
    """{device: (gate-referred mean square density over NOISE_BAND_HZ (V^2/Hz), flatness)} and the
    DAC's (output noise rms over DAC_BAND_HZ (V), its density squared at DAC_BAND_HZ[0] (V^2/Hz))."""
    out = {}
    for name in devices:
        f, dens = _spectrum(run, name, "inoise_spectrum", NOISE_BAND_HZ)
        out[name] = (float(np.trapezoid(dens ** 2, f) / (f[-1] - f[0])), float(dens.max() / dens.min()))
    f, dens = _spectrum(run, "dac", "onoise_spectrum", DAC_BAND_HZ)
    return out, (float(np.sqrt(np.trapezoid(dens ** 2, f))), float(dens[0] ** 2))


def sources_of(devices, dens):
    """{pin: (rms V, TS_S)}: each of the slicer's pins inp, inn, thp, thn carries the noise of the
    device whose gate it is (N1-N4), of rms NOISE_SCALE sqrt(S / (2 TS_S))."""
    out = {}
    for name, (_d, g, _s, _b, _rest) in devices.items():
        if g not in ("inp", "inn", "thp", "thn") or g in out:
            raise spice_run.BenchError(f"slicer device {name}'s gate is {g}, not one of inp, inn, thp, thn alone")
        out[g] = (NOISE_SCALE * math.sqrt(dens[name][0] / (2 * TS_S)), TS_S)
    if len(out) != 4:
        raise spice_run.BenchError(f"the slicer's pairs have gates on {sorted(out)}, not inp, inn, thp and thn")
    return out


def tran_deck(run, cm_v, inputs_v, sources, t_stop_s):
    buffers = SLICERS // SLICERS_A_BUFFER
    units = [unit(k, f"clk{k // SLICERS_A_BUFFER}", cm_v + x / 2, cm_v - x / 2, sources) for k, x in enumerate(inputs_v)]
    vectors = [f"v(clk{b})" for b in range(buffers)] + [f"v({q}{k})" for k in range(len(inputs_v)) for q in ("q", "qb")]
    return vectors, slicer._deck(run, units, t_stop_s, "sn_tran", vectors, clocks=clocks(buffers), seed=SEED)


def count_ones(run, data, count):
    """(ones, decisions) of each slicer: q against qb THR_READ_AFTER_S after each rising edge of its
    clock from edge SETTLE_DECISIONS + 1 on, DECISIONS of them; BenchError on a read that is no
    decision or when fewer edges are there."""
    ones, n = np.zeros(count, int), np.zeros(count, int)
    t = data["time"]
    for k in range(count):
        clk = f"clk{k // SLICERS_A_BUFFER}"
        edges = common.rising_edges(run, data, clk, least=SETTLE_DECISIONS + DECISIONS)
        edges = edges[SETTLE_DECISIONS:SETTLE_DECISIONS + DECISIONS]
        reads = edges + slicer.THR_READ_AFTER_S
        if reads[-1] > t[-1]:
            raise spice_run.BenchError(f"sn_tran: the run ends before slicer {k}'s last read; see {run.folder}")
        q = np.interp(reads, t, data[f"v(q{k})"])
        qb = np.interp(reads, t, data[f"v(qb{k})"])
        bad = np.flatnonzero(np.abs(q - qb) < 0.5 * run.vdd)
        if bad.size:
            raise spice_run.BenchError(f"sn_tran: slicer {k} made no decision at {reads[bad[0]] * 1e12:.1f} ps "
                                       f"(q {q[bad[0]]:.3f} V, qb {qb[bad[0]]:.3f} V); see {run.folder}")
        ones[k], n[k] = int(np.sum(q > qb)), reads.size
    return ones, n


def probit_fit(x_v, ones, n):
    """Maximum-likelihood fit of P(1 | x) = Phi((x - mu) / sigma) to the counts: (mu, sigma,
    sigma's standard error, the deviance's chi-square probability). BenchError when it does not
    converge or the counts cannot fix sigma (every point all ones or all zeros on either side with
    no point between: sigma unbounded below)."""
    from scipy.optimize import minimize
    from scipy.special import log_ndtr
    from scipy.stats import chi2
    x, k, n = (np.asarray(a, float) for a in (x_v, ones, n))
    if not np.any((k > 0) & (k < n)):
        raise spice_run.BenchError(f"slicer noise: no point lies between all zeros and all ones (ones {k.astype(int).tolist()} "
                                   f"of {n.astype(int).tolist()}): the noise is far below the offsets' step, the fit unusable")
    scale = float(np.ptp(x)) or 1e-3

    def nll(p):
        mu, log_s = p
        z = (x - mu) / math.exp(log_s)
        return -float(np.sum(k * log_ndtr(z) + (n - k) * log_ndtr(-z)))
    start = np.array([float(np.sum(x * n) / np.sum(n)), math.log(scale / 2)])
    res = minimize(nll, start, method="Nelder-Mead", options={"xatol": 1e-9, "fatol": 1e-10, "maxiter": 4000})
    if not res.success:
        raise spice_run.BenchError(f"slicer noise: the probit fit did not converge ({res.message})")
    mu, sigma = float(res.x[0]), float(math.exp(res.x[1]))
    # Fisher information of (mu, sigma): sum n phi(z)^2 / (P (1 - P)) [1, z; z, z^2] / sigma^2
    from scipy.stats import norm
    z = (x - mu) / sigma
    p = np.clip(norm.cdf(z), 1e-12, 1 - 1e-12)
    w = n * norm.pdf(z) ** 2 / (p * (1 - p)) / sigma ** 2
    info = np.array([[np.sum(w), np.sum(w * z)], [np.sum(w * z), np.sum(w * z * z)]])
    try:
        cov = np.linalg.inv(info)
    except np.linalg.LinAlgError:
        raise spice_run.BenchError("slicer noise: the probit fit's information is singular: sigma not fixed") from None
    se = float(math.sqrt(max(cov[1, 1], 0.0)))
    with np.errstate(divide="ignore", invalid="ignore"):
        terms = np.where(k > 0, k * np.log(k / (n * p)), 0.0) + np.where(n - k > 0, (n - k) * np.log((n - k) / (n * (1 - p))), 0.0)
    deviance = float(2 * np.sum(terms))
    dof = max(len(x) - 2, 1)
    return mu, sigma, se, float(chi2.sf(deviance, dof))


def half_tolerance(n0, sigma_v, resolution_v):
    """How far the fraction of ones at mu_0 may lie from one half: Z_CHECK binomial sigmas of n0
    decisions, plus mu_0's half resolution times the S-curve's slope there (phi(0) / sigma)."""
    return Z_CHECK / (2 * math.sqrt(n0)) + (resolution_v / 2) / (math.sqrt(2 * math.pi) * sigma_v)


def measure_slicer_noise(run, cm_v, thr_offset_v):
    """The slicer's noise keys of this run (see the module's comment)."""
    cpu = {}
    devices = slicer_devices(pathlib.Path(run.netlist).read_text())

    before = common.children_cpu_s()
    mu0 = slicer.slicer_thresholds(run, cm_v, codes=(128,), centres_v={128: thr_offset_v}, span_v=THR_SPAN_V,
                                   steps=THR_STEPS, name="sn_thr")[128]
    resolution = 2 * THR_SPAN_V / 2 ** THR_STEPS
    cpu["sn_thr"] = common.children_cpu_s() - before

    before = common.children_cpu_s()
    nodes, deck = bias_deck(run, cm_v, mu0)
    spice_run.simulate(run, "sn_bias", deck)
    volts, t_bias = bias_point(run, common.read(run, "sn_bias.dat", nodes))
    cpu["sn_bias"] = common.children_cpu_s() - before

    before = common.children_cpu_s()
    spice_run.simulate(run, "sn_dev", device_deck(devices, volts))
    dens, (dac_vrms, dac_v2_per_hz) = densities(run, devices)
    sources = sources_of(devices, dens)
    cpu["sn_dev"] = common.children_cpu_s() - before

    before = common.children_cpu_s()
    inputs = [mu0 + step * OFFSET_STEP_V for step in OFFSET_STEPS]
    t_stop = (SETTLE_DECISIONS + DECISIONS + 0.5) / slicer.F_CLK_HZ + slicer.THR_READ_AFTER_S
    vectors, deck = tran_deck(run, cm_v, inputs, sources, t_stop)
    spice_run.simulate(run, "sn_tran", deck)
    ones, n = count_ones(run, common.read(run, "sn_tran.dat", vectors), len(inputs))
    cpu["sn_tran"] = common.children_cpu_s() - before

    mu, sigma, se, p_fit = probit_fit(inputs, ones, n)
    at_zero = np.array([step == 0.0 for step in OFFSET_STEPS])
    half = float(ones[at_zero].sum() / n[at_zero].sum())
    tolerance = half_tolerance(int(n[at_zero].sum()), sigma, resolution)
    measure_slicer_noise.detail = {
        "mu0_v": mu0, "mu0_resolution_v": resolution, "inputs_v": inputs, "ones": ones.tolist(), "decisions": n.tolist(),
        "fit_center_v": mu, "fit_probability": p_fit, "half_tolerance": tolerance, "seed": SEED, "ts_s": TS_S,
        "noise_scale": NOISE_SCALE, "bias_instant_s": t_bias, "bias_v": volts,
        "gate_referred_v2_per_hz": {k: v[0] for k, v in dens.items()},
        "noise_flatness": {k: v[1] for k, v in dens.items()}, "source_rms_v": {k: v[0] for k, v in sources.items()},
        "cpu_s": cpu}
    if se / sigma > MAX_RELATIVE_SE:
        raise spice_run.BenchError(f"slicer noise: sigma {sigma * 1e3:.3f} mV with a standard error of {se * 1e3:.3f} mV "
                                   f"(more than {MAX_RELATIVE_SE:.0%}): the fit is unusable (ones {ones.tolist()} of {n.tolist()})")
    if p_fit < FIT_P_LEAST:
        raise spice_run.BenchError(f"slicer noise: the counts {ones.tolist()} of {n.tolist()} do not fit a Gaussian S-curve "
                                   f"(deviance probability {p_fit:.2g} < {FIT_P_LEAST:g})")
    if abs(half - 0.5) > tolerance:
        raise spice_run.BenchError(f"slicer noise: at the noise-free threshold mu_0 = {mu0 * 1e3:+.3f} mV the fraction of "
                                   f"ones is {half:.3f}, not within {tolerance:.3f} of one half")
    fit = sigma / NOISE_SCALE
    record = {"noise_vrms": math.hypot(fit, dac_vrms), "noise_fit_vrms": fit, "noise_fit_se_vrms": se / NOISE_SCALE,
              "noise_dac_vrms": dac_vrms, "noise_dac_v2_per_hz": dac_v2_per_hz, "noise_decisions": int(n.sum()),
              "noise_half_fraction": half}
    common.finite(record, "slicer noise")
    return record


def main():
    import argparse
    import json
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True)
    parser.add_argument("--cm", type=float, default=None, help="input common mode (V); default: the front end's "
                        "nominal (slicer.CM_NOMINAL_V)")
    parser.add_argument("--thr-offset", type=float, default=None, help="the code-128 threshold (V); default: "
                        "measured first (slicer.measure_slicer)")
    parser.add_argument("--seed", type=int, default=None, help="design study: another seed of sn_tran")
    parser.add_argument("--ts", type=float, default=None, help="design study: another trrandom hold (s)")
    args = parser.parse_args()
    global SEED, TS_S
    SEED = SEED if args.seed is None else args.seed
    TS_S = TS_S if args.ts is None else args.ts
    run = spice_run.dev_run(args.corner, pathlib.Path(args.out), CELLS)
    cm = slicer.CM_NOMINAL_V if args.cm is None else args.cm
    before = common.children_cpu_s()
    base = slicer.measure_slicer(run, cm) if args.thr_offset is None else {"thr_offset_v": args.thr_offset}
    base_cpu = common.children_cpu_s() - before
    record = measure_slicer_noise(run, cm, base["thr_offset_v"])
    print(json.dumps({"cm_v": cm, "slicer": base, "slicer_cpu_s": base_cpu, "record": record,
                      "detail": measure_slicer_noise.detail}, indent=1))


if __name__ == "__main__":
    spice_run.main_guard(main, "slicer_noise")
