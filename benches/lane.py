"""bench lane: the whole shortreach_pam4_rx receive lane in transistors, at one corner.

Run by signoff (`signoff sim signoff/shortreach_pam4_rx.toml lane --corner tt`): every deck
includes $SIGNOFF_HEADER (models, temperature, corner parameters) and $SIGNOFF_NETLIST (every
leaf block), plus circuits/rx_lane.sp (the wiring) and the bench parts; all files go to
$SIGNOFF_DIR. While designing, `--dev --corner tt [--behavioural CELLS] --out DIR` runs the same
steps on circuits/ (or on the behavioural stand-ins) in a folder of one's own.

Until the logic exists, the start codes come from this script's search:
  1. band and vctl: the ring with its four clock buffers, vctl held by a source: a binary
     search over the 32 band codes at the loop filter's preset (five or six runs) for the code
     whose frequency there lies nearest four times the reference, then secant steps in vctl
     (VCTL_STEPS runs at most) to four times the reference at that code: the XOR phase detector has no
     frequency detection, so the PLL starts within its pull-in range.
  2. front-end training: transmitter, channel, AC coupling, bias, rx_term and ctle as the lane
     wires them, for FRONT_END_SYMBOLS symbols: the arrival delay of the eye centres
     at the slicer inputs (largest correlation with the sent levels), the three thresholds there
     (midway across each eye) and the slicers' input common mode.
  3. clock training: the phase-rotating PLL as the lane wires it, at that band: a run of
     START_REF_PERIODS with vctl held at the found vctl by a source (the ring kicked into
     running, the dividers up) gives the phases of the reference, I and c0; the rotator's law
     (I leads the reference by (0.25 + code/256) periods at lock) then gives the code that
     puts c0 on the eye centres in the compared window (clock_plan); then TRAIN_REF_PERIODS
     closed on the loop filter at that code from the held run's last state, with a lock check
     over the last LOCKED_REF_PERIODS.
  4. thresholds: three slicers with their thr_dacs at codes 64, 128 and 192 in one deck,
     clocked by an ideal 4 GHz clock at the slicers' input common mode; each one's input-referred
     threshold by bisection (BISECT_STEPS runs of that deck), fitted by a line, gives the code of each of the three
     thresholds; the edge slicers take the middle one.
  5. data: the whole lane at the found band, rotator code and thresholds, from an operating
     point with the clock training's last node voltages held (so the PLL starts locked at the
     found code and vctl), for SETTLE_SYMBOLS symbols of settling and CHECK_SYMBOLS compared
     symbols.
The logic's training (a later part of the specification) replaces steps 1-4: until then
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
VCTL_RANGE_V = (0.15, 0.55)    # the ring's control range (circuits/ring_osc.sp)
VCTL_STEPS = 4                 # vctl search: secant steps at most
VCTL_TOLERANCE = 1e-3          # ... ending once the ring is within 0.1 % of four times the reference
KVCO_GUESS_HZ_PER_V = 8e9      # first secant slope (benches/blocks/ring_osc.py: 7.3-8 GHz/V)
START_REF_PERIODS = 4          # clock start-up with vctl held, in reference periods
# I rises this much before the rotator's ideal law at lock (benches/blocks/rotator.py, tt: the
# zero-current delay of ref behind I is 0.2539 ns at code 0 against the law's 0.25 ns)
LOCK_LAW_OFFSET_S = 3.9e-12
FRONT_END_SYMBOLS = 256        # front-end training length in symbols
LOCKED_REF_PERIODS = 8         # the last reference periods of the clock training, read as locked
LOCK_DRIFT_PS = 3.0            # locked: c0 moves at most this against the reference over that window
FRONT_END_SETTLE_S = 4e-9      # front-end training: symbols arriving before this are not read
BISECT_STEPS = 12              # per threshold code, over +-BISECT_SPAN_V
BISECT_SPAN_V = 0.32
SETTLE_SYMBOLS = 8             # data run: symbols before the compared window (the data path starts
                               # at its operating point; the first symbols' arrival is not compared)
CHECK_SYMBOLS = 130            # data run: compared symbols (the limit asks for 127)
TAIL_SYMBOLS = 12              # symbols sent after the compared ones, to fill the pipeline
ROTATOR_CODES = 256            # per reference period
V_PRESET = 0.35                # the loop filter's hold preset (see circuits/loop_filter.sp)
# The noise that starts a real ring, for a run that starts it (circuits/ring_osc.sp, Start-up)
RING_KICK = "Ikick 0 {node} pulse(0 20u 0 2p 2p 10p 1)"
TRAIN_REF_PERIODS = 24         # closed-loop clock training at the planned code, from the held run
                               # (tt locked within 1 ps by 16 periods in build/dev/lane_tt6)
CLOCK_INSTANCES = ["Xbias", "Xring", "Xcb0", "Xcb90", "Xcb180", "Xcb270", "Xdiv1", "Xdiv2", "Xqmux", "Xcpdac", "Xxorcp", "Xlf"]
# Nets of the clock training that are not lane state: ties, supplies, the reference source.
CLOCK_FIXED_NETS = {"vdd", "vss", "ref", "hold", *(f"b{k}" for k in range(5)), *(f"p{k}" for k in range(8))}
# Nets of the clock training that are ports of rx_lane, so top-level nets in the whole lane.
LANE_PORT_NETS = {"ibias", "clk_2g"}
T_STEP_S = 1e-12               # largest transient step of the decks with the channel (the kit's notes:
                               # 1 ps or less; the data run at 2 ps aborted, "timestep too small" at the
                               # channel's output, in one of two signoff runs at tt)
# Largest step of the clock trainings (no channel): a 3 ns run of the tt data deck at 2 ps
# against 1 ps (build/dev/speed, a design-session test) differed by 0.25 ps at most on c0's
# edges, in two thirds of the CPU time.
T_STEP_CLOCK_S = 2e-12
TAIL_S = 0.8e-9                # data run past the last compared symbol's arrival: its slicer
                               # decision, the demux catch on the next 2 GHz edge (500 ps at most)
                               # and the read 250 ps after it (decisions)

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
    pins = ["vdd", "0", "padp", "padn", "ref", "ibias"] + [rail(b) for b in bits_of(band, 5)] + [rail(b) for b in bits_of(phase, 8)]
    for code in thr_codes:
        pins += [rail(b) for b in bits_of(code, 8)]
    pins += ["0", "0"] + [f"din{k}" for k in range(16)] + ["clk_2g"]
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
    def ring_frequency(self, band, vctl=V_PRESET):
        """Frequency of c0 (Hz) at this vctl and band code."""
        cycles = BAND_SKIP_CYCLES + BAND_MEASURE_CYCLES + 2
        t_stop = cycles / 3.0e9  # long enough for a ring at 3 GHz; a slower one is counted roughly
        name = f"band{band}_{round(vctl * 1e5)}"
        body = f"""
