"""Block measurement of the front end for the model: pulse response, offset, common mode, noise.

measure_front_end(run, channel=...) -> the "front_end" record of docs/model-interface.md on a host
channel ("bench", the specification's bench channel, or a member of common.CHANNEL_FAMILY), with the
pulse at every boost code of the CTLE (front_end.boosts; the top level is the one at
common.BOOST_DEFAULT_CODE). blocks_on_channel(run, blocks, channel) -> a copy of a blocks record with
the front end measured on another host channel.

Decks (in run.folder):
  fe_cin       one slicer with its thr_dac (code 128) at the bias, its input pair at the front
               end's nominal common mode: the small-signal capacitance into inp (inn AC-grounded)
               at 4 GHz with clk low (reset) and with clk high (evaluating, decided by a 20 mV
               imbalance); the mean of the two is the time-averaged load of one slicer input.
               The pulse deck loads each CTLE output with 8 times that capacitance (the eight
               slicers' inputs as a measured capacitance, not as transistors: real slicers
               would add their kick-back, which this record leaves out).
  fe_pulse_b<N>  (N = boost code 0..3, the four decks run at once, one ngspice process each)
               the transmitter (stimulus/tx_pam4.py, seed SEED, SYMBOLS symbols of PRBS7
               Gray PAM4), the host channel (one channel_subckt(channel) a side: benches/parts/
               channel.sp or channel_family.sp), the AC coupling,
               the bench's 20 uA, and bias, rx_term and ctle placed as circuits/rx_lane.sp places
               them (its nets sp/sn are the slicer inputs), the CTLE's bst0 bst1 at code N, from the
               operating point (the AC
               coupling then holds its DC charge; the line is idle, 0 V differential, before
               the first symbol). Largest step 1 ps.
  fe_noise     bias, rx_term and ctle (boost code common.BOOST_DEFAULT_CODE) at the operating point, the pads fed through the AC
               coupling from a noiseless 50 ohm per side (the channel's impedance), the same
               slicer load: .noise of v(sp, sn), integrated over 10 MHz - 20 GHz (20 points a
               decade; `.options sparse`: KLU breaks .noise, tool notes).
Figures (each code's from its own deck):
  t0_s, dt_s            PULSE_UI UI at 1 ps, starting PRE_UI UI before the largest sample of a
                        first linear fit (wave.fit_pulse) from the launch
  pulse_v, dc_v, compress_per_v2, fit_rms_v
                        wave.fit_wiener_pulse on the sent levels (the bench knows its own
                        stimulus; no training step of the receiver reads it): the linear pulse
                        and the CTLE's compression g(x) = x + c x^3 behind it (model/pulse.py
                        [S]), the differential offset at the slicer inputs, the rms residual (what
                        the cubic leaves of the path's nonlinearity and what 1 ps sampling of a
                        variable-step run leaves)
  tail_v, fit_peak_v    the budget's terms (budget_figures): the cursors of a TAIL_UI linear fit past
                        the record's window, and the largest residual of the waveform less the
                        Wiener model and that tail (a bounded term, not a Gaussian one)
  cm_v                  mean of (sp + sn) / 2 over the run at the default code
  noise_vrms            sqrt of the integral of the output noise density squared (default code:
                        the record's one noise figure serves every code)
  channel, boost_code   the host channel; the top level's code (common.BOOST_DEFAULT_CODE)
  boosts                model/blocks.py BOOST_RECORD at each code 0..3, the default's among them
Times: t0_s is counted from the launch of a symbol, i.e. its transmitter mid-edge (start of the
25 ps edge + 12.5 ps).
Usage: front_end.py --corner tt [--out DIR] [--channel NAME]
"""

import argparse
import concurrent.futures
import copy
import json
import pathlib

import numpy as np

BLOCKS = pathlib.Path(__file__).resolve().parent

from benches.blocks import common  # noqa: E402
from benches import spice_run  # noqa: E402
from stimulus import tx_pam4  # noqa: E402
from benches import wave  # noqa: E402

