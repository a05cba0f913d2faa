"""bench lane: the whole shortreach_pam4_rx receive lane in transistors, at one corner.

Run by signoff (`signoff sim signoff/shortreach_pam4_rx.toml lane --corner tt`): every deck
includes $SIGNOFF_HEADER (models, temperature, corner parameters) and $SIGNOFF_NETLIST (every
leaf block), plus circuits/rx_lane.sp (the wiring) and the bench parts; all files go to
$SIGNOFF_DIR. While designing, `--dev --corner tt [--behavioural CELLS] --out DIR` runs the same
steps on circuits/ (or on the behavioural stand-ins) in a folder of one's own.

Until the logic exists, the start codes come from this script's search, in four ngspice runs:
  1. band: the ring with its four clock buffers, vctl held at the loop filter's preset; a
     binary search over the 32 band codes (five runs) for the code whose frequency there lies
     nearest four times the reference.
  2. training: the whole lane at that band, rotator code 0, every threshold at code 128,
     vctl starting at the preset, for TRAIN_REF_PERIODS reference periods. From it: the
     received waveform at the slicer inputs (the arrival delay of the eye centres and the
     PAM4 levels there), the locked vctl, and the phase of c0 against those eye centres.
  3. thresholds: one slicer with its thr_dac, clocked by an ideal 4 GHz clock at the lane's
     input common mode; the input-referred threshold at codes 64, 128 and 192 by bisection
     (BISECT_STEPS steps each), fitted by a line, gives the code of each of the three
     thresholds (midway across each eye); the edge slicers take the middle one.
  4. data: the whole lane at the found band, rotator code, thresholds and locked vctl, for
     SETTLE_SYMBOLS symbols of settling and CHECK_SYMBOLS compared symbols.
The logic's training (a later part of the specification) replaces steps 1-3: until then
start_codes_from_logic is printed as 0.

Prints (name = number): symbol_errors, symbols_checked, eye_height_min_mv, eye_width_min_ui,
eye_height_{lower,middle,upper}_mv, eye_width_{lower,middle,upper}_ui (at the slicer inputs
over the compared symbols), energy_pj_per_bit (the lane's supply over the compared window per
received bit), sampling_offset_ps (c0/c180 against the eye centres), band_code, phase_code,
vctl_start_v, thr_code_0 .. thr_code_7, start_codes_from_logic.
"""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "parts"))

import lane_wave as wave  # noqa: E402
import spice_run  # noqa: E402
import refclk  # noqa: E402
import tx_pam4  # noqa: E402

ROOT = spice_run.ROOT
CELLS = ["rx_term", "ctle", "slicer", "thr_dac", "demux12", "ring_osc", "clk_buf", "div2",
         "quad_mux", "cp_dac", "xor_cp", "loop_filter", "bias"]

# Counts that size the runs (never seconds).
SEED = "lane_default"          # the transmitter's named PRBS7 seed
UI_S = 125e-12                 # 8 GBd
REF_PPM = 100.0                # reference offset from the transmitter
F_REF_HZ = 1e9 * (1 + REF_PPM * 1e-6)
T_FIRST_S = 100e-12            # launch of the first symbol
BAND_CODES = 32
BAND_SKIP_CYCLES, BAND_MEASURE_CYCLES = 4, 8
TRAIN_REF_PERIODS = 36         # training run length in reference periods
LOCKED_REF_PERIODS = 8         # the last reference periods of the training run, read as locked
BISECT_STEPS = 12              # per threshold code, over +-BISECT_SPAN_V
BISECT_SPAN_V = 0.32
SETTLE_SYMBOLS = 224           # data run: symbols before the compared window
CHECK_SYMBOLS = 144            # data run: compared symbols (the limit asks for 127)
TAIL_SYMBOLS = 12              # symbols sent after the compared ones, to fill the pipeline
ROTATOR_CODES = 256            # per reference period
V_PRESET = 0.35                # the loop filter's hold preset (see circuits/loop_filter.sp)
T_STEP_S = 1e-12               # largest transient step (ASAP7 needs 1 ps or less)