.include "{self.lane_sp}"
Vdd vdd 0 {{vdd}}
Vctl vctl 0 {vctl:.6f}
Xring vctl {' '.join(rail(b) for b in bits_of(band, 5))} r0 r90 r180 r270 vdd 0 ring_osc
{RING_KICK.format(node="r0")}
Xcb0 r0 c0 vdd 0 clk_buf
Xcb90 r90 c90 vdd 0 clk_buf
Xcb180 r180 c180 vdd 0 clk_buf
Xcb270 r270 c270 vdd 0 clk_buf
.control
save v(c0)
tran 1p {t_stop:.6e} 0 {T_STEP_S:.1e}
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(c0)
.endc
"""
        spice_run.simulate(self.run, name, body)
        data = wave.read_wrdata(self.run.folder / f"{name}.dat")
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

    def vctl_search(self, band, f_preset_hz):
        """The vctl at which the ring at this band runs at four times the reference: secant steps
        from the preset (VCTL_STEPS at most, the first with slope KVCO_GUESS_HZ_PER_V), ending
        once the frequency is within VCTL_TOLERANCE; vctl stays inside VCTL_RANGE_V."""
        target = 4 * F_REF_HZ
        v_old, f_old = V_PRESET, f_preset_hz
        slope = KVCO_GUESS_HZ_PER_V
        for _ in range(VCTL_STEPS):
            if abs(f_old - target) <= VCTL_TOLERANCE * target:
                break
            v_new = float(np.clip(v_old + (target - f_old) / slope, *VCTL_RANGE_V))
            f_new = self.ring_frequency(band, v_new)
            self.say(f"vctl {v_new:.5f} V: {f_new / 1e9:.4f} GHz at band {band}")
            if f_new != f_old and v_new != v_old:
                slope = (f_new - f_old) / (v_new - v_old)
            if slope <= 0:
                raise spice_run.BenchError(f"band {band}: the ring's frequency does not rise with vctl "
                                           f"({v_old:.4f} V: {f_old / 1e9:.4f} GHz, {v_new:.4f} V: {f_new / 1e9:.4f} GHz)")
            v_old, f_old = v_new, f_new
        if abs(f_old - target) > 0.01 * target:
            raise spice_run.BenchError(f"band {band}: no vctl in {VCTL_RANGE_V} V gives {target / 1e9:.4f} GHz "
                                       f"within 1 % (best {f_old / 1e9:.4f} GHz at {v_old:.4f} V)")
        return v_old

    # ------------------------------------------------------------ steps 2, 3 and 5: operating points, the whole lane, front end and clock trainings
    def bias_point(self):
        """The bias block's node voltages at its operating point (with the bench's 20 uA), for
        the .ic lines of the runs that start from 0 V: started at 0 V, the 20 uA takes tens of
        nanoseconds to charge the mirrors' gates (nbias was 0.31 V instead of 0.339 V after 4 ns
        in a test), and every current of the lane would be creeping up during the run."""
        if not hasattr(self, "_bias"):
            # a transient of the bias block alone from 0 V (its operating point alone does not
            # converge in ngspice: the devices' thermal nodes run away), long against its own
            # time constants (2k x 200 fF), read at the end
            body = f"""
{parts_includes()}
Vdd vdd 0 {{vdd}}
Xib ibias vdd bias_source
Xbias ibias nbias pbias vdd 0 bias
.control
tran 10p 20n 0 10p uic
meas tran ibias_v find v(ibias) at=20n
meas tran nbias_v find v(nbias) at=20n
meas tran pbias_v find v(pbias) at=20n
echo ibias_v = $&ibias_v
echo nbias_v = $&nbias_v
echo pbias_v = $&pbias_v
.endc
"""
            self._bias = spice_run.figures(spice_run.simulate(self.run, "bias_point", body),
                                           ["ibias_v", "nbias_v", "pbias_v"], "bias_point")
            self.say("bias point: " + ", ".join(f"{key} {value:.4f} V" for key, value in self._bias.items()))
        return self._bias

    def bias_ic(self):
        point = self.bias_point()
        return (f".ic v(ibias)={point['ibias_v']:.6f} v(nbias)={point['nbias_v']:.6f} "
                f"v(pbias)={point['pbias_v']:.6f}")

    def rx_common_mode(self):
        """The common mode that rx_term holds the pads at (its operating point alone)."""
        if not hasattr(self, "_rx_cm"):
            body = f"""