CELLS = ["bias", "rx_term", "ctle", "slicer", "thr_dac"]
SEED = "lane_default"        # the transmitter's named seed
SYMBOLS = 160                # PRBS7 symbols sent
T_FIRST_S = 0.5e-9           # start of the first symbol's edge
T_TAIL_S = 1.5e-9            # run past the last symbol's launch
DT_S = 1e-12
T_STEP_S = 1e-12             # largest transient step (the kit needs 1 ps or less)
PRE_UI, PULSE_UI = 3, 20     # pulse window: from PRE_UI before the peak, PULSE_UI long
TAIL_UI = 40                 # the budget's pulse (budget_figures): the same fit over 40 UI
FIRST_FIT_UI = 24            # first fit, from the launch, to find the peak
N_SLICERS = 8
CM_NOMINAL_V = 0.50          # the slicer's input common mode for its capacitance (ctle: 0.45-0.55 V)
F_NOISE_HZ = (10e6, 20e9)
NOISE_POINTS_PER_DECADE = 20


def slicer_input_capacitance(run, cm_v=CM_NOMINAL_V):
    """Mean small-signal capacitance (F) into one slicer's inp at 4 GHz, clk low and clk high."""
    values = {}
    for phase, clk, imbalance in (("low", "0", 0.0), ("high", "{vdd}", 0.02)):
        body = f"""
{common.parts_includes(["bias_source.sp"])}
{common.supplies()}
{common.bias_lines()}
{common.ties([(f"d{k}", bit) for k, bit in enumerate(common.bits_of(128, 8))])}
Vclk clk 0 dc {clk}
Vip inp 0 dc {cm_v + imbalance / 2:.6f} ac 1
Vin inn 0 dc {cm_v - imbalance / 2:.6f}
Xdac d0 d1 d2 d3 d4 d5 d6 d7 thp thn nbias vdd vss thr_dac
Xsl inp inn thp thn clk q qb vdd vss slicer
Cq q 0 {{1f+cwire}}
Cqb qb 0 {{1f+cwire}}
.control
op
ac lin 1 4e9 4e9
let cin = abs(imag(i(vip)))/(2*pi*4e9)
echo cin_f = $&cin
.endc
"""
        text = spice_run.simulate(run, f"fe_cin_{phase}", body)
        values[phase] = spice_run.figures(text, ["cin_f"], f"fe_cin_{phase}")["cin_f"]
    if not all(0 < value < 20e-15 for value in values.values()):
        raise spice_run.BenchError(f"slicer input capacitance {values} is outside 0-20 fF; see {run.folder}")
    return (values["low"] + values["high"]) / 2, values


def front_lines(c_load_f, boost_code=common.BOOST_DEFAULT_CODE):
    """bias, rx_term and ctle as the lane places them (the CTLE's boost pins at boost_code), the
    slicers' load on sp and sn."""
    return f"""{common.bias_lines()}
{common.lane_lines(["Xterm", "Xctle"])}
{common.ties([("cal", 0)])}
{common.boost_ties(boost_code)}
* the eight slicers' inputs as their measured capacitance (deck fe_cin)
Cin_sp sp 0 {c_load_f:.6e}
Cin_sn sn 0 {c_load_f:.6e}"""


def launch_mid_s(count):
    """Transmitter mid-edge of each symbol: the start of its edge plus half the 25 ps edge."""
    return T_FIRST_S + np.arange(count) * common.UI_S + tx_pam4.EDGE_S / 2


def channel_subckt(channel):
    """The subckt of a host channel: "bench" is the specification's bench channel (channel.sp,
    subckt channel), a family member (benches/parts/channel_family.py) is channel_<name>."""
    if channel == "bench":
        return "channel"
    if channel not in common.CHANNEL_FAMILY:
        raise spice_run.BenchError(f"unknown host channel {channel!r}: 'bench' or one of {sorted(common.CHANNEL_FAMILY)}")
    return f"channel_{channel}"