# Demultiplexers of the data slicers: (phase, slicer in lo/mid/hi order, q0 port, q1 port).
DATA_DEMUX = [("A", 0, "din4", "din12"), ("A", 1, "din5", "din13"), ("A", 2, "din6", "din14"),
              ("B", 0, "din0", "din8"), ("B", 1, "din1", "din9"), ("B", 2, "din2", "din10")]
# Phase -> (slicer clock, demux ck2, demux ck2b), as nodes of the lane instance.
PHASE_CLOCKS = {"A": ("xlane.c0", "xlane.q2", "xlane.q2b"), "B": ("xlane.c180", "clk_2g", "xlane.i2b")}


def bits_of(code, width):
    return [(code >> k) & 1 for k in range(width)]


def rail(bit):
    return "vdd" if bit else "0"


def lane_instance(band, phase, thr_codes):
    """The X line of the lane with its control pins tied to the rails."""
    pins = ["padp", "padn", "ref", "ibias"] + [rail(b) for b in bits_of(band, 5)] + [rail(b) for b in bits_of(phase, 8)]
    for code in thr_codes:
        pins += [rail(b) for b in bits_of(code, 8)]
    pins += ["0", "0"] + [f"din{k}" for k in range(16)] + ["clk_2g", "vdd", "0"]
    lines, line = [], "Xlane"
    for pin in pins:
        if len(line) > 100:
            lines.append(line)
            line = "+"
        line += " " + pin
    return "\n".join(lines + [line + " rx_lane"])


def parts_includes():
    return "\n".join(f'.include "{ROOT / "benches" / "parts" / name}"'
                     for name in ("channel.sp", "rx_ac_coupling.sp", "bias_source.sp"))


def ref_source(t_start_s=0.0):
    return refclk.source_line(t_start_s, name="Vref", node="ref", ref_node="0", ppm=REF_PPM)


def centre_s(n):
    """Middle of symbol n (array or int) at the transmitter."""
    return T_FIRST_S + tx_pam4.EDGE_S / 2 + (np.asarray(n) + 0.5) * UI_S