Vdd vdd 0 {{vdd}}
Xterm padp padn vdd 0 rx_term
.control
op
echo rx_cm_v = $&v(padp)
.endc
"""
            self._rx_cm = spice_run.figures(spice_run.simulate(self.run, "rx_cm", body), ["rx_cm_v"], "rx_cm")["rx_cm_v"]
        return self._rx_cm

    def lane_deck(self, name, band, phase, thr_codes, clock_state, n_symbols, t_stop_s):
        """The whole lane, started from an operating point with given node voltages held (.ic,
        without uic: the free operating point of rings and latches does not converge, and uic
        would start the devices' internal drain and thermal nodes, which .ic cannot name, at 0 V,
        a glitch that moved the clocks by about 33 ps in a test; see
        docs/failures/lane-clock-training-start.md): the clocking blocks at the last state of
        the clock training at the same codes (clock_state, under the lane's names), so the PLL
        starts locked; the pads and rx_term's bypassed common-mode node at the receiver's common
        mode (the transmitter's common mode is 0 V, so the AC coupling starts at its DC charge).
        The data path's operating point is solved around them and leaves its start within
        SETTLE_SYMBOLS."""
        tx_path = self.run.folder / f"{name}_tx.sp"
        tx_pam4.write_subckt(tx_path, SEED, n_symbols, t_first_s=T_FIRST_S, ui_s=UI_S, v_cm_v=0.0)
        cm = self.rx_common_mode()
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
{chr(10).join(f".ic v({node})={value:.9g}" for node, value in clock_state.items())}
.ic v(padp)={cm:.6f} v(padn)={cm:.6f} v(xlane.xterm.cm)={cm:.6f}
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

    def lane_lines(self, instances):
        """The lines of circuits/rx_lane.sp that place these instances, as they stand there, so
        that a training deck wires its part of the lane exactly as the lane does."""
        found = {}
        for line in self.lane_sp.read_text().split("\n"):
            words = line.split()
            if words and words[0] in instances:
                found[words[0]] = line
        missing = [name for name in instances if name not in found]
        if missing:
            raise spice_run.BenchError(f"circuits/rx_lane.sp places no {', '.join(missing)}")
        return "\n".join(found[name] for name in instances)

    @staticmethod
    def tie(pins_and_bits):
        """Voltage sources holding the rx_lane control nets that a training deck leaves free."""
        return "\n".join(f"Vtie_{pin} {pin} 0 {{vdd*{bit}}}" for pin, bit in pins_and_bits)

    def front_end_training(self):
        """Transmitter, channel, AC coupling, bias, rx_term and ctle, as the lane wires them, with
        the eight slicers' input capacitance on the CTLE outputs. Gives the arrival delay of the
        eye centres at the slicer inputs, the three thresholds there and the common mode."""
        n_symbols = FRONT_END_SYMBOLS + TAIL_SYMBOLS
        t_stop = T_FIRST_S + FRONT_END_SYMBOLS * UI_S
        tx_path = self.run.folder / "front_end_tx.sp"
        tx_pam4.write_subckt(tx_path, SEED, n_symbols, t_first_s=T_FIRST_S, ui_s=UI_S, v_cm_v=0.0)
        cm = self.rx_common_mode()
        body = f"""
{parts_includes()}
.include "{tx_path}"
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{self.tie([("cal", 0)])}
Xtx txp txn 0 tx_pam4
Xchp txp chp 0 channel
Xchn txn chn 0 channel
Xac chp chn padp padn rx_ac_coupling
Xib ibias vdd bias_source
{self.lane_lines(["Xbias", "Xterm", "Xctle"])}
* the eight slicers' inputs (benches/blocks/slicer.py: 0.09-0.32 fF a side; the larger taken)
Cin_sp sp 0 {{8*0.32f}}
Cin_sn sn 0 {{8*0.32f}}
.ic v(padp)={cm:.6f} v(padn)={cm:.6f} v(xterm.cm)={cm:.6f}
{self.bias_ic()}
.control
save v(sp) v(sn)
tran 1p {t_stop:.6e} 0 {T_STEP_S:.1e} uic
set wr_singlescale
set wr_vecnames
wrdata front_end.dat v(sp) v(sn)
.endc
"""
        spice_run.simulate(self.run, "front_end", body)
        data = wave.read_wrdata(self.run.folder / "front_end.dat")
        t = data["time"]
        levels = np.asarray(tx_pam4.symbols(SEED, n_symbols))
        v_diff = data["v(sp)"] - data["v(sn)"]
        launch = centre_s(np.arange(n_symbols))
        usable = (launch > FRONT_END_SETTLE_S) & (launch + 3e-9 < t[-1] - UI_S)
        delay = wave.arrival_delay(t, v_diff, launch[usable], levels[usable], (0.0, 3e-9))
        centres = launch + delay
        inside = (centres > FRONT_END_SETTLE_S) & (centres < t[-1] - UI_S)
        thresholds_v = wave.thresholds(t, v_diff, centres[inside], levels[inside])
        cm_v = float(np.mean((data["v(sp)"] + data["v(sn)"])[t > FRONT_END_SETTLE_S]) / 2)
        self.say(f"front end: arrival delay {delay * 1e12:.2f} ps; thresholds "
                 + ", ".join(f"{v * 1e3:.1f} mV" for v in thresholds_v) + f"; slicer input common mode {cm_v:.4f} V")
        return dict(delay_s=delay, thresholds_v=thresholds_v, cm_v=cm_v)

    def clock_start(self, name, band, vctl_start):
        """The clocking blocks with vctl held at vctl_start by a source (the loop filter left out)
        from 0 V, the ring kicked at 0, for START_REF_PERIODS reference periods: the ring runs at
        four times the reference and the dividers are up. Gives the node voltages at the end,
        with vctl and the loop filter's nodes set for a closed-loop start, and the waveforms."""
        state, data = self.clock_training(name, band, 0, 0.0, START_REF_PERIODS, vctl_held=vctl_start)
        state.update({"vctl": vctl_start, "xlf.vc1": vctl_start, "xlf.holdb": self.run.vdd,
                      "xlf.pu": self.run.vdd, "xlf.pd": 0.0})
        return state, data

    def clock_plan(self, data, delay_s, t_window_s):
        """The rotator code whose lock puts c0 on the eye centres in the compared window, from a
        held run.

        Over the held run's last two reference periods: the reference's phase, I's (i1) phase
        after it and c0's rising edges after I's (mod a quarter period: a fixed delay of the
        dividers). At lock with code k, I rises (0.25 + k/256) reference periods plus
        LOCK_LAW_OFFSET_S before the reference (the rotator's law, circuits/xor_cp.sp and
        benches/blocks/rotator.py), so c0 then lies at a known place against the transmitter's
        symbol centres at t_window_s (the reference REF_PPM faster than the transmitter): k mod
        32 (32 codes a UI) follows; of the eight such codes the one whose lock lies nearest the
        held run's I phase is taken, so the closed loop has the least way to go."""
        t, half, t_ref = data["time"], self.run.vdd / 2, 1 / F_REF_HZ
        late = t[-1] - 2 * t_ref

        def edges(node):
            found = wave.crossings(t, data[f"v({node})"], half)
            found = found[found > late]
            if found.size < 2:
                raise spice_run.BenchError(f"clock start: {node} has {found.size} rising edges in the last two "
                                           f"reference periods; see {self.run.folder}")
            return found

        def phase(times, period):
            angle = np.angle(np.exp(2j * np.pi * np.asarray(times) / period).mean())
            return (angle / (2 * np.pi) * period) % period

        ref_s = phase(edges("ref"), t_ref)
        i1_s = phase(edges("i1") - ref_s, t_ref)                       # I after the reference
        c0_s = phase(edges("c0") - ref_s - i1_s, t_ref / 4)            # c0 after I
        step_s = t_ref / ROTATOR_CODES
        m = round((t_window_s - ref_s) / t_ref)
        # c0 against the eye centres at code 0, near t_window_s
        x0 = ref_s + m * t_ref - 0.25 * t_ref - LOCK_LAW_OFFSET_S + c0_s - centre_s(0) - delay_s
        x0 = (x0 + UI_S / 2) % UI_S - UI_S / 2      # against the nearest centre
        k0 = round(x0 / step_s) % 32
        def way(k):
            i1_lock_s = (-(0.25 + k / ROTATOR_CODES) * t_ref - LOCK_LAW_OFFSET_S) % t_ref
            return abs((i1_lock_s - i1_s + t_ref / 2) % t_ref - t_ref / 2)
        code = min(range(k0, ROTATOR_CODES, 32), key=way)
        self.say(f"clock plan: held run: reference at {ref_s * 1e12:.2f} ps, I {i1_s * 1e12:.2f} ps after it, "
                 f"c0 {c0_s * 1e12:.2f} ps after I; code {code}, its lock {way(code) * 1e12:.2f} ps from the held I")
        return code

    def clock_training(self, name, band, code, delay_s, periods, state=None, vctl_held=None):
        """The phase-rotating PLL as the lane wires it (bias, ring, clock buffers, dividers,
        quadrant multiplexer, DAC, XOR phase detector and charge pump, loop filter) at this band
        and rotator code, with the slicers' and demultiplexers' clock inputs as capacitors, for
        `periods` whole reference periods, the reference starting at 0 in every run, so one
        run's last state is the next one's first.
        vctl_held (a voltage): vctl held there by a source instead of the loop filter, from 0 V
        (uic, bias at its operating point, the ring kicked); gives the last node voltages and
        the waveforms, with no lock check (clock_start).
        state (node voltages): closed on the loop filter from that state (an operating point
        with them held); checks the lock over the last LOCKED_REF_PERIODS and gives the locked
        vctl and the last node voltages (c0's offset from the eye centres, from the
        transmitter's timing and delay_s, goes to the log)."""
        held = vctl_held is not None
        if held == (state is not None):
            raise ValueError("clock_training takes either vctl_held (a start from 0 V) or state")
        t_stop = periods / F_REF_HZ
        ties = [(f"b{k}", bit) for k, bit in enumerate(bits_of(band, 5))] + \
               [(f"p{k}", bit) for k, bit in enumerate(bits_of(code, 8))] + [("hold", 0)]
        start = self.bias_ic() if held else "\n".join(f".ic v({node})={value:.9g}" for node, value in state.items())
        body = f"""
{parts_includes()}
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{self.tie(ties)}
Xib ibias vdd bias_source
{ref_source()}
{self.lane_lines([name for name in CLOCK_INSTANCES if not (held and name == "Xlf")])}
{f"Vctl_held vctl 0 {vctl_held:.6f}" if held else "* vctl on the loop filter"}
{RING_KICK.format(node="r0") if held else "* the ring runs already: no kick"}
* clock loads of the data path (benches/blocks/slicer.py: clk 1.1-1.3 fF; clocking.py: demux12
* ck2/ck2b 0.9 fF each): c0/c180 three slicers, c90/c270 one; each 2 GHz phase four demux12
Cl_c0 c0 0 {{3*1.33f}}
Cl_c180 c180 0 {{3*1.33f}}
Cl_c90 c90 0 {{1.33f}}
Cl_c270 c270 0 {{1.33f}}
Cl_i2 clk_2g 0 {{4*0.9f}}
Cl_i2b i2b 0 {{4*0.9f}}
Cl_q2 q2 0 {{4*0.9f}}
Cl_q2b q2b 0 {{4*0.9f}}
{start}
.control
tran {t_stop / max(1, round(t_stop * F_REF_HZ)):.9e} {t_stop:.9e} 0 {T_STEP_CLOCK_S:.1e}{" uic" if held else ""}
set wr_singlescale
set wr_vecnames
wrdata {name}.dat v(c0) v(i1) v(ref) {"i(vctl_held)" if held else "v(vctl)"}
linearize
wrdata {name}_state.dat all
.endc
"""
        spice_run.simulate(self.run, name, body)
        data = wave.read_wrdata(self.run.folder / f"{name}.dat")
        if held:
            return self.last_state(name), data
        t = data["time"]
        t_locked = t_stop - LOCKED_REF_PERIODS / F_REF_HZ
        c0 = wave.crossings(t, data["v(c0)"], self.run.vdd / 2)
        c0 = c0[c0 > t_locked]
        if c0.size < 4 * LOCKED_REF_PERIODS - 2:
            raise spice_run.BenchError(f"{name}: c0 has {c0.size} edges in the last {LOCKED_REF_PERIODS} "
                                       f"reference periods; see {self.run.folder}")
        # locked: c0 keeps its phase against the reference over the locked window
        k = np.arange(c0.size)
        drift_ps = (np.polyfit(k, c0, 1)[0] - 1 / (4 * F_REF_HZ)) * c0.size * 1e12
        if abs(drift_ps) > LOCK_DRIFT_PS:
            raise spice_run.BenchError(f"{name}: the PLL did not lock: c0 drifted {drift_ps:+.2f} ps against "
                                       f"four times the reference over the last {LOCKED_REF_PERIODS} reference periods "
                                       f"(at most {LOCK_DRIFT_PS} ps); see {self.run.folder}")
        vctl_locked = float(np.mean(data["v(vctl)"][t > t_locked]))
        offsets = ((c0 - centre_s(0) - delay_s) / UI_S) % 1.0
        offset_ui = math.atan2(np.sin(2 * np.pi * offsets).mean(), np.cos(2 * np.pi * offsets).mean()) / (2 * np.pi)
        self.say(f"{name}: code {code}, locked vctl {vctl_locked:.4f} V, c0 drift {drift_ps:+.2f} ps over the "
                 f"locked window, c0 {offset_ui * UI_S * 1e12:+.2f} ps from the eye centres")
        return dict(vctl_v=vctl_locked, state=self.last_state(name))

    def last_state(self, name):
        """The lane-state node voltages at the end of clock training `name`."""
        last = {key: values[-1] for key, values in wave.read_wrdata(self.run.folder / f"{name}_state.dat").items()}
        return {node: value for node, value in last.items() if self.is_state_node(node)}

    @staticmethod
    def is_state_node(node):
        """A node voltage of the clock training that is the lane's state (not a tie, supply,
        source, branch current or device-internal node)."""
        return not ("#" in node or node == "time" or node in CLOCK_FIXED_NETS or node.startswith("v(")
                    or node.startswith(("vtie_", "i(")))

    @staticmethod
    def in_lane(state):
        """The clock training's node voltages under the names they have in the whole lane."""
        return {(node if node in LANE_PORT_NETS else f"xlane.{node}"): value for node, value in state.items()}

    # ------------------------------------------------------------ step 4: threshold codes
    def slicer_thresholds(self, codes, cm_v):
        """Input-referred threshold (V) of a slicer at each of these thr_dac codes, by bisection:
        one slicer with its thr_dac a code, all in one deck, each input moved by its own search."""
        low = {code: -BISECT_SPAN_V for code in codes}
        high = {code: BISECT_SPAN_V for code in codes}
        for step in range(BISECT_STEPS):
            vin = {code: (low[code] + high[code]) / 2 for code in codes}
            name = f"thr_{step}"
            units = "\n".join(f"""Xdac{code} {' '.join(rail(b) for b in bits_of(code, 8))} thp{code} thn{code} nbias vdd 0 thr_dac
Vp{code} inp{code} 0 {cm_v + vin[code] / 2:.6f}
Vn{code} inn{code} 0 {cm_v - vin[code] / 2:.6f}
Xsl{code} inp{code} inn{code} thp{code} thn{code} clk q{code} qb{code} vdd 0 slicer""" for code in codes)
            measures = "\n".join(f"meas tran q{code}_v find v(q{code}) at=1.05n\nmeas tran qb{code}_v find v(qb{code}) at=1.05n\n"
                                  f"echo q{code}_v = $&q{code}_v\necho qb{code}_v = $&qb{code}_v" for code in codes)
            body = f"""
.include "{self.lane_sp}"
{parts_includes()}
Vdd vdd 0 {{vdd}}
Xib ibias vdd bias_source
Xbias ibias nbias pbias vdd 0 bias
Vclk clk 0 PULSE(0 {{vdd}} 100p 15p 15p 110p 250p)
{units}
.control
tran 1p 1.1n 0 {T_STEP_S:.1e}
{measures}
.endc
"""
            wanted = [f"{kind}{code}_v" for code in codes for kind in ("q", "qb")]
            found = spice_run.figures(spice_run.simulate(self.run, name, body), wanted, name)
            for code in codes:
                if found[f"q{code}_v"] > found[f"qb{code}_v"]:
                    high[code] = vin[code]  # decided 'above': the threshold lies below vin
                else:
                    low[code] = vin[code]
        return [(low[code] + high[code]) / 2 for code in codes]

    def threshold_codes(self, thresholds_v, cm_v):
        codes = np.array([64, 128, 192])
        volts = np.array(self.slicer_thresholds([int(code) for code in codes], cm_v))
        slope, offset = np.polyfit(codes - 128, volts, 1)
        self.say(f"thresholds: {slope * 1e3:.4f} mV a code, {offset * 1e3:+.3f} mV at code 128 "
                 f"(codes 64/128/192 give {', '.join(f'{v * 1e3:.2f}' for v in volts)} mV)")
        if slope <= 0:
            raise spice_run.BenchError(f"the threshold does not rise with the thr_dac code ({slope * 1e3:.4f} mV a code)")
        data_codes = [int(np.clip(round(128 + (v - offset) / slope), 0, 255)) for v in thresholds_v]
        return data_codes, slope, offset

    # ------------------------------------------------------------ step 5: decisions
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

    def data_run(self, band, phase, thr_codes, clock_state, delay_s):
        n_symbols = SETTLE_SYMBOLS + CHECK_SYMBOLS + TAIL_SYMBOLS
        t_stop = T_FIRST_S + (SETTLE_SYMBOLS + CHECK_SYMBOLS) * UI_S + delay_s + TAIL_S
        data = self.lane_deck("data", band, phase, thr_codes, self.in_lane(clock_state), n_symbols, t_stop)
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
        vctl_start = lane.vctl_search(band, f_band)
        trained = lane.front_end_training()
        delay = trained["delay_s"]
        # the data run's time starts at 0 with the reference, as every clock run's does
        t_window = T_FIRST_S + (SETTLE_SYMBOLS + CHECK_SYMBOLS / 2) * UI_S + delay
        start, held = lane.clock_start("clock_start", band, vctl_start)
        phase = lane.clock_plan(held, delay, t_window)
        locked = lane.clock_training("clock", band, phase, delay, TRAIN_REF_PERIODS, start)
        thr_data, slope, offset = lane.threshold_codes(trained["thresholds_v"], trained["cm_v"])
        mid = thr_data[1]
        thr_codes = thr_data + [mid] + thr_data + [mid]   # A lo mid hi edge, B lo mid hi edge
        lane.say(f"start codes: band {band}, phase {phase}, thresholds {thr_codes}, vctl {locked['vctl_v']:.4f} V")
        result = lane.data_run(band, phase, thr_codes, locked["state"], delay)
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
    print(f"vctl_start_v = {locked['vctl_v']:.5f}")
    for k, code in enumerate(thr_codes):
        print(f"thr_code_{k} = {code}")
    print(f"thr_step_mv = {slope * 1e3:.4f}")
    print("start_codes_from_logic = 0")


if __name__ == "__main__":
    spice_run.main_guard(main, "lane")