def pulse_run(run, c_load_f, symbols=SYMBOLS, name="fe_pulse", channel="bench", boost_code=common.BOOST_DEFAULT_CODE):
    """Deck `name` (fe_pulse) with `symbols` PRBS7 symbols sent through the host channel `channel`
    (channel_subckt) into the front end at boost_code; returns its waveforms and the levels."""
    subckt = channel_subckt(channel)
    if boost_code not in range(2 ** common.BOOST_BITS):
        raise spice_run.BenchError(f"boost code {boost_code!r} is not one of 0..{2 ** common.BOOST_BITS - 1}")
    tx_path = run.folder / f"{name}_tx.sp"
    levels = np.asarray(tx_pam4.write_subckt(tx_path, SEED, symbols, t_first_s=T_FIRST_S, ui_s=common.UI_S))
    t_stop = T_FIRST_S + symbols * common.UI_S + T_TAIL_S
    body = f"""
{common.parts_includes(common.CHANNEL_PARTS)}
.include "{tx_path}"
{common.supplies()}
Xtx txp txn 0 tx_pam4
Xchp txp chp 0 {subckt}
Xchn txn chn 0 {subckt}
Xac chp chn padp padn rx_ac_coupling
{front_lines(c_load_f, boost_code)}
.control
save v(sp) v(sn)
tran 1p {t_stop:.6e} 0 {T_STEP_S:.1e}
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(sp) v(sn)
.endc
"""
    spice_run.simulate(run, name, body)
    return common.read(run, f"{name}.dat", ["v(sp)", "v(sn)"]), levels


def pulse_figures(t_s, v_diff, levels):
    """(pulse_v, t0_s, dc_v, fit_rms_v) of a received differential waveform."""
    launch = launch_mid_s(levels.size)
    try:
        first, _, _ = wave.fit_pulse(t_s, v_diff, launch, levels, 0.0, DT_S, FIRST_FIT_UI * int(round(common.UI_S / DT_S)))
        peak_s = int(np.argmax(np.abs(first))) * DT_S
        t0_s = max(0.0, round((peak_s - PRE_UI * common.UI_S) / DT_S) * DT_S)
        pulse, dc_v, rms_v = wave.fit_pulse(t_s, v_diff, launch, levels, t0_s, DT_S, PULSE_UI * int(round(common.UI_S / DT_S)))
    except ValueError as error:
        raise spice_run.BenchError(f"pulse fit: {error}") from None
    return pulse, t0_s, dc_v, rms_v


def wiener_figures(t_s, v_diff, levels):
    """The Wiener fit of a received differential waveform: t0_s from the linear fit (pulse_figures),
    then wave.fit_wiener_pulse on its window. Returns a dict: pulse_v (array), t0_s, dc_v,
    compress_per_v2, fit_rms_v, held_fraction, passes, linear_rms_v (the linear fit's residual)."""
    linear, t0_s, _, linear_rms_v = pulse_figures(t_s, v_diff, levels)
    try:
        pulse, dc_v, compress_per_v2, rms_v, held, passes = wave.fit_wiener_pulse(
            t_s, v_diff, launch_mid_s(levels.size), levels, t0_s, DT_S, linear.size)
    except ValueError as error:
        raise spice_run.BenchError(f"Wiener pulse fit: {error}") from None
    return {"pulse_v": pulse, "t0_s": t0_s, "dc_v": dc_v, "compress_per_v2": compress_per_v2, "fit_rms_v": rms_v,
            "held_fraction": held, "passes": passes, "linear_rms_v": linear_rms_v}


def budget_figures(t_s, v_diff, levels, fit):
    """The budget's two pulse terms of a received waveform (model/budget.py [B1]), beside the record's
    Wiener fit `fit` (wiener_figures): tail_v, the cursors past the record's PULSE_UI window, from a
    linear fit (wave.fit_pulse) of the same waveform over TAIL_UI from the same t0_s (the samples
    after its first PULSE_UI UI); fit_peak_v, the largest |residual| on the Wiener fit's grid of the
    waveform less the record's model and that tail, dc_v + g(x) + tail (g the cubic of model/pulse.py
    [S], held beyond its turning point): what neither the cubic nor the longer pulse holds, the
    CTLE's nonlinearity beyond the cubic among it, a bounded term."""
    launch = launch_mid_s(levels.size)
    per_ui = int(round(common.UI_S / DT_S))
    n_record = len(fit["pulse_v"])
    try:
        long_v, _, _ = wave.fit_pulse(t_s, v_diff, launch, levels, fit["t0_s"], DT_S, TAIL_UI * per_ui)
    except ValueError as error:
        raise spice_run.BenchError(f"the budget's {TAIL_UI} UI pulse fit: {error}") from None
    tail_v = np.asarray(long_v[n_record:], float)
    grid = np.arange(launch[0] + fit["t0_s"], launch[-1] + fit["t0_s"] + DT_S / 2, DT_S)
    x = wave.superpose(grid, launch, levels, fit["t0_s"], DT_S, fit["pulse_v"])
    c = fit["compress_per_v2"]
    if c < 0:
        x = np.clip(x, -1 / np.sqrt(-3 * c), 1 / np.sqrt(-3 * c))
    model_v = fit["dc_v"] + x + c * x ** 3 + wave.superpose(grid, launch, levels, fit["t0_s"] + n_record * DT_S, DT_S, tail_v)
    residual = wave.sample(t_s, v_diff, grid) - model_v
    return {"tail_v": [float(v) for v in tail_v], "fit_peak_v": float(np.max(np.abs(residual)))}


