#!/usr/bin/env python3
"""Block bench of rx_term + ctle (with the bias block feeding nbias), and of bias.

Blocks under test: circuits/rx_term.sp, circuits/ctle.sp, circuits/bias.sp.  The bench sources
20 uA from vdd into bias.ibias; bias.nbias reaches ctle.nbias (which the ctle does not
use inside).  The pads are driven from 50 ohm per side through the bench's AC coupling (100 nF a
side); ctle drives 8 slicer input pairs, modelled as C_SLICER_IN (0.32 fF) + cwire per side each.
The ctle has its own supply source so that its current is read alone.  The boost code (bst0 bst1,
LSB first) is tied from the rails at common.BOOST_DEFAULT_CODE (2) unless a figure names a code.

Figures (name = number, unit in the name):
  bias:  nbias_v, pbias_v (bias block alone, at its 20 uA; pbias is tied to vdd in bias.sp, so
         pbias_v shows the tie: it equals vdd), bias_supply_ua (its own current from vdd beyond
         the bench's 20 uA), mirror_n4_vds0p2_ua, mirror_n4_vds0p4_ua (a 4-fin nmos_lvt, gate
         nbias, at vds 0.2 / 0.4 V). (The first cut's mirror_p4_* figures went with its pbias
         branch: no block has a PMOS bias.)
  op:    rx_cm_v (rx_term common mode = ctle input CM), out_cm_v (ctle output CM),
         out_offset_mv (outp - outn at rest), ctle_supply_ma (ctle from vdd).
  ac:    dc_gain_db (vod over the pad differential voltage at 1 MHz), gain_4ghz_db,
         peaking_4ghz_db (4 GHz against DC), peak_db and peak_freq_ghz (largest gain against
         DC and where), bw_3db_ghz (highest frequency where the gain is at least DC - 3 dB;
         16 means it stays above that up to the sweep's end, 16 GHz).
         The 150 fF pads and 50 ohm source per side are inside the response.
  modes (at the default code, 100 points a decade): each as NAME_dc_db (1 MHz),
         NAME_1ghz_db, NAME_2ghz_db, NAME_4ghz_db, NAME_8ghz_db and NAME_max_db (the largest over
         1 MHz ... 8 GHz):
         cm_gain (output common mode over the pads' common mode, both pad sources at AC 1 through
         the bench's 50 ohm and AC coupling), cm_rejection_4ghz_db (gain_4ghz_db less
         cm_gain_4ghz_db); psr_cm (output common mode per volt on the supply: the ctle's, bias's and
         rx_term's, and every boost bit at 1, which a logic output at 1 is); bst0_to_src,
         bst1_to_src (the source nodes' common mode per volt on that bst pin alone), bst0_to_out_cm,
         bst1_to_out_cm (the output common mode per volt there); tx_cm_to_out_cm and
         tx_cm_to_pad_cm (the bench transmitter's common mode, both sources at AC 1 behind 50 ohm +
         150 fF, through the channel and the AC coupling, against its matched-load level, half the
         open circuit); with delvtrand +10 mV on the pair device at outn (as the mismatch figures):
         cm_to_dm_mm (output differential over the pads' common mode), psr_dm_mm (output
         differential per volt on the supply). White-noise readings (rms out per rms in, noise of
         flat density over 10 MHz ... 8 GHz): tx_cm_white_to_out_cm, tx_cm_white_to_dm_mm (the
         transmitter's common mode to the output common mode, and through the pads and the
         mismatch to the output differential), vdd_white_to_out_cm, vdd_white_to_dm_mm.
  box:   the saturation sweep (sat) again with the corner's transistor model at each corner of the
         box (vdd 0.665 / 0.735 V, 0 / 105 C): sat_margin_min_mv_box_<vdd mV>_<temp C>,
         out_cm_v_box_*, ctle_supply_ma_box_*, box_sat_margin_min_mv (the least of the four),
         box_ctle_supply_ma_max, box_out_cm_v_min / _max.
  step:  a staircase of pad differential levels -300 -100 +100 +300 mV, each held 2 ns:
         gain_small_db (from the +-100 mV levels), compression_300mv_pct (1 - gain of the
         +-300 mV levels over that of the +-100 mV levels), eye_ratio (smallest of the three
         PAM4 level spacings at the output over the largest), out_cm_step_v (output CM at the
         +300 mV level),
         step_out_300mv_mv (outp - outn at the +300 mV level), cal_residual_mv (outp - outn
         with cal high at +300 mV input), cal_residual_pct (that against the output with cal
         low), cal_cm_v (output CM with cal high).
  pulse: (when benches/parts/channel.sp exists) a 1-UI (125 ps, 25 ps edges) pulse of 300 mV
         differential into a matched load (0 to +300 mV; source 600 mV open circuit) through
         TX 50 ohm + 150 fF per side, the channel, the AC coupling, rx_term and ctle:
         pulse_peak_mv and pulse_peak_time_ps (main cursor at the peak), pre2_mv, pre1_mv,
         post1_mv, post2_mv, post3_mv (cursors at 125 ps spacing from the peak), isi_sum_mv (sum of |cursors| other than the main, -2 .. +12 UI),
         main_over_isi (peak over isi_sum); pad_pulse_peak_mv (the pad differential pulse).
  comb:  small signal through TX (50 ohm + 150 fF a side), the channel, the AC coupling, rx_term and
         ctle, against the matched-load source level: comb_dc_db, comb_2ghz_rel_db and
         comb_4ghz_rel_db (against DC), comb_peak_rel_db and comb_peak_freq_ghz, comb_bw_3db_ghz
         (the highest sweep point still within 3 dB of DC); chan_4ghz_db (pads against DC).
  sat:   DC operating points at pad differential levels SAT_LEVELS_MV (a current source across
         the pads, the common mode left to rx_term). For every ctle transistor that the cal
         control does not gate (the switches and calb's inverter are in triode or off by design)
         and that is not a MOS capacitor (drain on source: the boost varactors, no DC current):
         sat_margin_NAME_mv = least |vds| - vdssat (the model's own vdssat, BSIM-CMG) and
         sat_ov_margin_NAME_mv = least |vds| - (|vgs| - |vth|), over the levels up to
         SAT_CHANNEL_MV (the largest pad differential the channel delivers; eye_pad_max_mv);
         sat_margin_min_mv, sat_ov_margin_min_mv (the least of them), sat_margin_min_300mv_mv and
         sat_ov_margin_min_300mv_mv (over all levels, up to +-300 mV), sat_rest_margin_min_mv (at
         zero input), sat_pad_max_mv (the largest level reached).
  boost: for each code N = 0 ... 3 (op_ac and ac_comb decks at that code): dc_gain_db_bstN,
         peaking_4ghz_db_bstN, peak_db_bstN, peak_freq_ghz_bstN (as the ac figures),
         comb_4ghz_rel_db_bstN and comb_2ghz_rel_db_bstN (as the comb figures, with the bench
         channel). The figures without a suffix are those of the default code. The AC sweeps take
         100 points a decade (peak_freq_ghz on a 2.3 % grid).
  Monte-Carlo (operating points only): the 30 seeds of benches/slicer_offset.py, each CTLE copy
         drawn by its mismatch_cells (delvtrand N(0, 10 mV) on every transistor of the ctle, the
         first draws of the seed's generator, so each copy is the one that bench uses), all on
         the same pads at zero differential input: ctle_mm_offset_sigma_mv (sample standard
         deviation of outp - outn with cal low), ctle_mm_offset_max_mv (largest |offset|),
         ctle_mm_offset_mean_mv, ctle_mm_seeds, ctle_mm_cal_ratio_min / _max (cal-high offset over
         cal-low offset, 1 when cal shows the trim the CTLE's own offset).
  mismatch: delvtrand = +10 mV on the input device that drains into outn: mm_offset_cal_low_mv
         (outp - outn, no input, cal low), mm_offset_cal_high_mv (the same with cal high) and
         mm_cal_offset_ratio (high over low: 1 when cal shows the trim the CTLE's own offset, 0
         when cal hides it).
  front end (left out with --no-front-end, which is then printed): the lane's front-end training
         deck (benches/lane.py at commit 57790bd, front_end_training: bench TX, channel,
         rx_ac_coupling, bias_source, and the rx_lane.sp lines of Xbias Xterm Xctle, 8 x 0.32 fF a
         side of slicer input; the pads and bias held by .ic for the operating point and released
         at t = 0: a start with uic, as that commit's training, left the boost bits' filter nodes
         tens of ns from their level) for EYE_SYMBOLS
         PRBS7 symbols of seed lane_default. With cal low: eye_height_{lower,middle,upper}_mv,
         eye_width_*_ui, eye_height_min_mv, eye_width_min_ui (wave.eye_openings and
         eye_figures at the symbols centred after EYE_SETTLE_S, the arrival delay eye_delay_ps by
         wave.arrival_delay), eye_symbols, eye_out_cm_v (mean output CM after EYE_SETTLE_S),
         eye_out_pp_mv (the output's peak to peak), eye_pad_max_mv (largest |pad differential|);
         tran_sat_margin_NAME_mv = least |vds| over the run after TRAN_SAT_FROM_S less the largest
         vdssat of the DC sweep, and tran_sat_margin_min_mv. With cal high, the transmitter still
         sending: calp_mean_mv, calp_rms_mv, calp_pp_mv, calp_max_abs_mv (outp - outn after
         EYE_SETTLE_S), calp_pp_pct (that peak to peak over eye_out_pp_mv), calp_cm_v.
Options: --ctle FILE tests another ctle netlist (a "before" run); --out DIR the run folder.
"""

