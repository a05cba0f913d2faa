#!/usr/bin/env python3
"""Block bench of rx_term + ctle (with the bias block feeding nbias), and of bias.

Blocks under test: circuits/rx_term.sp, circuits/ctle.sp, circuits/bias.sp.  The bench sources
20 uA from vdd into bias.ibias; bias.nbias feeds ctle.nbias.  The pads are driven from 50 ohm per
side through the bench's AC coupling (100 nF a side); ctle drives 8 slicer input pairs, modelled
as 1.5 fF + cwire per side each.  The ctle has its own supply source so that its current is read
alone.

Figures (name = number, unit in the name):
  bias:  nbias_v, pbias_v (bias block alone, at its 20 uA), bias_supply_ua (its own current from
         vdd), mirror_n4_vds0p2_ua, mirror_n4_vds0p4_ua (a 4-fin nmos_lvt, gate nbias, at vds
         0.2 / 0.4 V), mirror_p4_vsd0p2_ua, mirror_p4_vsd0p4_ua (the same for a 4-fin pmos_lvt
         at pbias).
  op:    rx_cm_v (rx_term common mode = ctle input CM), out_cm_v (ctle output CM),
         out_offset_mv (outp - outn at rest), ctle_supply_ma (ctle from vdd).
  ac:    dc_gain_db (vod over the pad differential voltage at 1 MHz), gain_4ghz_db,
         peaking_4ghz_db (4 GHz against DC), peak_db and peak_freq_ghz (largest gain against
         DC and where), bw_3db_ghz (highest frequency where the gain is at least DC - 3 dB;
         16 means it stays above that up to the sweep's end, 16 GHz).
         The 150 fF pads and 50 ohm source per side are inside the response.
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
"""

import argparse
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
from spice_run import BenchError, corner, dev_run, figures, main_guard, simulate  # noqa: E402

CHANNEL = ROOT / "benches" / "parts" / "channel.sp"
N_SLICER_PAIRS = 8          # 4 slicers a phase, two phases
C_SLICER_IN = 1.5e-15       # per side of one slicer input pair, until the slicer exists
UI_S = 125e-12
T_EDGE_S = 25e-12


def supplies(run):
    """Supplies, bias current and the rx_term + ctle + load netlist shared by the decks."""
    c_load = N_SLICER_PAIRS * (C_SLICER_IN + run.params["cwire"])
    return f"""
Vdd vdd 0 dc {run.vdd}
Vddc vddc 0 dc {run.vdd}
Ib vdd ibias dc 20u
Xbias ibias nbias pbias vdd 0 bias
Xterm padp padn vdd 0 rx_term
Xctle padp padn outp outn cal nbias vddc 0 ctle
CLP outp 0 {c_load}
CLN outn 0 {c_load}
* a first guess near the answer: from all-zero nodes the first Newton step is singular
.nodeset v(ibias)=0.34 v(nbias)=0.34 v(pbias)={run.vdd - 0.37:.3f}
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
Vddt vddt 0 dc {run.vdd}
Vp2 dp2 0 dc {run.vdd - 0.2}
Vp4 dp4 0 dc {run.vdd - 0.4}
NP2 dp2 pbias vddt vddt pmos_lvt nfin=4
NP4 dp4 pbias vddt vddt pmos_lvt nfin=4
* a first guess near the answer: from all-zero nodes the first Newton step is singular
.nodeset v(ibias)=0.34 v(nbias)=0.34 v(pbias)={run.vdd - 0.37:.3f}
.control
op
echo nbias_v = $&v(nbias)
echo pbias_v = $&v(pbias)
let ib = -i(Vdd)*1e6 - 20
echo bias_supply_ua = $&ib
let m1 = -i(Vn2)*1e6
let m2 = -i(Vn4)*1e6
let m3 = i(Vp2)*1e6
let m4 = i(Vp4)*1e6
echo mirror_n4_vds0p2_ua = $&m1
echo mirror_n4_vds0p4_ua = $&m2
echo mirror_p4_vsd0p2_ua = $&m3
echo mirror_p4_vsd0p4_ua = $&m4
.endc
"""


def op_ac_deck(run, out):
    return supplies(run) + f"""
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
ac dec 40 1meg 16g
let vod = v(outp) - v(outn)
let vpad = v(padp) - v(padn)
wrdata {out}/ac.txt mag(vod) mag(vpad)
.endc
"""


def ac_figures(path):
    """dc gain, 4 GHz gain and peaking, peak, -3 dB bandwidth from the wrdata of the ac deck."""
    if not path.is_file():
        raise BenchError(f"the ac run wrote no {path}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 100:
        raise BenchError(f"{path} holds too few ac points")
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


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    corner(args.corner)                                  # BenchError on a corner that is not there
    out = pathlib.Path(args.out or ROOT / "build" / "dev" / "ctle" / args.corner).resolve()
    run = dev_run(args.corner, out, ["bias", "rx_term", "ctle"])
    results = {}
    log = simulate(run, "bias_op", bias_deck(run))
    results.update(figures(log, ["nbias_v", "pbias_v", "bias_supply_ua", "mirror_n4_vds0p2_ua", "mirror_n4_vds0p4_ua",
                                 "mirror_p4_vsd0p2_ua", "mirror_p4_vsd0p4_ua"], "the bias run"))
    log = simulate(run, "op_ac", op_ac_deck(run, out))
    results.update(figures(log, ["rx_cm_v", "out_cm_v", "out_offset_mv", "ctle_supply_ma"], "the op run"))
    results.update(ac_figures(out / "ac.txt"))
    log = simulate(run, "step", step_deck(run, out))
    results.update(step_figures(log))
    if CHANNEL.is_file():
        simulate(run, "pulse", pulse_deck(run, out))
        results.update(pulse_figures(out / "pulse.txt"))
    else:
        print(f"# no {CHANNEL.relative_to(ROOT)}: pulse response skipped")
    print(f"# ctle block bench, corner {args.corner} (vdd {run.vdd} V, {run.temp} C), run folder {out}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main_guard(main, "ctle")