def noise_run(run, c_load_f):
    """Integrated output noise (V rms) of bias + rx_term + ctle at v(sp, sn)."""
    lo, hi = F_NOISE_HZ
    body = f"""
.options sparse
{common.parts_includes(["rx_ac_coupling.sp", "bias_source.sp"])}
{common.supplies()}
* the line: a noiseless 50 ohm a side (the channel's impedance) from a source at 0 V
Vsig sigp 0 dc 0 ac 1
Vsgn sign 0 dc 0
Rsp sigp chp 50 noisy=0
Rsn sign chn 50 noisy=0
Xac chp chn padp padn rx_ac_coupling
{front_lines(c_load_f)}
.control
op
noise v(sp,sn) vsig dec {NOISE_POINTS_PER_DECADE} {lo:.4e} {hi:.4e}
setplot noise1
wrdata fe_noise.dat onoise_spectrum
setplot noise2
echo onoise_total = $&onoise_total
.endc
"""
    text = spice_run.simulate(run, "fe_noise", body)
    data = common.read(run, "fe_noise.dat", ["onoise_spectrum"])
    f, density = data["time"], data["onoise_spectrum"]     # the scale column of noise1 is frequency
    if f[0] > lo * 1.01 or f[-1] < hi * 0.99 or np.any(density < 0):
        raise spice_run.BenchError(f"fe_noise: the spectrum spans {f[0]:.3g}-{f[-1]:.3g} Hz, not {lo:.3g}-{hi:.3g}")
    vrms = float(np.sqrt(np.trapezoid(density ** 2, f)))
    total = spice_run.figures(text, ["onoise_total"], "fe_noise")["onoise_total"]
    return vrms, total


def boost_pulse_runs(run, c_load_f, channel="bench", codes=None):
    """The pulse decks fe_pulse_b<N> at every boost code (all at once, one ngspice process each):
    {code: (waveforms, levels)}."""
    codes = list(range(2 ** common.BOOST_BITS)) if codes is None else list(codes)
    channel_subckt(channel)                     # an unknown channel fails before any deck runs
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(codes)) as pool:
        futures = {code: pool.submit(pulse_run, run, c_load_f, name=f"fe_pulse_b{code}", channel=channel, boost_code=code)
                   for code in codes}
        return {code: future.result() for code, future in futures.items()}