class Lane:
    """The decks of one lane bench run and what they found."""

    def __init__(self, run, log):
        self.run, self.log = run, log
        self.lane_sp = ROOT / "circuits" / "rx_lane.sp"

    def say(self, text):
        self.log.write(text + "\n")
        self.log.flush()

    # ------------------------------------------------------------ step 1: band
    def ring_frequency(self, band):
        """Frequency of c0 (Hz) at vctl = V_PRESET and this band code."""
        cycles = BAND_SKIP_CYCLES + BAND_MEASURE_CYCLES + 2
        t_stop = cycles / 2.0e9  # long enough for a ring at 2 GHz
        body = f"""
.include "{self.lane_sp}"
Vdd vdd 0 {{vdd}}
Vctl vctl 0 {V_PRESET}
Xring vctl {' '.join(rail(b) for b in bits_of(band, 5))} r0 r90 r180 r270 vdd 0 ring_osc
Xcb0 r0 c0 vdd 0 clk_buf
Xcb90 r90 c90 vdd 0 clk_buf
Xcb180 r180 c180 vdd 0 clk_buf
Xcb270 r270 c270 vdd 0 clk_buf
.control
save v(c0)
tran 1p {t_stop:.6e} 0 {T_STEP_S:.1e}
set wr_singlescale
set wr_vecnames
wrdata band{band}.dat v(c0)
.endc
"""
        spice_run.simulate(self.run, f"band{band}", body)
        data = wave.read_wrdata(self.run.folder / f"band{band}.dat")
        edges = wave.crossings(data["time"], data["v(c0)"], self.run.vdd / 2)
        if edges.size < BAND_SKIP_CYCLES + 3:
            return edges.size / t_stop if edges.size else 0.0
        used = edges[BAND_SKIP_CYCLES:BAND_SKIP_CYCLES + BAND_MEASURE_CYCLES + 1]
        return (used.size - 1) / (used[-1] - used[0])

    def band_search(self):
        target = 4 * F_REF_HZ
        low, high = 0, BAND_CODES - 1
        seen = {}
        while low < high:  # the largest code whose frequency is still at or above the target
            middle = (low + high + 1) // 2
            seen[middle] = self.ring_frequency(middle)
            self.say(f"band {middle}: {seen[middle] / 1e9:.4f} GHz at vctl {V_PRESET} V")
            if seen[middle] >= target:
                low = middle
            else:
                high = middle - 1
        for code in (low, low + 1):
            if code < BAND_CODES and code not in seen:
                seen[code] = self.ring_frequency(code)
                self.say(f"band {code}: {seen[code] / 1e9:.4f} GHz at vctl {V_PRESET} V")
        candidates = [code for code in (low, low + 1) if code in seen]
        best = min(candidates, key=lambda code: abs(seen[code] - target))
        return best, seen[best]

    # ------------------------------------------------------------ steps 2 and 4: the whole lane
    def lane_deck(self, name, band, phase, thr_codes, vctl_start, n_symbols, t_stop_s):
        tx_path = self.run.folder / f"{name}_tx.sp"
        tx_pam4.write_subckt(tx_path, SEED, n_symbols, t_first_s=T_FIRST_S, ui_s=UI_S)
        probes = ["v(xlane.sp)", "v(xlane.sn)", "v(xlane.c0)", "v(xlane.c180)", "v(xlane.q2)", "v(xlane.q2b)",
                  "v(clk_2g)", "v(xlane.i2b)", "v(ref)", "v(xlane.vctl)", "i(vdd)"] + [f"v(din{k})" for k in range(16)]
        body = f"""
.include "{self.lane_sp}"
{parts_includes()}
.include "{tx_path}"
Vdd vdd 0 {{vdd}}
Xtx txp txn 0 tx_pam4
Xchp txp chp 0 channel
Xchn txn chn 0 channel
Xac chp chn padp padn rx_ac_coupling
Xib ibias vdd bias_source
{ref_source()}
{lane_instance(band, phase, thr_codes)}
.ic v(xlane.vctl)={vctl_start:.6f}
.control
save {' '.join(probes)}
tran 1p {t_stop_s:.6e} 0 {T_STEP_S:.1e}
set wr_singlescale
set wr_vecnames
wrdata {name}.dat {' '.join(probes)}
.endc
"""
        spice_run.simulate(self.run, name, body)
        return wave.read_wrdata(self.run.folder / f"{name}.dat")

    def training(self, band):
        t_stop = TRAIN_REF_PERIODS / F_REF_HZ
        n_symbols = int(math.ceil((t_stop - T_FIRST_S) / UI_S)) + TAIL_SYMBOLS
        data = self.lane_deck("training", band, 0, [128] * 8, V_PRESET, n_symbols, t_stop)
        t = data["time"]
        levels = np.asarray(tx_pam4.symbols(SEED, n_symbols))
        v_diff = data["v(xlane.sp)"] - data["v(xlane.sn)"]
        # eye centres: symbols whose arrival lies inside the run, searched over 0 .. 3 ns of delay
        launch = centre_s(np.arange(n_symbols))
        usable = launch + 3e-9 < t[-1] - UI_S
        delay = wave.arrival_delay(t, v_diff, launch[usable], levels[usable], (0.0, 3e-9))
        centres = launch + delay
        inside = (centres > 2e-9) & (centres < t[-1] - UI_S)
        # lock: c0 edges and vctl over the last LOCKED_REF_PERIODS reference periods
        t_locked = t_stop - LOCKED_REF_PERIODS / F_REF_HZ
        c0 = wave.crossings(t, data["v(xlane.c0)"], self.run.vdd / 2)
        c0 = c0[c0 > t_locked]
        if c0.size < 4 * LOCKED_REF_PERIODS - 2:
            raise spice_run.BenchError(f"training: c0 has {c0.size} edges in the last {LOCKED_REF_PERIODS} reference periods")
        period = np.diff(c0).mean()
        if abs(period * 4 * F_REF_HZ - 1) > 2e-3:
            raise spice_run.BenchError(f"training: the PLL did not lock (c0 period {period * 1e12:.3f} ps, "
                                       f"four times the reference wants {1e12 / (4 * F_REF_HZ):.3f} ps); see {self.run.folder}")
        late = t > t_locked
        vctl_locked = float(np.mean(data["v(xlane.vctl)"][late]))
        # c0's offset from the eye centres (mod one UI), at the middle of the locked window
        offsets = ((c0 - centre_s(0) - delay) / UI_S) % 1.0
        offset_ui = math.atan2(np.sin(2 * np.pi * offsets).mean(), np.cos(2 * np.pi * offsets).mean()) / (2 * np.pi)
        self.say(f"training: arrival delay {delay * 1e12:.2f} ps, locked vctl {vctl_locked:.4f} V, "
                 f"c0 period {period * 1e12:.3f} ps, c0 {offset_ui * UI_S * 1e12:+.2f} ps from the eye centres")
        thresholds_v = wave.thresholds(t, v_diff, centres[inside], levels[inside])
        cm_v = float(np.mean((data["v(xlane.sp)"] + data["v(xlane.sn)"])[t > 2e-9]) / 2)
        self.say("training: thresholds " + ", ".join(f"{v * 1e3:.1f} mV" for v in thresholds_v) + f", input common mode {cm_v:.4f} V")
        return dict(delay_s=delay, vctl_v=vctl_locked, offset_s=offset_ui * UI_S, t_phase_s=float(np.mean(c0)),
                    thresholds_v=thresholds_v, cm_v=cm_v)

    # ------------------------------------------------------------ step 3: threshold codes
    def slicer_threshold(self, code, cm_v):
        """Input-referred threshold (V) of a slicer at this thr_dac code, by bisection."""
        low, high = -BISECT_SPAN_V, BISECT_SPAN_V
        for step in range(BISECT_STEPS):
            vin = (low + high) / 2
            name = f"thr{code}_{step}"
            body = f"""
.include "{self.lane_sp}"
{parts_includes()}
Vdd vdd 0 {{vdd}}
Xib ibias vdd bias_source
Xbias ibias nbias pbias vdd 0 bias
Xdac {' '.join(rail(b) for b in bits_of(code, 8))} thp thn nbias vdd 0 thr_dac
Vp inp 0 {cm_v + vin / 2:.6f}
Vn inn 0 {cm_v - vin / 2:.6f}
Vclk clk 0 PULSE(0 {{vdd}} 100p 15p 15p 110p 250p)
Xsl inp inn thp thn clk q qb vdd 0 slicer
.control
tran 1p 1.1n 0 {T_STEP_S:.1e}
meas tran q_v find v(q) at=1.05n
meas tran qb_v find v(qb) at=1.05n
echo q_v = $&q_v
echo qb_v = $&qb_v
.endc
"""
            found = spice_run.figures(spice_run.simulate(self.run, name, body), ["q_v", "qb_v"], name)
            if found["q_v"] > found["qb_v"]:
                high = vin  # decided 'above': the threshold lies below vin
            else:
                low = vin
        return (low + high) / 2

    def threshold_codes(self, thresholds_v, cm_v):
        codes = np.array([64, 128, 192])
        volts = np.array([self.slicer_threshold(int(code), cm_v) for code in codes])
        slope, offset = np.polyfit(codes - 128, volts, 1)
        self.say(f"thresholds: {slope * 1e3:.4f} mV a code, {offset * 1e3:+.3f} mV at code 128 "
                 f"(codes 64/128/192 give {', '.join(f'{v * 1e3:.2f}' for v in volts)} mV)")
        if slope <= 0:
            raise spice_run.BenchError(f"the threshold does not rise with the thr_dac code ({slope * 1e3:.4f} mV a code)")
        data_codes = [int(np.clip(round(128 + (v - offset) / slope), 0, 255)) for v in thresholds_v]
        return data_codes, slope, offset

    # ------------------------------------------------------------ rotator code
    @staticmethod
    def phase_code(offset_s, t_phase_s, t_window_s):
        """The rotator code that moves c0 onto the eye centres. A code moves the lock by one
        256th of the reference period; the reference drifts against the data by REF_PPM."""
        step_s = 1 / (F_REF_HZ * ROTATOR_CODES)
        drift_s = (t_window_s - t_phase_s) * REF_PPM * 1e-6
        wanted_s = -(offset_s + drift_s)
        codes_per_ui = UI_S / step_s
        code = round(wanted_s / step_s) % round(codes_per_ui)
        return int(code)

    # ------------------------------------------------------------ step 4: decisions
    def decisions(self, data, delay_s):
        """{phase: {symbol index: (lo, mid, hi)}} read from the data demultiplexers."""
        t, half = data["time"], self.run.vdd / 2
        found = {"A": {}, "B": {}}
        offsets = []
        for phase, slicer, q0, q1 in DATA_DEMUX:
            clk, ck2, ck2b = (f"v({name})" for name in PHASE_CLOCKS[phase])
            slicer_edges = wave.crossings(t, data[clk], half)
            e2 = wave.crossings(t, data[ck2], half)
            e2b = wave.crossings(t, data[ck2b], half)
            for edge in e2:
                read_at = edge + 250e-12
                previous_b = e2b[e2b < edge]
                if read_at > t[-1] or previous_b.size == 0:
                    continue
                for caught_at, port in ((previous_b[-1], q0), (edge, q1)):
                    before = slicer_edges[slicer_edges < caught_at - 40e-12]
                    if before.size == 0:
                        continue
                    t_clk = before[-1]
                    position = (t_clk - centre_s(0) - delay_s) / UI_S
                    n = int(round(position))
                    offsets.append(position - n)
                    bit = int(wave.sample(t, data[f"v({port})"], read_at) > half)
                    found[phase].setdefault(n, [None, None, None])[slicer] = bit
        return found, float(np.mean(offsets)) * UI_S if offsets else float("nan")

    def data_run(self, band, phase, thr_codes, vctl_v, delay_s):
        n_symbols = SETTLE_SYMBOLS + CHECK_SYMBOLS + TAIL_SYMBOLS
        t_stop = T_FIRST_S + (SETTLE_SYMBOLS + CHECK_SYMBOLS) * UI_S + delay_s + 1.2e-9
        data = self.lane_deck("data", band, phase, thr_codes, vctl_v, n_symbols, t_stop)
        levels = tx_pam4.symbols(SEED, n_symbols)
        found, offset_s = self.decisions(data, delay_s)
        errors, checked, missing = 0, 0, 0
        for phase_name in ("A", "B"):
            for n, bits in sorted(found[phase_name].items()):
                if not SETTLE_SYMBOLS <= n < SETTLE_SYMBOLS + CHECK_SYMBOLS:
                    continue
                if None in bits:
                    missing += 1
                    continue
                checked += 1
                errors += wave.level_of(*bits) != levels[n]
        self.say(f"data: {checked} symbols compared, {errors} errors, {missing} incomplete, "
                 f"sampling {offset_s * 1e12:+.2f} ps from the eye centres")
        t = data["time"]
        centres = centre_s(np.arange(SETTLE_SYMBOLS, SETTLE_SYMBOLS + CHECK_SYMBOLS)) + delay_s
        v_diff = data["v(xlane.sp)"] - data["v(xlane.sn)"]
        tau, openings = wave.eye_openings(t, v_diff, centres, np.asarray(levels[SETTLE_SYMBOLS:SETTLE_SYMBOLS + CHECK_SYMBOLS]), UI_S)
        eyes = wave.eye_figures(tau, openings, UI_S)
        window = (centres[0] - UI_S / 2, centres[-1] + UI_S / 2)
        # i(vdd) is the current into the source's positive node: the lane draws -i(vdd)
        energy = wave.energy_j(t, -data["i(vdd)"], self.run.vdd, window)
        bits_received = 2 * CHECK_SYMBOLS
        np.savez_compressed(self.run.folder / "eye.npz", tau_s=tau, openings_v=openings, t_s=t, v_diff=v_diff,
                            centres_s=centres, levels=np.asarray(levels[SETTLE_SYMBOLS:SETTLE_SYMBOLS + CHECK_SYMBOLS]))
        return dict(errors=errors, checked=checked, eyes=eyes, energy_pj_per_bit=energy / bits_received * 1e12,
                    offset_ps=offset_s * 1e12)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--dev", action="store_true", help="run outside signoff, on circuits/ in --out")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    parser.add_argument("--behavioural", default="", help="with --dev: cells (comma list, or 'all') taken from benches/behavioural")
    args = parser.parse_args()
    if args.dev:
        folder = pathlib.Path(args.out or ROOT / "build" / "dev" / "lane" / args.corner)
        chosen = CELLS if args.behavioural == "all" else [name for name in args.behavioural.split(",") if name]
        unknown = [name for name in chosen if name not in CELLS]
        if unknown:
            raise spice_run.BenchError(f"no behavioural stand-in for {', '.join(unknown)}")
        views = {name: ROOT / "benches" / "behavioural" / f"{name}.sp" for name in chosen}
        run = spice_run.dev_run(args.corner, folder, CELLS, views=views)
    else:
        run = spice_run.signoff_run("lane")
    with open(run.folder / "lane.log", "w") as log:
        lane = Lane(run, log)
        band, f_band = lane.band_search()
        lane.say(f"band search: code {band}, {f_band / 1e9:.4f} GHz at the preset")
        trained = lane.training(band)
        thr_data, slope, offset = lane.threshold_codes(trained["thresholds_v"], trained["cm_v"])
        mid = thr_data[1]
        thr_codes = thr_data + [mid] + thr_data + [mid]   # A lo mid hi edge, B lo mid hi edge
        t_window = T_FIRST_S + (SETTLE_SYMBOLS + CHECK_SYMBOLS / 2) * UI_S + trained["delay_s"]
        phase = lane.phase_code(trained["offset_s"], trained["t_phase_s"], t_window)
        lane.say(f"start codes: band {band}, phase {phase}, thresholds {thr_codes}, vctl {trained['vctl_v']:.4f} V")
        result = lane.data_run(band, phase, thr_codes, trained["vctl_v"], trained["delay_s"])
    eyes = result["eyes"]
    print(f"symbol_errors = {result['errors']}")
    print(f"symbols_checked = {result['checked']}")
    for name in wave.EYE_NAMES:
        print(f"eye_height_{name}_mv = {eyes[name][0] * 1e3:.3f}")
        print(f"eye_width_{name}_ui = {eyes[name][1]:.4f}")
    print(f"eye_height_min_mv = {min(eyes[name][0] for name in wave.EYE_NAMES) * 1e3:.3f}")
    print(f"eye_width_min_ui = {min(eyes[name][1] for name in wave.EYE_NAMES):.4f}")
    print(f"energy_pj_per_bit = {result['energy_pj_per_bit']:.4f}")
    print(f"sampling_offset_ps = {result['offset_ps']:.3f}")
    print(f"band_code = {band}")
    print(f"phase_code = {phase}")
    print(f"vctl_start_v = {trained['vctl_v']:.5f}")
    for k, code in enumerate(thr_codes):
        print(f"thr_code_{k} = {code}")
    print(f"thr_step_mv = {slope * 1e3:.4f}")
    print("start_codes_from_logic = 0")


if __name__ == "__main__":
    spice_run.main_guard(main, "lane")