import argparse
import pathlib
import re

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
from benches.spice_run import BenchError, Run, corner, dev_run, figures, main_guard, simulate  # noqa: E402
from benches import wave  # noqa: E402
from stimulus import tx_pam4  # noqa: E402
from benches.blocks import common  # noqa: E402
from benches import mismatch  # noqa: E402   (bench slicer_offset's mismatch draw, reused for the CTLE's Monte-Carlo)
from benches.ctle_sat import (LANE_NETS, TRAN_SAT_FROM_S, bench_net, ctle_devices, is_switch,  # noqa: E402,F401
                              sat_probes, tran_sat_results)  # the saturation readers, shared with bench lane

CHANNEL = ROOT / "benches" / "parts" / "channel.sp"
N_SLICER_PAIRS = 8          # 4 slicers a phase, two phases
C_SLICER_IN = 0.32e-15      # per side of one slicer input, as the lane's training deck (C_SLICER_LANE_F): it
                            # bounds the slicer's measured mean input capacitance, 0.15 / 0.18 / 0.21 fF at
                            # ss / tt / ff (benches/blocks/front_end.py slicer_input_capacitance, runs
                            # build/dev/cin_<corner> of 2026-12-20); the first cut's 1.5 fF stood in before
                            # the slicer existed
UI_S = 125e-12
T_EDGE_S = 25e-12


def boost_sources(run, code):
    """Vbst0 / Vbst1: the boost bits at `code` (LSB first), from the rails; decks change the code with
    `alter` (boost_alter)."""
    bits = common.bits_of(code, common.BOOST_BITS)
    return "\n".join(f"Vbst{k} bst{k} 0 dc {run.vdd * bit:g}" for k, bit in enumerate(bits))


def boost_alter(run, code):
    """The .control lines that set the boost sources to `code`."""
    bits = common.bits_of(code, common.BOOST_BITS)
    return "\n".join(f"alter Vbst{k} dc = {run.vdd * bit:g}" for k, bit in enumerate(bits))


def supplies(run, code=common.BOOST_DEFAULT_CODE, vdd_ac=False, cell="ctle"):
    """Supplies, bias current and the rx_term + ctle + load netlist shared by the decks, the boost
    code at `code` (the lane's default unless a deck sets another). vdd_ac: both supply sources
    (the ctle's and that of bias and rx_term, one vdd in the lane) carry an AC amplitude of 1 V.
    cell: the subcircuit that Xctle places (a mismatched die's copy, ctle_<tag>, for bench lane's
    saturation figures of that die: lane_ctle_sat)."""
    c_load = N_SLICER_PAIRS * (C_SLICER_IN + run.params["cwire"])
    ac = " ac 1" if vdd_ac else ""
    return f"""
Vdd vdd 0 dc {run.vdd}{ac}
Vddc vddc 0 dc {run.vdd}{ac}
Ib vdd ibias dc 20u
Xbias ibias nbias pbias vdd 0 bias
Xterm padp padn vdd 0 rx_term
Xctle padp padn outp outn cal bst0 bst1 nbias vddc 0 {cell}
{boost_sources(run, code)}
CLP outp 0 {c_load}
CLN outn 0 {c_load}
* a first guess near the answer: from all-zero nodes the first Newton step is singular
.nodeset v(ibias)=0.34 v(nbias)=0.34 v(pbias)={run.vdd:.3f}
"""


def bias_deck(run):
    return f"""
Vdd vdd 0 dc {run.vdd}
Ib vdd ibias dc 20u
Xbias ibias nbias pbias vdd 0 bias
Vn2 dn2 0 dc 0.2
Vn4 dn4 0 dc 0.4
NM2 dn2 nbias 0 0 nmos_lvt nfin=4
NM4 dn4 nbias 0 0 nmos_lvt nfin=4
* a first guess near the answer: from all-zero nodes the first Newton step is singular
.nodeset v(ibias)=0.34 v(nbias)=0.34 v(pbias)={run.vdd:.3f}
.control
op
echo nbias_v = $&v(nbias)
echo pbias_v = $&v(pbias)
let ib = -i(Vdd)*1e6 - 20
echo bias_supply_ua = $&ib
let m1 = -i(Vn2)*1e6
let m2 = -i(Vn4)*1e6
echo mirror_n4_vds0p2_ua = $&m1
echo mirror_n4_vds0p4_ua = $&m2
.endc
"""


def op_ac_deck(run, out, code=common.BOOST_DEFAULT_CODE, suffix=""):
    """Operating point and the pad-to-output AC response at boost `code`, to ac{suffix}.txt."""
    return supplies(run, code) + f"""
Vcal cal 0 dc 0
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac -0.5
RSRCP srcp acp 50
RSRCN srcn acn 50
CACP acp padp 100n
CACN acn padn 100n
.control
op
let cm = (v(outp) + v(outn))/2
let ofs = (v(outp) - v(outn))*1000
let isup = -i(Vddc)*1000
echo rx_cm_v = $&v(xterm.cm)
echo out_cm_v = $&cm
echo out_offset_mv = $&ofs
echo ctle_supply_ma = $&isup
ac dec 100 1meg 16g
let vod = v(outp) - v(outn)
let vpad = v(padp) - v(padn)
wrdata {out}/ac{suffix}.txt mag(vod) mag(vpad)
.endc
"""