def measure_front_end(run, cm_v=CM_NOMINAL_V, channel="bench"):
    """The front_end record (docs/model-interface.md) of this run's netlist, at its corner, on the
    host channel `channel`: the top level at common.BOOST_DEFAULT_CODE and boosts at every code."""
    channel_subckt(channel)
    cpu_start_s = common.children_cpu_s()
    c_in, parts = slicer_input_capacitance(run, cm_v)
    c_load = N_SLICERS * c_in + run.params["cwire"]
    runs = boost_pulse_runs(run, c_load, channel)
    boosts, fits = [], {}
    for code, (data, levels) in sorted(runs.items()):
        fit = wiener_figures(data["time"], data["v(sp)"] - data["v(sn)"], levels)
        if not np.all(np.isfinite(fit["pulse_v"])):
            raise spice_run.BenchError(f"front_end: the fitted pulse at boost code {code} holds a non-finite sample")
        boosts.append({"boost_code": code, "t0_s": fit["t0_s"], "pulse_v": [float(x) for x in fit["pulse_v"]],
                       "dc_v": fit["dc_v"], "fit_rms_v": fit["fit_rms_v"], "compress_per_v2": fit["compress_per_v2"]})
        boosts[-1].update(budget_figures(data["time"], data["v(sp)"] - data["v(sn)"], levels, fit))
        fits[code] = {key: fit[key] for key in ("held_fraction", "passes", "linear_rms_v")}
        common.finite({key: value for key, value in boosts[-1].items() if key != "pulse_v"}, f"front_end.boosts[{code}]")
    default = boosts[common.BOOST_DEFAULT_CODE]
    data, levels = runs[common.BOOST_DEFAULT_CODE]
    cm = float(np.mean((data["v(sp)"] + data["v(sn)"]) / 2))
    noise_vrms, _ = noise_run(run, c_load)
    record = {"dt_s": DT_S, "t0_s": default["t0_s"], "pulse_v": default["pulse_v"], "dc_v": default["dc_v"], "cm_v": cm,
              "noise_vrms": noise_vrms, "fit_rms_v": default["fit_rms_v"], "boost_code": common.BOOST_DEFAULT_CODE,
              "compress_per_v2": default["compress_per_v2"], "channel": channel, "boosts": boosts,
              "tail_v": default["tail_v"], "fit_peak_v": default["fit_peak_v"]}
    common.finite({key: value for key, value in record.items() if key not in ("pulse_v", "boosts", "channel", "tail_v")},
                  "front_end")
    # what the record rests on, for the log (not part of the interface)
    measure_front_end.detail = {"slicer_cin_low_f": parts["low"], "slicer_cin_high_f": parts["high"],
                                "c_load_per_side_f": c_load, "symbols": int(levels.size), "seed": SEED,
                                "channel": channel, "fits": fits, "cpu_s": common.children_cpu_s() - cpu_start_s}
    return record


# The note of a record whose front end was measured on another host channel than the one of its drift
DRIFT_NOTE = "the drift record is left out: its pulses are the bench channel's, not this channel's"


def blocks_on_channel(run, blocks, channel):
    """A copy of the blocks record `blocks` with its front end measured on the host channel
    `channel` (measure_front_end as measure_all calls it, in this run's folder): the
    other blocks are the record's own; the "drift" record, whose pulses are another channel's, is
    left out, and the copy says so (front_end.channel, "channel_note")."""
    channel_subckt(channel)
    if not isinstance(blocks, dict) or "front_end" not in blocks:
        raise spice_run.BenchError("blocks_on_channel needs a blocks record with a front_end")
    copied = copy.deepcopy(blocks)
    copied["front_end"] = measure_front_end(run, channel=channel)
    if "drift" in copied:
        del copied["drift"]
        copied["channel_note"] = DRIFT_NOTE
    return copied


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    parser.add_argument("--channel", default="bench")
    args = parser.parse_args()
    channel_subckt(args.channel)
    out = pathlib.Path(args.out or common.ROOT / "build" / "dev" / "front_end" / f"{args.corner}_{args.channel}")
    run = spice_run.dev_run(args.corner, out, CELLS)
    record = measure_front_end(run, channel=args.channel)
    (run.folder / "front_end.json").write_text(json.dumps(record, indent=1) + "\n")
    peak = int(np.argmax(np.abs(record["pulse_v"])))
    print(f"pulse_peak_v = {record['pulse_v'][peak]:.6g}")
    print(f"pulse_peak_after_launch_s = {record['t0_s'] + peak * record['dt_s']:.6g}")
    for key in ("t0_s", "dc_v", "cm_v", "noise_vrms", "fit_rms_v"):
        print(f"{key} = {record[key]:.6g}")
    for boost in record["boosts"]:
        code = boost["boost_code"]
        print(f"pulse_peak_v_bst{code} = {max(boost['pulse_v']):.6g}")
        print(f"fit_rms_v_bst{code} = {boost['fit_rms_v']:.6g}")
        print(f"compress_per_v2_bst{code} = {boost['compress_per_v2']:.6g}")
        for key, value in measure_front_end.detail["fits"][code].items():
            print(f"{key}_bst{code} = {value:.6g}")
    for key, value in measure_front_end.detail.items():
        if isinstance(value, float):
            print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    spice_run.main_guard(main, "front_end")
