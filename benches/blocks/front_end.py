"""Block measurement of the front end for the model: pulse response, offset, common mode, noise.

measure_front_end(run) -> the "front_end" record of docs/model-interface.md.

Decks (in run.folder):
  fe_cin       one slicer with its thr_dac (code 128) at the bias, its input pair at the front
               end's nominal common mode: the small-signal capacitance into inp (inn AC-grounded)
               at 4 GHz with clk low (reset) and with clk high (evaluating, decided by a 20 mV
               imbalance); the mean of the two is the time-averaged load of one slicer input.
               The pulse deck loads each CTLE output with 8 times that capacitance (the eight
               slicers' inputs as a measured capacitance, not as transistors: real slicers
               would add their kick-back, which this record leaves out).
  fe_pulse     the transmitter (benches/parts/tx_pam4.py, seed SEED, SYMBOLS symbols of PRBS7
               Gray PAM4), the channel (one benches/parts/channel.sp a side), the AC coupling,
               the bench's 20 uA, and bias, rx_term and ctle placed as circuits/rx_lane.sp places
               them (its nets sp/sn are the slicer inputs), from the operating point (the AC
               coupling then holds its DC charge; the line is idle, 0 V differential, before
               the first symbol). Largest step 1 ps.
  fe_noise     bias, rx_term and ctle at the operating point, the pads fed through the AC
               coupling from a noiseless 50 ohm per side (the channel's impedance), the same
               slicer load: .noise of v(sp, sn), integrated over 10 MHz - 20 GHz (20 points a
               decade; `.options sparse`: KLU breaks .noise, tool notes).
Figures:
  pulse_v, t0_s, dt_s   wave.fit_pulse on the sent levels (the bench knows its own stimulus; no
                        training step of the receiver reads it): PULSE_UI UI at 1 ps, starting
                        PRE_UI UI before the largest sample of a first fit from the launch
  dc_v                  the fit's differential offset at the slicer inputs
  cm_v                  mean of (sp + sn) / 2 over the run
  fit_rms_v             rms residual of the fit (the path's nonlinearity and what 1 ps sampling
                        of a variable-step run leaves)
  noise_vrms            sqrt of the integral of the output noise density squared
Times: t0_s is counted from the launch of a symbol, i.e. its transmitter mid-edge (start of the
25 ps edge + 12.5 ps).
Usage: front_end.py --corner tt [--out DIR]
"""

import argparse
import pathlib
import sys

import numpy as np

BLOCKS = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(BLOCKS))
sys.path.insert(0, str(BLOCKS.parent))
sys.path.insert(0, str(BLOCKS.parent / "parts"))

import common  # noqa: E402
import spice_run  # noqa: E402
import tx_pam4  # noqa: E402
import wave  # noqa: E402

CELLS = ["bias", "rx_term", "ctle", "slicer", "thr_dac"]
SEED = "lane_default"        # the transmitter's named seed
SYMBOLS = 160                # PRBS7 symbols sent
T_FIRST_S = 0.5e-9           # start of the first symbol's edge
T_TAIL_S = 1.5e-9            # run past the last symbol's launch
DT_S = 1e-12
T_STEP_S = 1e-12             # largest transient step (the kit needs 1 ps or less)
PRE_UI, PULSE_UI = 3, 20     # pulse window: from PRE_UI before the peak, PULSE_UI long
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


def measure_front_end(run, cm_v=CM_NOMINAL_V):
    """The front_end record (docs/model-interface.md) of this run's netlist, at its corner."""
    c_in, parts = slicer_input_capacitance(run, cm_v)
    c_load = N_SLICERS * c_in + run.params["cwire"]
    data, levels = pulse_run(run, c_load)
    t = data["time"]
    v_diff = data["v(sp)"] - data["v(sn)"]
    pulse, t0_s, dc_v, rms_v = pulse_figures(t, v_diff, levels)
    cm = float(np.mean((data["v(sp)"] + data["v(sn)"]) / 2))
    noise_vrms, _ = noise_run(run, c_load)
    record = {"dt_s": DT_S, "t0_s": t0_s, "pulse_v": [float(x) for x in pulse], "dc_v": dc_v, "cm_v": cm,
              "noise_vrms": noise_vrms, "fit_rms_v": rms_v}
    common.finite({key: value for key, value in record.items() if key != "pulse_v"}, "front_end")
    if not np.all(np.isfinite(pulse)):
        raise spice_run.BenchError("front_end: the fitted pulse holds a non-finite sample")
    # what the record rests on, for the log (not part of the interface)
    measure_front_end.detail = {"slicer_cin_low_f": parts["low"], "slicer_cin_high_f": parts["high"],
                                "c_load_per_side_f": c_load, "symbols": int(levels.size), "seed": SEED}
    return record


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    out = pathlib.Path(args.out or common.ROOT / "build" / "dev" / "front_end" / args.corner)
    run = spice_run.dev_run(args.corner, out, CELLS)
    record = measure_front_end(run)
    peak = int(np.argmax(np.abs(record["pulse_v"])))
    print(f"pulse_peak_v = {record['pulse_v'][peak]:.6g}")
    print(f"pulse_peak_after_launch_s = {record['t0_s'] + peak * record['dt_s']:.6g}")
    for key in ("t0_s", "dc_v", "cm_v", "noise_vrms", "fit_rms_v"):
        print(f"{key} = {record[key]:.6g}")
    for key, value in measure_front_end.detail.items():
        if isinstance(value, float):
            print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    spice_run.main_guard(main, "front_end")