def ac_table(path, run):
    """The wrdata table of an ac deck (its columns: frequency, value, frequency, value, ...);
    BenchError when the `run` wrote none or too few points."""
    if not path.is_file():
        raise BenchError(f"the {run} run wrote no {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 100:
        raise BenchError(f"{path} holds too few ac points")
    return data


def ac_figures(path):
    """dc gain, 4 GHz gain and peaking, peak, -3 dB bandwidth from the wrdata of the ac deck."""
    data = ac_table(path, "ac")
    freq, vod, vpad = data[:, 0], data[:, 1], data[:, 3]
    ref = vpad[0]                       # pad differential voltage at 1 MHz
    gain_db = 20 * np.log10(vod / ref)
    dc = gain_db[0]
    g4 = float(np.interp(np.log10(4e9), np.log10(freq), gain_db))
    k = int(np.argmax(gain_db))
    above = np.nonzero(gain_db >= dc - 3.0)[0]
    last = int(above[-1])
    if last + 1 < len(freq):
        f1, f2, g1, g2 = freq[last], freq[last + 1], gain_db[last], gain_db[last + 1]
        bw = 10 ** (np.log10(f1) + (dc - 3.0 - g1) / (g2 - g1) * (np.log10(f2) - np.log10(f1)))
    else:
        bw = freq[-1]                   # still within 3 dB at 16 GHz: reported as 16 GHz
    return {"dc_gain_db": dc, "gain_4ghz_db": g4, "peaking_4ghz_db": g4 - dc,
            "peak_db": gain_db[k] - dc, "peak_freq_ghz": freq[k] / 1e9, "bw_3db_ghz": bw / 1e9}


STEP_LEVELS_MV = (-300.0, -100.0, 100.0, 300.0)
T_HOLD_S = 2e-9


def step_deck(run, out):
    """Pad differential staircase; the source's open-circuit levels undo the 50 ohm divider."""
    r_term = 50.0 * run.params["rscale"]
    k_div = r_term / (r_term + 50.0)
    points, t = ["0 0"], 1e-9
    seq = list(STEP_LEVELS_MV) + [300.0, -300.0]       # the last two with cal high
    for level in seq:
        v = level / 1000.0 / k_div / 2.0                 # per side, open circuit
        points += [f"{t:.4e} {points[-1].split()[1]}", f"{t + 20e-12:.4e} {v:.6f}"]
        t += T_HOLD_S
    pwl_p = " ".join(points)
    pwl_n = " ".join(f"{p.split()[0]} {-float(p.split()[1]):.6f}" for p in points)
    t_cal = 1e-9 + 4 * T_HOLD_S
    t_end = 1e-9 + len(seq) * T_HOLD_S
    meas = []
    for i in range(len(seq)):
        t_to = 1e-9 + (i + 1) * T_HOLD_S - 10e-12
        t_from = t_to - 0.5e-9
        meas.append(f"meas tran vod{i} avg vod from={t_from:.4e} to={t_to:.4e}")
        meas.append(f"meas tran vpd{i} avg vpad from={t_from:.4e} to={t_to:.4e}")
        meas.append(f"meas tran vcm{i} avg vcm from={t_from:.4e} to={t_to:.4e}")
    echoes = "\n".join(f"echo step_vod{i}_mv = $&vod{i}\necho step_vpad{i}_mv = $&vpd{i}\n"
                       f"echo step_cm{i}_v = $&vcm{i}" for i in range(len(seq)))
    return supplies(run) + f"""
Vcal cal 0 pwl 0 0 {t_cal:.4e} 0 {t_cal + 20e-12:.4e} {run.vdd}
Vsp srcp 0 pwl {pwl_p}
Vsn srcn 0 pwl {pwl_n}
RSRCP srcp acp 50
RSRCN srcn acn 50
CACP acp padp 100n
CACN acn padn 100n
.control
tran 1p {t_end:.4e}
let vod = (v(outp) - v(outn))*1000
let vpad = (v(padp) - v(padn))*1000
let vcm = (v(outp) + v(outn))/2
""" + "\n".join(meas) + "\n" + echoes + "\n.endc\n"


def step_figures(log):
    names = [f"step_{kind}{i}_{unit}" for i in range(6) for kind, unit in (("vod", "mv"), ("vpad", "mv"), ("cm", "v"))]
    f = figures(log, names, "the step run")
    vod = [f[f"step_vod{i}_mv"] for i in range(6)]
    vpad = [f[f"step_vpad{i}_mv"] for i in range(6)]
    g_small = (vod[2] - vod[1]) / (vpad[2] - vpad[1])
    g_large = (vod[3] - vod[0]) / (vpad[3] - vpad[0])
    spacing = [(vod[1] - vod[0]) / (vpad[1] - vpad[0]), g_small, (vod[3] - vod[2]) / (vpad[3] - vpad[2])]
    return {"gain_small_db": 20 * np.log10(g_small),
            "compression_300mv_pct": 100 * (1 - g_large / g_small),
            "eye_ratio": min(spacing) / max(spacing),
            "out_cm_step_v": f["step_cm3_v"],
            "step_out_300mv_mv": vod[3],
            "cal_residual_mv": vod[4],
            "cal_residual_pct": 100 * vod[4] / vod[3],
            "cal_cm_v": f["step_cm4_v"]}


N_PRE, N_POST = 2, 12


def pulse_deck(run, out):
    """A 1-UI pulse (0 to +300 mV differential on a matched load) from the bench TX through the channel."""
    v_side = 0.3                                         # open circuit per side: 600 mV diff
    t0 = 200e-12
    pwl = (f"0 0 {t0:.4e} 0 {t0 + T_EDGE_S:.4e} {v_side} {t0 + UI_S:.4e} {v_side} "
           f"{t0 + UI_S + T_EDGE_S:.4e} 0")
    pwln = pwl.replace(f" {v_side} ", f" {-v_side} ")
    return f'.include "{CHANNEL}"\n' + supplies(run) + f"""
Vcal cal 0 dc 0
Vsp srcp 0 pwl {pwl}
Vsn srcn 0 pwl {pwln}
RTXP srcp txp 50
RTXN srcn txn 50
CTXP txp 0 150f
CTXN txn 0 150f
XCHP txp chp 0 channel
XCHN txn chn 0 channel
CACP chp padp 100n
CACN chn padn 100n
.control
tran 0.5p 4n
let vod = (v(outp) - v(outn))*1000
let vpad = (v(padp) - v(padn))*1000
let vod0 = vod[0]
let vpad0 = vpad[0]
let vodr = vod - vod0
let vpadr = vpad - vpad0
linearize vodr vpadr
wrdata {out}/pulse.txt vodr vpadr
.endc
"""


def pulse_figures(path):
    if not path.is_file():
        raise BenchError(f"the pulse run wrote no {path}")
    data = np.loadtxt(path)
    t, vod, vpad = data[:, 0], data[:, 1], data[:, 3]
    k = int(np.argmax(vod))
    t_main = t[k]
    cur = {}
    for n in range(-N_PRE, N_POST + 1):
        tn = t_main + n * UI_S
        if tn < t[0] or tn > t[-1]:
            raise BenchError(f"cursor {n} at {tn:.3e} s lies outside the pulse run")
        cur[n] = float(np.interp(tn, t, vod))
    isi = sum(abs(v) for n, v in cur.items() if n != 0)
    return {"pulse_peak_mv": cur[0], "pulse_peak_time_ps": t_main * 1e12, "pre1_mv": cur[-1], "pre2_mv": cur[-2],
            "post1_mv": cur[1], "post2_mv": cur[2], "post3_mv": cur[3], "isi_sum_mv": isi,
            "main_over_isi": cur[0] / isi, "pad_pulse_peak_mv": float(np.max(vpad))}


# the bench instance's nets, in the ctle port order (supplies() wires Xctle so)
BENCH_NETS = ["padp", "padn", "outp", "outn", "cal", "bst0", "bst1", "nbias", "vddc", "0"]
CTLE_PORTS = ["inp", "inn", "outp", "outn", "cal", "bst0", "bst1", "nbias", "vdd", "vss"]
SAT_LEVELS_MV = (-300.0, -250.0, -150.0, 0.0, 150.0, 250.0, 300.0)
SAT_CHANNEL_MV = 250.0     # the largest pad differential that the channel delivers (eye_pad_max_mv: 249-250 mV)


SAT_FILE = "sat_values.txt"


def sat_deck(run, ports, devices, cell="ctle"):
    """DC operating points at pad differential levels SAT_LEVELS_MV (a current source across the
    pads, so the common mode stays rx_term's), with every checked device's vdssat and vth and the
    node voltages, written to SAT_FILE in the run folder (ngspice's notes on stderr can split a
    line of its own log, so the figures go to a file of their own). cell: the subcircuit that Xctle
    places (supplies)."""
    r_diff = 100.0 * run.params["rscale"]        # rx_term's two 50 ohm; the ctle adds only gates
    nodes = sorted({bench_net(n, ports, BENCH_NETS) for dev in devices if not is_switch(dev) for n in dev[1:4]} - {"0"})
    lines = []
    for k, level in enumerate(SAT_LEVELS_MV):
        lines.append(f"alter Idiff dc = {level / 1000.0 / r_diff:.6e}")
        lines.append("op")
        lines.append("let vpadd = (v(padp) - v(padn))*1000")
        lines.append(f"echo satpad_{k}_mv = $&vpadd >> {SAT_FILE}")
        for j, node in enumerate(nodes):
            lines.append(f"echo satnode_{k}_{j} = $&v({node}) >> {SAT_FILE}")
        lines.append(f"echo satmark_{k} >> {SAT_FILE}")
        for dev in devices:
            if not is_switch(dev):
                lines.append(f"show n.xctle.{dev[0]} : vdssat vth >> {SAT_FILE}")
    (run.folder / SAT_FILE).unlink(missing_ok=True)
    body = supplies(run, cell=cell) + "Vcal cal 0 dc 0\nIdiff padn padp dc 0\n.control\n" + "\n".join(lines) + "\n.endc\n"
    return body, nodes


_SHOW_DEVICE = re.compile(r"^\s*device\s+n\.xctle\.(\S+)\s*$", re.M)


def sat_figures(text, ports, devices, nodes):
    """Least saturation margin of each checked device over the DC sweep; BenchError on a missing value."""
    checked = [dev for dev in devices if not is_switch(dev)]
    margins = {}                    # (device, level index) -> (vds - vdssat, vds - vov)
    vdssat_max = {}
    blocks = text.split("satmark_")[1:]
    if len(blocks) != len(SAT_LEVELS_MV):
        raise BenchError(f"the saturation sweep printed {len(blocks)} of {len(SAT_LEVELS_MV)} operating points")
    pads = []
    for k, block in enumerate(blocks):
        head = text.split(f"satmark_{k}")[0]
        f = figures(head, [f"satpad_{k}_mv"] + [f"satnode_{k}_{j}" for j in range(len(nodes))], "the saturation sweep")
        pads.append(f[f"satpad_{k}_mv"])
        volts = {node: f[f"satnode_{k}_{j}"] for j, node in enumerate(nodes)}
        volts["0"] = 0.0
        names = _SHOW_DEVICE.findall(block)
        vdssat = re.findall(r"^\s*vdssat\s+(\S+)\s*$", block, re.M)
        vth = re.findall(r"^\s*vth\s+(\S+)\s*$", block, re.M)
        if len(names) < len(checked) or len(vdssat) < len(checked) or len(vth) < len(checked):
            raise BenchError(f"operating point {k} of the saturation sweep shows {len(vdssat)} vdssat of {len(checked)} devices")
        for i, dev in enumerate(checked):
            if names[i].lower() != dev[0]:
                raise BenchError(f"saturation sweep: expected device {dev[0]}, the file shows {names[i]}")
            v = {t: volts[bench_net(n, ports, BENCH_NETS)] for t, n in zip("dgs", dev[1:4])}
            sign = 1.0 if dev[5].startswith("nmos") else -1.0
            vds, vgs = sign * (v["d"] - v["s"]), sign * (v["g"] - v["s"])
            margins[(dev[0], k)] = (vds - float(vdssat[i]), vds - (vgs - abs(float(vth[i]))))
            vdssat_max[dev[0]] = max(vdssat_max.get(dev[0], 0.0), float(vdssat[i]))
    result = {}
    within = [k for k, level in enumerate(SAT_LEVELS_MV) if abs(level) <= SAT_CHANNEL_MV]
    for dev in checked:
        result[f"sat_margin_{dev[0]}_mv"] = min(margins[(dev[0], k)][0] for k in within) * 1000
        result[f"sat_ov_margin_{dev[0]}_mv"] = min(margins[(dev[0], k)][1] for k in within) * 1000
    least = min((dev[0] for dev in checked), key=lambda name: result[f"sat_margin_{name}_mv"])
    result["sat_margin_min_mv"] = result[f"sat_margin_{least}_mv"]
    result["sat_ov_margin_min_mv"] = min(result[f"sat_ov_margin_{dev[0]}_mv"] for dev in checked)
    result["sat_margin_min_300mv_mv"] = min(m[0] for m in margins.values()) * 1000
    result["sat_ov_margin_min_300mv_mv"] = min(m[1] for m in margins.values()) * 1000
    result["sat_rest_margin_min_mv"] = min(margins[(dev[0], SAT_LEVELS_MV.index(0.0))][0] for dev in checked) * 1000
    result["sat_pad_max_mv"] = max(abs(p) for p in pads)
    return result, least, vdssat_max


def dc_saturation(run, ports, devices, cell="ctle", name="sat"):
    """The DC saturation sweep (sat_deck, deck `name` in the run folder) and its sat_figures:
    (figures, the device of the least margin, each checked device's largest vdssat of the sweep)."""
    body, nodes = sat_deck(run, ports, devices, cell)
    simulate(run, name, body)
    path = pathlib.Path(run.folder) / SAT_FILE
    if not path.is_file():
        raise BenchError(f"the saturation sweep wrote no {path}")
    return sat_figures(path.read_text(), ports, devices, nodes)


# ---------------------------------------------------------------- the front end as the lane wires it
SEED = "lane_default"
EYE_SYMBOLS = 256                # as benches/lane.py FRONT_END_SYMBOLS
EYE_TAIL_SYMBOLS = 12
T_FIRST_S = 100e-12
EYE_SETTLE_S = 4e-9              # symbols arriving before this are not read (as the lane)
T_STEP_S = 1e-12
C_SLICER_LANE_F = C_SLICER_IN   # a side of one slicer input, as the lane's training deck takes it
LANE_SP = ROOT / "circuits" / "rx_lane.sp"
PARTS = ROOT / "benches" / "parts"


def lane_lines(instances):
    """The lines of circuits/rx_lane.sp that place these instances, as they stand there."""
    found = {}
    for line in LANE_SP.read_text().split("\n"):
        words = line.split()
        if words and words[0] in instances:
            found[words[0]] = line
    missing = [name for name in instances if name not in found]
    if missing:
        raise BenchError(f"circuits/rx_lane.sp places no {', '.join(missing)}")
    return [found[name] for name in instances]


def rx_cm_deck():
    return """
Vdd vdd 0 {vdd}
Xterm padp padn vdd 0 rx_term
.control
op
echo rx_cm_v = $&v(padp)
.endc
"""


def front_end_deck(run, name, cal_bit, rx_cm_v, bias, probes):
    """Transmitter, channel, AC coupling, bias, rx_term and ctle as benches/lane.py's front-end
    training wires them (the rx_lane.sp lines of Xbias Xterm Xctle), the eight slicers' inputs on the
    ctle outputs, cal tied to cal_bit, EYE_SYMBOLS of PRBS7 from seed lane_default."""
    n_symbols = EYE_SYMBOLS + EYE_TAIL_SYMBOLS
    t_stop = T_FIRST_S + EYE_SYMBOLS * UI_S
    tx_path = run.folder / f"{name}_tx.sp"
    tx_pam4.write_subckt(tx_path, SEED, n_symbols, t_first_s=T_FIRST_S, ui_s=UI_S, v_cm_v=0.0)
    parts = "\n".join(f'.include "{PARTS / n}"' for n in ("channel.sp", "rx_ac_coupling.sp", "bias_source.sp"))
    saved = " ".join(probes)
    return f"""
{parts}
.include "{tx_path}"
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vtie_cal cal 0 {{vdd*{cal_bit}}}
{common.boost_ties()}
Xtx txp txn 0 tx_pam4
Xchp txp chp 0 channel
Xchn txn chn 0 channel
Xac chp chn padp padn rx_ac_coupling
Xib ibias vdd bias_source
{chr(10).join(lane_lines(["Xbias", "Xterm", "Xctle"]))}
* the eight slicers' inputs, as benches/lane.py's training deck
Cin_sp sp 0 {{8*{C_SLICER_LANE_F * 1e15:g}f}}
Cin_sn sn 0 {{8*{C_SLICER_LANE_F * 1e15:g}f}}
.ic v(padp)={rx_cm_v:.6f} v(padn)={rx_cm_v:.6f} v(xterm.cm)={rx_cm_v:.6f}
.ic v(ibias)={bias['ibias_v']:.6f} v(nbias)={bias['nbias_v']:.6f} v(pbias)={bias['pbias_v']:.6f}
.control
save {saved}
tran 1p {t_stop:.6e} 0 {T_STEP_S:.1e}
set wr_singlescale
set wr_vecnames
wrdata {name}.dat {saved}
.endc
"""


def launch_centre_s(n):
    """Middle of symbol n at the transmitter (as benches/lane.py centre_s)."""
    return T_FIRST_S + tx_pam4.EDGE_S / 2 + (np.asarray(n) + 0.5) * UI_S


def eye_results(data):
    """The three eyes at the slicer inputs (wave.eye_openings / eye_figures over the symbols
    centred after EYE_SETTLE_S), arrival delay, common mode and the largest pad differential."""
    n_symbols = EYE_SYMBOLS + EYE_TAIL_SYMBOLS
    t = data["time"]
    levels = np.asarray(tx_pam4.symbols(SEED, n_symbols))
    v_diff = data["v(sp)"] - data["v(sn)"]
    launch = launch_centre_s(np.arange(n_symbols))
    usable = (launch > EYE_SETTLE_S) & (launch + 3e-9 < t[-1] - UI_S)
    delay = wave.arrival_delay(t, v_diff, launch[usable], levels[usable], (0.0, 3e-9))
    centres = launch + delay
    inside = (centres > EYE_SETTLE_S) & (centres < t[-1] - UI_S)
    tau, openings = wave.eye_openings(t, v_diff, centres[inside], levels[inside], UI_S)
    eyes = wave.eye_figures(tau, openings, UI_S)
    late = t > EYE_SETTLE_S
    out = {"eye_symbols": float(inside.sum()), "eye_delay_ps": delay * 1e12}
    for name in wave.EYE_NAMES:
        out[f"eye_height_{name}_mv"] = eyes[name][0] * 1e3
        out[f"eye_width_{name}_ui"] = eyes[name][1]
    out["eye_height_min_mv"] = min(eyes[n][0] for n in wave.EYE_NAMES) * 1e3
    out["eye_width_min_ui"] = min(eyes[n][1] for n in wave.EYE_NAMES)
    out["eye_out_cm_v"] = float(np.mean((data["v(sp)"] + data["v(sn)"])[late]) / 2)
    out["eye_out_pp_mv"] = float(np.ptp(v_diff[late])) * 1e3
    out["eye_pad_max_mv"] = float(np.max(np.abs(data["v(padp)"] - data["v(padn)"])[late])) * 1e3
    return out, v_diff, t


def residual_results(data, out_pp_mv):
    """cal high while the transmitter sends: what is left at the ctle output (after EYE_SETTLE_S)."""
    t = data["time"]
    late = t > EYE_SETTLE_S
    v = (data["v(sp)"] - data["v(sn)"])[late] * 1e3
    return {"calp_mean_mv": float(np.mean(v)), "calp_rms_mv": float(np.sqrt(np.mean(v ** 2))),
            "calp_pp_mv": float(np.ptp(v)), "calp_max_abs_mv": float(np.max(np.abs(v))),
            "calp_pp_pct": 100 * float(np.ptp(v)) / out_pp_mv,
            "calp_cm_v": float(np.mean((data["v(sp)"] + data["v(sn)"])[late]) / 2)}


def front_end_probes(ports, devices):
    """The front-end deck's saved nodes: the outputs, the pads and sat_probes."""
    return sorted({"v(sp)", "v(sn)", "v(padp)", "v(padn)"} | set(sat_probes(ports, devices)))


# ---------------------------------------------------------------- channel and ctle together
def comb_ac_deck(run, out, code=common.BOOST_DEFAULT_CODE, suffix=""):
    """Small-signal: TX (50 ohm + 150 fF a side) -> channel -> AC coupling -> rx_term + ctle at boost
    `code`, to ac_comb{suffix}.txt."""
    return f'.include "{CHANNEL}"\n' + supplies(run, code) + f"""
Vcal cal 0 dc 0
Vsp srcp 0 dc 0 ac 0.5
Vsn srcn 0 dc 0 ac -0.5
RTXP srcp txp 50
RTXN srcn txn 50
CTXP txp 0 150f
CTXN txn 0 150f
XCHP txp chp 0 channel
XCHN txn chn 0 channel
CACP chp padp 100n
CACN chn padn 100n
.control
ac dec 100 1meg 16g
let vod = v(outp) - v(outn)
let vpad = v(padp) - v(padn)
wrdata {out}/ac_comb{suffix}.txt mag(vod) mag(vpad)
.endc
"""


def comb_figures(path):
    """Combined channel + ctle response against the matched-load source level (half the open
    circuit), relative to DC: at 4 GHz, its peak and -3 dB bandwidth; the channel alone at 4 GHz."""
    if not path.is_file():
        raise BenchError(f"the combined ac run wrote no {path}")
    data = np.loadtxt(path)
    freq, vod, vpad = data[:, 0], data[:, 1], data[:, 3]
    g = 20 * np.log10(vod / 0.5)
    c = 20 * np.log10(vpad / 0.5)
    lf = lambda y, f: float(np.interp(np.log10(f), np.log10(freq), y))   # noqa: E731
    dc = g[0]
    k = int(np.argmax(g))
    above = np.nonzero(g >= dc - 3.0)[0]
    bw = freq[int(above[-1])]
    return {"comb_dc_db": dc, "comb_2ghz_rel_db": lf(g, 2e9) - dc, "comb_4ghz_rel_db": lf(g, 4e9) - dc,
            "comb_peak_rel_db": g[k] - dc, "comb_peak_freq_ghz": freq[k] / 1e9, "comb_bw_3db_ghz": bw / 1e9,
            "chan_4ghz_db": lf(c, 4e9) - c[0]}


# ---------------------------------------------------------------- cal with a mismatched pair
MM_DELVT_V = 0.010     # one sigma of the specification's mismatch, on the input device at outn


def mismatch_deck(run, ctle_text):
    """The ctle with delvtrand = +10 mV on the input-pair device that drains into outn (the NMOS at
    outn): the output offset with no input, cal low and cal high (a second copy of the
    subcircuit, named ctle_mm)."""
    ports, devices = ctle_devices(ctle_text)
    target = [dev[0] for dev in devices if dev[1] == "outn" and dev[5].startswith("nmos")]
    if len(target) != 1:
        raise ValueError(f"ctle: expected one NMOS draining into outn, found {target}")
    lines = []
    inside = False
    for raw in ctle_text.split("\n"):
        words = raw.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "ctle":
            raw = raw.replace(words[1], "ctle_mm", 1)
            inside = True
        elif words and words[0].lower() == ".ends" and inside:
            raw, inside = ".ends ctle_mm", False
        elif inside and words and words[0].lower() == target[0]:
            raw = raw + f" delvtrand={MM_DELVT_V}"
        if inside or raw.startswith(".ends ctle_mm"):
            lines.append(raw)
    sub = "\n".join(lines)
    body = supplies(run).replace("Xctle padp padn outp outn cal bst0 bst1 nbias vddc 0 ctle",
                                 "Xctle padp padn outp outn cal bst0 bst1 nbias vddc 0 ctle_mm")
    return sub + "\n" + body + f"""
Vcal cal 0 dc 0
.control
op
let ofs0 = (v(outp) - v(outn))*1000
echo mm_offset_cal_low_mv = $&ofs0
alter Vcal dc = {run.vdd}
op
let ofs1 = (v(outp) - v(outn))*1000
echo mm_offset_cal_high_mv = $&ofs1
.endc
"""


# ---------------------------------------------------------------- common mode, supply and the bst pins
CM_FREQS_GHZ = (1.0, 2.0, 4.0, 8.0)      # the figures' spot frequencies (and 1 MHz, named dc)
CM_SPAN_HZ = 8e9                         # the largest gain is taken over 1 MHz ... this


def mode_deck(run, out, kind, ctle_name="ctle", code=common.BOOST_DEFAULT_CODE):
    """AC decks of the modes other than the pads' differential one, to mode_<kind>_<ctle_name>.txt:
    kind "cm": both pad sources at AC 1 (the pads' common mode through the bench's 50 ohm and AC
    coupling); "vdd": the supply (the ctle's and that of bias and rx_term) at AC 1, with every boost
    bit at 1 following it (a logic output at 1 is its supply); "bst0" / "bst1": that boost pin alone
    at AC 1 (what drives it couples in). Columns: output common mode, output differential, pads'
    common mode, source nodes' common mode."""
    body = supplies(run, code, vdd_ac=(kind == "vdd"))
    bits = common.bits_of(code, common.BOOST_BITS)
    if kind == "vdd":
        for k, bit in enumerate(bits):
            if bit:
                body = body.replace(f"Vbst{k} bst{k} 0 dc {run.vdd:g}", f"Vbst{k} bst{k} 0 dc {run.vdd:g} ac 1")
    elif kind in ("bst0", "bst1"):
        k = int(kind[-1])
        line = f"Vbst{k} bst{k} 0 dc {run.vdd * bits[k]:g}"
        if line not in body:
            raise BenchError(f"mode_deck: no line {line!r}")
        body = body.replace(line, line + " ac 1")
    elif kind != "cm":
        raise ValueError(f"mode_deck: no kind {kind!r}")
    if ctle_name != "ctle":
        body = body.replace("Xctle padp padn outp outn cal bst0 bst1 nbias vddc 0 ctle",
                            f"Xctle padp padn outp outn cal bst0 bst1 nbias vddc 0 {ctle_name}")
    pad_ac = " ac 1" if kind == "cm" else ""
    return body + f"""
Vcal cal 0 dc 0
Vsp srcp 0 dc 0{pad_ac}
Vsn srcn 0 dc 0{pad_ac}
RSRCP srcp acp 50
RSRCN srcn acn 50
CACP acp padp 100n
CACN acn padn 100n
.control
ac dec 100 1meg 16g
let vocm = (v(outp) + v(outn))/2
let vod = v(outp) - v(outn)
let vpcm = (v(padp) + v(padn))/2
let vscm = (v(xctle.sp) + v(xctle.sn))/2
wrdata {out}/mode_{kind}_{ctle_name}.txt mag(vocm) mag(vod) mag(vpcm) mag(vscm)
.endc
"""


def tx_cm_deck(run, out):
    """The transmitter's common mode through the bench channel: both TX sources (50 ohm + 150 fF a
    side, as comb_ac_deck) at AC 1 open circuit, the channel, the AC coupling, rx_term and ctle, to
    mode_txcm_ctle.txt (columns as mode_deck's)."""
    return f'.include "{CHANNEL}"\n' + supplies(run) + f"""
Vcal cal 0 dc 0
Vsp srcp 0 dc 0 ac 1
Vsn srcn 0 dc 0 ac 1
RTXP srcp txp 50
RTXN srcn txn 50
CTXP txp 0 150f
CTXN txn 0 150f
XCHP txp chp 0 channel
XCHN txn chn 0 channel
CACP chp padp 100n
CACN chn padn 100n
.control
ac dec 100 1meg 16g
let vocm = (v(outp) + v(outn))/2
let vod = v(outp) - v(outn)
let vpcm = (v(padp) + v(padn))/2
let vscm = (v(xctle.sp) + v(xctle.sn))/2
wrdata {out}/mode_txcm_ctle.txt mag(vocm) mag(vod) mag(vpcm) mag(vscm)
.endc
"""


def mode_table(path):
    """(freq, output cm, output differential, pads' cm, sources' cm) magnitudes of a mode deck."""
    data = ac_table(path, "mode")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def spot_db(freq, gain, name):
    """{name_dc_db, name_<f>ghz_db ..., name_max_db}: 20 log10 of a magnitude at 1 MHz, at
    CM_FREQS_GHZ and its largest over 1 MHz ... CM_SPAN_HZ."""
    db = 20 * np.log10(np.maximum(gain, 1e-30))
    lf = lambda f: float(np.interp(np.log10(f), np.log10(freq), db))   # noqa: E731
    out = {f"{name}_dc_db": float(db[0])}
    for f_ghz in CM_FREQS_GHZ:
        out[f"{name}_{f_ghz:g}ghz_db"] = lf(f_ghz * 1e9)
    out[f"{name}_max_db"] = float(np.max(db[freq <= CM_SPAN_HZ * 1.0001]))
    return out


def mismatch_copy_text(ctle_text):
    """The ctle_mm subcircuit of mismatch_deck (delvtrand +10 mV on the input device at outn)."""
    ports, devices = ctle_devices(ctle_text)
    target = [dev[0] for dev in devices if dev[1] == "outn" and dev[5].startswith("nmos") and dev[1] != dev[3]]
    if len(target) != 1:
        raise ValueError(f"ctle: expected one NMOS draining into outn, found {target}")
    lines, inside = [], False
    for raw in ctle_text.split("\n"):
        words = raw.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == "ctle":
            raw, inside = raw.replace(words[1], "ctle_mm", 1), True
        elif words and words[0].lower() == ".ends" and inside:
            lines.append(".ends ctle_mm")
            inside = False
            continue
        elif inside and words and words[0].lower() == target[0]:
            raw = raw + f" delvtrand={MM_DELVT_V}"
        if inside:
            lines.append(raw)
    return "\n".join(lines) + "\n"


WHITE_BAND_HZ = (10e6, 8e9)     # the band of the white-noise readings of mode_figures


def white_rms_ratio(freq, gain):
    """rms of a response to noise of flat density over WHITE_BAND_HZ, per unit rms of that noise:
    the root of the mean of |gain|^2 over the band (4000 points on a linear grid)."""
    grid = np.linspace(*WHITE_BAND_HZ, 4000)
    return float(np.sqrt(np.mean(np.interp(grid, freq, gain) ** 2)))


def mode_figures(run, out, ctle_text, diff_gain_4ghz_db):
    """Common-mode gain (pads' cm to output cm), supply rejection (vdd to output cm; vdd to output
    differential with the +10 mV mismatch of mismatch_deck), the common mode's conversion to the
    output differential with that mismatch, and the bst pins' coupling to the source nodes and the
    output common mode, each at 1 MHz, at CM_FREQS_GHZ and its largest up to 8 GHz;
    cm_rejection_4ghz_db = differential gain at 4 GHz (gain_4ghz_db) less the common-mode gain there."""
    results = {}
    mm_text = mismatch_copy_text(ctle_text)
    for kind in ("cm", "vdd", "bst0", "bst1"):
        simulate(run, f"mode_{kind}", mode_deck(run, out, kind))
        freq, ocm, od, pcm, scm = mode_table(out / f"mode_{kind}_ctle.txt")
        if kind == "cm":
            results.update(spot_db(freq, ocm / pcm, "cm_gain"))
            results["cm_rejection_4ghz_db"] = diff_gain_4ghz_db - results["cm_gain_4ghz_db"]
        elif kind == "vdd":
            results.update(spot_db(freq, ocm, "psr_cm"))
        else:
            results.update(spot_db(freq, scm, f"{kind}_to_src"))
            results.update(spot_db(freq, ocm, f"{kind}_to_out_cm"))
    simulate(run, "mode_txcm", tx_cm_deck(run, out))
    f_tx, ocm_tx, _, pcm_tx, _ = mode_table(out / "mode_txcm_ctle.txt")
    results.update(spot_db(f_tx, ocm_tx / 0.5, "tx_cm_to_out_cm"))      # against the matched-load level
    results.update(spot_db(f_tx, pcm_tx / 0.5, "tx_cm_to_pad_cm"))
    results["tx_cm_white_to_out_cm"] = white_rms_ratio(f_tx, ocm_tx / 0.5)
    f_vdd, ocm_vdd, _, _, _ = mode_table(out / "mode_vdd_ctle.txt")
    results["vdd_white_to_out_cm"] = white_rms_ratio(f_vdd, ocm_vdd)
    for kind in ("cm", "vdd"):
        simulate(run, f"mode_{kind}_mm", mm_text + mode_deck(run, out, kind, "ctle_mm"))
        freq, ocm, od, pcm, scm = mode_table(out / f"mode_{kind}_ctle_mm.txt")
        if kind == "cm":
            results.update(spot_db(freq, od / pcm, "cm_to_dm_mm"))
            # the transmitter's common mode through the pads' response, then converted by the mismatch
            to_pad = np.interp(freq, f_tx, pcm_tx / 0.5)
            results["tx_cm_white_to_dm_mm"] = white_rms_ratio(freq, od / pcm * to_pad)
        else:
            results.update(spot_db(freq, od, "psr_dm_mm"))
            results["vdd_white_to_dm_mm"] = white_rms_ratio(freq, od)
    return results


# ---------------------------------------------------------------- saturation over the whole box
BOX_VDD_V = (0.665, 0.735)     # the specification's supply range
BOX_TEMP_C = (0.0, 105.0)      # and temperature range


def box_run(run, vdd_v, temp_c):
    """A Run of this run's corner (its transistor model and passives) at another supply and
    temperature, in a sub-folder box_<vdd mV>_<temp C>: the header is the corner's with .temp and
    the vdd parameter replaced."""
    folder = run.folder / f"box_{vdd_v * 1000:.0f}_{temp_c:.0f}"
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    for line in pathlib.Path(run.header).read_text().split("\n"):
        if line.startswith(".temp "):
            line = f".temp {temp_c:g}"
        elif line.startswith(".param vdd="):
            line = f".param vdd={vdd_v:g}"
        lines.append(line)
    text = "\n".join(lines)
    if f".temp {temp_c:g}" not in text or f".param vdd={vdd_v:g}" not in text:
        raise BenchError(f"box_run: the header {run.header} holds no .temp or vdd line to replace")
    header = folder / "header.spice"
    header.write_text(text)
    return Run(run.corner, folder, str(header), run.netlist, vdd_v, temp_c, run.params)


def box_figures(run, ports, devices):
    """The DC saturation sweep (sat_deck) at the four corners of the box (BOX_VDD_V x BOX_TEMP_C)
    with this corner's model: sat_margin_min_mv_box_<vdd mV>_<temp C> (the least margin over the
    channel's levels, as sat_margin_min_mv), box_sat_margin_min_mv (the least of the four),
    box_ctle_supply_ma_max (the largest CTLE current of the four) and box_out_cm_v_min / _max
    (its output common mode at rest), and the vdssat of each device there (for the transient
    margins of the corner's own run they are not used)."""
    out, least = {}, None
    for vdd_v in BOX_VDD_V:
        for temp_c in BOX_TEMP_C:
            sub = box_run(run, vdd_v, temp_c)
            tag = f"{vdd_v * 1000:.0f}_{temp_c:.0f}"
            sat, worst, _ = dc_saturation(sub, ports, devices)
            out[f"sat_margin_min_mv_box_{tag}"] = sat["sat_margin_min_mv"]
            log = simulate(sub, "op_ac", op_ac_deck(sub, sub.folder))
            op = figures(log, ["out_cm_v", "ctle_supply_ma"], f"the op run at {tag}")
            out[f"out_cm_v_box_{tag}"] = op["out_cm_v"]
            out[f"ctle_supply_ma_box_{tag}"] = op["ctle_supply_ma"]
            if least is None or sat["sat_margin_min_mv"] < least[1]:
                least = (f"{tag} ({worst})", sat["sat_margin_min_mv"])
    out["box_sat_margin_min_mv"] = least[1]
    out["box_ctle_supply_ma_max"] = max(v for k, v in out.items() if k.startswith("ctle_supply_ma_box_"))
    out["box_out_cm_v_min"] = min(v for k, v in out.items() if k.startswith("out_cm_v_box_"))
    out["box_out_cm_v_max"] = max(v for k, v in out.items() if k.startswith("out_cm_v_box_"))
    return out, least[0]


# ---------------------------------------------------------------- the boost code's settings
def boost_figures(run, out, code):
    """The AC figures of ac_figures and comb_figures at boost `code`, each name suffixed _bst<code>."""
    simulate(run, f"op_ac_bst{code}", op_ac_deck(run, out, code, f"_bst{code}"))
    simulate(run, f"ac_comb_bst{code}", comb_ac_deck(run, out, code, f"_bst{code}"))
    got = dict(ac_figures(out / f"ac_bst{code}.txt"))
    got.update(comb_figures(out / f"ac_comb_bst{code}.txt"))
    keep = ("dc_gain_db", "peaking_4ghz_db", "peak_db", "peak_freq_ghz", "comb_4ghz_rel_db", "comb_2ghz_rel_db")
    return {f"{name}_bst{code}": got[name] for name in keep}


# ---------------------------------------------------------------- the CTLE's own offset under mismatch
def mc_deck(run, copies, tags):
    """Operating points of the nominal bench plus one mismatched CTLE copy a seed (ctle_<tag>, as
    benches/slicer_offset.py draws it) on the same pads, zero differential input: each copy's
    output offset with cal low, then with cal high."""
    lines = [copies, supplies(run), "Vcal cal 0 dc 0"]
    for tag in tags:
        lines.append(f"Xmm_{tag} padp padn op_{tag} on_{tag} cal bst0 bst1 nbias vddc 0 ctle_{tag}")
    probes = [".control", "op"]
    probes += [f"let mm_{t} = (v(op_{t}) - v(on_{t}))*1000\necho mc_{t}_low_mv = $&mm_{t}" for t in tags]
    probes += [f"alter Vcal dc = {run.vdd}", "op"]
    probes += [f"let mh_{t} = (v(op_{t}) - v(on_{t}))*1000\necho mc_{t}_high_mv = $&mh_{t}" for t in tags]
    return "\n".join(lines + probes + [".endc"]) + "\n"


def mc_figures(run):
    """ctle_mm_offset_sigma_mv / _max_mv / _mean_mv (cal low) over slicer_offset's seeds, and the
    least and largest ratio of the cal-high offset to the cal-low one (1 when cal shows the trim
    the CTLE's own offset)."""
    seeds = mismatch.seed_list()
    copies = []
    for tag, seed in seeds:
        text, _ = mismatch.mismatch_cells(tag, seed, run.netlist)   # its slicer and DAC copies go unused
        copies.append(text)
    tags = [tag for tag, _ in seeds]
    log = simulate(run, "mc_offset", mc_deck(run, "\n".join(copies), tags))
    got = figures(log, [f"mc_{t}_{m}_mv" for t in tags for m in ("low", "high")], "the Monte-Carlo run")
    low = np.array([got[f"mc_{t}_low_mv"] for t in tags])
    high = np.array([got[f"mc_{t}_high_mv"] for t in tags])
    ratio = high / low
    return {"ctle_mm_offset_sigma_mv": float(np.std(low, ddof=1)), "ctle_mm_offset_max_mv": float(np.max(np.abs(low))),
            "ctle_mm_offset_mean_mv": float(np.mean(low)), "ctle_mm_seeds": float(len(tags)),
            "ctle_mm_cal_ratio_min": float(ratio.min()), "ctle_mm_cal_ratio_max": float(ratio.max())}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    parser.add_argument("--ctle", default=None, help="a ctle netlist to test instead of circuits/ctle.sp (a 'before' run)")
    parser.add_argument("--no-front-end", action="store_true",
                        help="leave out the two 32 ns front-end runs (eyes, cal residual with data, transient margins)")
    args = parser.parse_args()
    corner(args.corner)                                  # BenchError on a corner that is not there
    out = pathlib.Path(args.out or ROOT / "build" / "dev" / "ctle" / args.corner).resolve()
    ctle_path = pathlib.Path(args.ctle).resolve() if args.ctle else ROOT / "circuits" / "ctle.sp"
    if not ctle_path.is_file():
        raise BenchError(f"no ctle netlist {ctle_path}")
    ctle_text = ctle_path.read_text()
    ports, devices = ctle_devices(ctle_text)
    if ports != CTLE_PORTS:
        raise BenchError(f"ctle ports are {' '.join(ports)}, not {' '.join(CTLE_PORTS)} (the blocks page's, with the "
                         "boost bits after cal)")
    # slicer and thr_dac only for mismatch.mismatch_cells, which draws them after the ctle
    run = dev_run(args.corner, out, ["bias", "rx_term", "ctle", "slicer", "thr_dac"], views={"ctle": ctle_path})
    results = {}
    log = simulate(run, "bias_op", bias_deck(run))
    results.update(figures(log, ["nbias_v", "pbias_v", "bias_supply_ua", "mirror_n4_vds0p2_ua", "mirror_n4_vds0p4_ua"],
                           "the bias run"))
    log = simulate(run, "op_ac", op_ac_deck(run, out))
    results.update(figures(log, ["rx_cm_v", "out_cm_v", "out_offset_mv", "ctle_supply_ma"], "the op run"))
    results.update(ac_figures(out / "ac.txt"))
    results.update(mode_figures(run, out, ctle_text, results["gain_4ghz_db"]))
    log = simulate(run, "step", step_deck(run, out))
    results.update(step_figures(log))
    simulate(run, "pulse", pulse_deck(run, out))
    results.update(pulse_figures(out / "pulse.txt"))
    simulate(run, "ac_comb", comb_ac_deck(run, out))
    results.update(comb_figures(out / "ac_comb.txt"))
    sat, least, vdssat_max = dc_saturation(run, ports, devices)
    results.update(sat)
    box, box_least = box_figures(run, ports, devices)
    results.update(box)
    log = simulate(run, "mismatch", mismatch_deck(run, ctle_text))
    mm = figures(log, ["mm_offset_cal_low_mv", "mm_offset_cal_high_mv"], "the mismatch run")
    results.update(mm)
    results["mm_cal_offset_ratio"] = mm["mm_offset_cal_high_mv"] / mm["mm_offset_cal_low_mv"]
    results.update(mc_figures(run))
    for code in range(2 ** common.BOOST_BITS):
        results.update(boost_figures(run, out, code))
    worst_tran = None
    if not args.no_front_end:
        rx_cm = figures(simulate(run, "rx_cm", rx_cm_deck()), ["rx_cm_v"], "rx_cm")["rx_cm_v"]
        bias = common.bias_point(run)
        probes = front_end_probes(ports, devices)
        simulate(run, "front_end", front_end_deck(run, "front_end", 0, rx_cm, bias, probes))
        data = wave.read_wrdata(out / "front_end.dat")
        eyes, _, _ = eye_results(data)
        results.update(eyes)
        tran, worst_tran = tran_sat_results(data, ports, devices, vdssat_max, run.vdd)
        results.update(tran)
        simulate(run, "front_end_cal", front_end_deck(run, "front_end_cal", 1, rx_cm, bias, probes))
        results.update(residual_results(wave.read_wrdata(out / "front_end_cal.dat"), eyes["eye_out_pp_mv"]))
    print(f"# ctle block bench, corner {args.corner} (vdd {run.vdd} V, {run.temp} C), run folder {out}")
    print(f"# ctle netlist {ctle_path}")
    print(f"# least DC saturation margin: {least}" + (f"; least transient margin: {worst_tran}" if worst_tran else "")
          + f"; least over the box: {box_least}")
    if args.no_front_end:
        print("# front-end runs left out (--no-front-end): no eye, cal-with-data or transient margin figures")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main_guard(main, "ctle")
