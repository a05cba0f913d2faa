"""Write docs/margin-scan.md: the logic's self-test margin scan (rtl/margin_scan.sv) run on the
model at each corner, set beside the model's voltage and timing budget (model/budget.py) for the
same blocks.

Reads one run of the logic bench (tb/run_logic.py): its folder (run_logic's --out, or the bench's
$SIGNOFF_DIR under signoff) with
  figures.txt (or command.log)   the bench's printed 'name = number' lines; every line of
                                 figures.txt must parse, and so must every line of command.log
                                 that holds ' = '
  summary.json                   each case's status, blocks file and that file's sha256, the
                                 run's date and commit
  margin_scan_C/result.json      each corner's case: figures.margins_up_down (up, down) of the 6
                                 data thresholds and the phase, its checks, the phase the CDR
                                 visited during the scan
and recomputes the budget from the blocks file each case ran on (its sha256 must match the one
the run recorded). The scan's threshold steps are DAC codes at the slicer input: the budget's mV
are at the slicer input too (front_end.pulse_v and slicer.thr_v_per_code are both referred to
the slicer inputs, docs/model-interface.md), so mV / (thr_v_per_code in mV) is steps with no
gain between. Phase steps are rotator codes: 256 a reference period of 1 ns, so ui_s / 3.906 ps
= 32 codes a UI. Raises MarginError on a missing case result, figure, blocks file or on a line
that does not parse; nothing missing is ever written as a zero.

Run:  .venv/bin/python docs/make_margin.py [RUN_FOLDER] [--out docs/margin-scan.md]
      (default RUN_FOLDER: build/signoff/shortreach_pam4_rx/spec/logic/tt, the logic bench of the
      last whole signoff run; `signoff sim signoff/shortreach_pam4_rx.toml logic --corner tt`
      leaves its run in build/signoff/shortreach_pam4_rx.sim.logic/spec/logic/tt)
"""

import argparse
import hashlib
import json
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
DEFAULT_RUN = ROOT / "build" / "signoff" / "shortreach_pam4_rx" / "spec" / "logic" / "tt"
OUT = ROOT / "docs" / "margin-scan.md"
CORNERS = ("tt", "ss", "ff")
ITEMS = ("A low", "A middle", "A high", "B low", "B middle", "B high", "phase")
SYMBOLS_PER_WORD = 16            # a word: 32 decoded bits, 2 a symbol (rtl/rx_logic.sv)
FLAG_STEPS = 1.0                 # the comparison's bar: differences of more than one step are flagged
FIGURES = ("thr_min_steps", "phase_up_steps", "phase_down_steps", "phase_min_steps", "checks_failed")


class MarginError(Exception):
    """An input of the margin section is missing or does not parse: never a zero, never a skip."""


# ------------------------------------------------------------------------------------ readers
def parse_figures(path, strict):
    """{name: float} of a bench's 'name = number' lines. strict (figures.txt): every non-empty
    line must be one; else (command.log, which holds progress lines too) every line with ' = '."""
    found = {}
    for n, line in enumerate(pathlib.Path(path).read_text().split("\n"), 1):
        if not line.strip():
            continue
        if " = " not in line:
            if strict:
                raise MarginError(f"{path}:{n}: unparsed line {line!r}")
            continue
        key, value = (part.strip() for part in line.split(" = ", 1))
        try:
            number = float(value)
        except ValueError:
            raise MarginError(f"{path}:{n}: unparsed line {line!r}") from None
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", key):
            if strict:
                raise MarginError(f"{path}:{n}: unparsed line {line!r}")
            continue
        if key in found and found[key] != number:
            raise MarginError(f"{path}:{n}: {key} printed twice with different values")
        found[key] = number
    return found


def locate(source):
    """(run folder, figures file, strict) of a run folder or of its figures file."""
    source = pathlib.Path(source)
    if source.is_dir():
        for name, strict in (("figures.txt", True), ("command.log", False)):
            if (source / name).is_file():
                return source, source / name, strict
        raise MarginError(f"{source}: neither figures.txt nor command.log (is it a run of the logic bench?)")
    if source.is_file():
        return source.parent, source, source.name == "figures.txt"
    raise MarginError(f"{source}: no such run folder or figures file")


def _sha256(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()


def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MarginError(f"{what}: {value!r} is not a number")
    return value


def read_run(source, corners=CORNERS):
    """The run's facts and, per corner, the scan's result: {'folder', 'figures_file', 'date_utc',
    'commit', 'tree_dirty', 'corners': {c: {...}}}."""
    folder, fig_file, strict = locate(source)
    figures = parse_figures(fig_file, strict)
    summary_path = folder / "summary.json"
    if not summary_path.is_file():
        raise MarginError(f"{summary_path}: missing (the bench writes it after its cases)")
    summary = json.loads(summary_path.read_text())
    entries = {e["case"]: e for e in summary.get("cases", [])}
    for name in ("failures", "cases"):
        if name not in figures:
            raise MarginError(f"{fig_file}: no figure {name}")
    run = {"folder": folder, "figures_file": fig_file, "date_utc": summary.get("date_utc"),
           "commit": summary.get("commit"), "tree_dirty": summary.get("tree_dirty"),
           "bench_failures": int(figures["failures"]), "bench_cases": int(figures["cases"]), "corners": {}}
    for corner in corners:
        case = f"margin_scan_{corner}"
        if case not in entries:
            raise MarginError(f"{summary_path}: no case {case} (was the bench run with it?)")
        entry = entries[case]
        res_path = folder / case / "result.json"
        if not res_path.is_file():
            raise MarginError(f"{res_path}: missing: case {case} wrote no result ({entry.get('status')})")
        record = json.loads(res_path.read_text())
        figs = record.get("figures", {})
        got = figs.get("margins_up_down")
        if not isinstance(got, list) or len(got) != len(ITEMS) or any(not isinstance(p, list) or len(p) != 2 for p in got):
            raise MarginError(f"{res_path}: figures.margins_up_down is not {len(ITEMS)} (up, down) pairs: {got!r}")
        got = [(int(_number(u, f"{res_path} item {i} up")), int(_number(d, f"{res_path} item {i} down")))
               for i, (u, d) in enumerate(got)]
        printed = {}
        for name in FIGURES:
            key = f"{case}_{name}"
            if key not in figures:
                raise MarginError(f"{fig_file}: no figure {key}")
            printed[name] = figures[key]
        # the printed figures and the result must be of the same run
        if (printed["thr_min_steps"] != min(min(p) for p in got[:6]) or printed["phase_up_steps"] != got[6][0]
                or printed["phase_down_steps"] != got[6][1]):
            raise MarginError(f"{case}: the printed figures ({printed}) disagree with {res_path} ({got})")
        blocks = entry.get("blocks")
        if not blocks:
            raise MarginError(f"{summary_path}: case {case} names no blocks file")
        blocks = pathlib.Path(blocks)
        if not blocks.is_file():
            raise MarginError(f"{blocks}: the blocks file of case {case} is missing")
        if _sha256(blocks) != entry.get("blocks_sha256"):
            raise MarginError(f"{blocks}: differs from the file case {case} ran on (sha256)")
        p10_p90 = figs.get("phase_p10_p90_codes")
        run["corners"][corner] = {
            "case": case, "status": entry.get("status"), "cpu_s": entry.get("cpu_s"), "blocks": blocks,
            "up_down": got, "thr_code": figs.get("thr_code"),
            "phase_p10_p90_codes": None if p10_p90 is None else [_number(x, f"{res_path} phase_p10_p90_codes")
                                                                  for x in p10_p90],
            "checks_failed": [c for c in record.get("checks", []) if not c.get("ok")],
            "expected_up_down": figs.get("expected_up_down"),
            "n_checks": len(record.get("checks", [])),
        }
        if int(printed["checks_failed"]) != len(run["corners"][corner]["checks_failed"]):
            raise MarginError(f"{case}: checks_failed printed {printed['checks_failed']}, result.json has "
                              f"{len(run['corners'][corner]['checks_failed'])}")
    return run


def dwell_words(rtl=ROOT / "rtl" / "margin_scan.sv", top=ROOT / "rtl" / "rx_logic.sv"):
    """margin_scan's DwellWords (its default; rx_logic must instantiate it without parameters)."""
    text = pathlib.Path(rtl).read_text()
    m = re.search(r"parameter\s+int\s+DwellWords\s*=\s*(\d+)", text)
    if not m:
        raise MarginError(f"{rtl}: no 'parameter int DwellWords = N'")
    if re.search(r"margin_scan\s*#", pathlib.Path(top).read_text()):
        raise MarginError(f"{top}: margin_scan is instantiated with parameters: read them there")
    return int(m.group(1))


# ------------------------------------------------------------------------------------- budget
def budget_steps(blocks_path):
    """The budget on one blocks file, in its own units and in scan steps."""
    from model import budget as budget_mod  # noqa: PLC0415
    from model.blocks import ROTATOR_CODES, load  # noqa: PLC0415
    from model.cdr import F_REF_HZ  # noqa: PLC0415
    blocks = load(blocks_path)
    b = budget_mod.budget(blocks)
    out = {"assumptions": b["assumptions"]}
    for part, unit in (("voltage", "mV"), ("timing", "UI")):
        rows = b[f"{part}_rows"]
        kinds = {}
        for name, value, row_unit, kind, _ in rows:
            if not row_unit.startswith(unit):
                raise MarginError(f"budget {part} row {name!r} is in {row_unit}, not {unit}")
            kinds.setdefault(kind, []).append(float(value))
        for kind in ("available", "deterministic", "random sigma", "margin"):
            if kind not in kinds:
                raise MarginError(f"budget {part} rows have no {kind!r} row")
        if len(kinds["margin"]) != 1:
            raise MarginError(f"budget {part} rows: {len(kinds['margin'])} margin rows")
        avail = sum(kinds["available"])
        det = sum(kinds["deterministic"])
        sigma = math.sqrt(sum(s * s for s in kinds["random sigma"]))
        out[part] = {"available": avail, "deterministic": det, "sigma": sigma,
                     "at_ber": kinds["margin"][0], "deterministic_eye": avail - det}
    key_v, key_t = "ber1e12_voltage_margin_mv", "ber1e12_timing_margin_ui"
    if not math.isclose(out["voltage"]["at_ber"], b[key_v], rel_tol=1e-9, abs_tol=1e-9) or \
            not math.isclose(out["timing"]["at_ber"], b[key_t], rel_tol=1e-9, abs_tol=1e-12):
        raise MarginError("budget: the margin rows disagree with its ber1e12 figures")
    mv_per_code = blocks["slicer"]["thr_v_per_code"] * 1e3
    codes_per_ui = blocks["ui_s"] / ((1 / F_REF_HZ) / ROTATOR_CODES)
    out.update({"mv_per_code": mv_per_code, "codes_per_ui": codes_per_ui, "ps_per_code": 1e12 / F_REF_HZ / ROTATOR_CODES,
                "noise_vrms_mv": blocks["front_end"]["noise_vrms"] * 1e3,
                "fit_rms_mv": blocks["front_end"]["fit_rms_v"] * 1e3,
                "corner": blocks.get("corner"), "generated_by": blocks.get("generated_by", "")})
    for kind in ("at_ber", "deterministic_eye"):
        out["voltage"][kind + "_steps"] = out["voltage"][kind] / mv_per_code
        out["timing"][kind + "_steps"] = out["timing"][kind] * codes_per_ui
    return out


# ---------------------------------------------------------------------------------- the section
def _fmt(x, digits=1, sign=False):
    """x with `digits` decimals (a sign always with sign=True); a missing value is an error."""
    if x is None or not math.isfinite(x):
        raise MarginError(f"a value to print is missing or not finite: {x!r}")
    return f"{x:+.{digits}f}" if sign else f"{x:.{digits}f}"


def compare(run):
    """Rows (corner, item, up, down, least, the model's noise-free PRBS7 least, the budget's
    available, deterministic eye and margin at its BER in steps, differences, flags) and the
    per-corner budgets."""
    rows, budgets = [], {}
    for corner, scan in run["corners"].items():
        bud = budget_steps(scan["blocks"])
        budgets[corner] = bud
        expected = scan["expected_up_down"]
        for i, (up, down) in enumerate(scan["up_down"]):
            part = bud["timing"] if i == 6 else bud["voltage"]
            scale = bud["codes_per_ui"] if i == 6 else 1 / bud["mv_per_code"]
            least = min(up, down)
            model = None
            if expected is not None:
                pair = expected[i]
                model = min(int(_number(pair[0], f"{corner} expected item {i}")),
                            int(_number(pair[1], f"{corner} expected item {i}")))
            d_ber = least - part["at_ber_steps"]
            d_det = least - part["deterministic_eye_steps"]
            rows.append({"corner": corner, "item": ITEMS[i], "up": up, "down": down, "least": least,
                         "model_least": model, "available": part["available"] * scale,
                         "budget_ber": part["at_ber_steps"], "budget_det": part["deterministic_eye_steps"],
                         "d_ber": d_ber, "d_det": d_det,
                         "flag_ber": abs(d_ber) > FLAG_STEPS, "flag_det": abs(d_det) > FLAG_STEPS})
    return rows, budgets


# Known causes of a failing check of a scan case, by the check's opening words: printed only when
# that check fails in the run read (each names its failure note by title).
KNOWN_CAUSES = {
    "item 6 margins": (
        "The phase item holds the CDR's votes for its whole length (about a thousand words) while the "
        "integral keeps turning the phase: the integral's value at the moment of the hold is off the "
        "frequency offset's rate by a few of its steps, so the sampling phase drifts the same way "
        "through the up steps and then the down steps, and the first direction reads short, the second "
        "long. See the failure note 'margin_scan: the phase item's held CDR drifts with the "
        "integral's error' for the figures and the proposed fix (the CDR freed at the trained phase "
        "between steps)."),
}


def _range(values, sign=True):
    lo, hi = min(values), max(values)
    return _fmt(lo, 1, sign) if math.isclose(lo, hi, abs_tol=0.05) else f"{_fmt(lo, 1, sign)} to {_fmt(hi, 1, sign)}"


def margin_section(source, corners=CORNERS, heading="## Self-test margin scan against the budget"):
    """Markdown: the table of the scan against the budget at each corner, then what each measures
    that the other does not. source: a logic bench run folder or its figures file."""
    run = read_run(source, corners)
    rows, budgets = compare(run)
    dwell = dwell_words()
    dwell_symbols = dwell * SYMBOLS_PER_WORD
    dwell_bits = 2 * dwell_symbols
    first = next(iter(budgets.values()))
    ass = first["assumptions"]
    q_ber = _q_inverse(ass.ber)
    floor_p = 2 / dwell_symbols
    floor_q = _q_inverse(floor_p)
    commit = run["commit"] or "(commit not recorded)"
    dirty = {True: " with uncommitted changes", False: "", None: " (tree state not recorded)"}[run["tree_dirty"]]
    lines = [heading, "",
             f"From the logic bench's run in `{_rel(run['folder'])}` of {run['date_utc'] or '(date not recorded)'} "
             f"at commit {commit[:7]}{dirty} ({run['bench_cases']} cases, {run['bench_failures']} "
             f"failure{'' if run['bench_failures'] == 1 else 's'} in that run), cases "
             f"{', '.join(s['case'] for s in run['corners'].values())}: the logic's `margin_scan` on the "
             f"model's plant at -100 ppm, each case on its corner's measured blocks ("
             + ", ".join(f"{_rel(s['blocks'])} sha256 {_sha256(s['blocks'])[:12]}" for s in run["corners"].values())
             + f"); the budget is model/budget.py recomputed on the same files. Steps are threshold DAC codes "
             f"(thr_v_per_code, referred to the slicer input, where the budget's mV are too: no gain between) "
             f"and rotator codes (1/256 of the 1 ns reference period, {first['ps_per_code']:.3f} ps, 32 a UI). "
             f"'Least' is the nearer of up and down. 'Model, noise-free' is the least of the same two "
             f"directions on the model's own noise-free eye of the PRBS7 pattern at the scan's mean phase "
             f"(the case's reference, tb/truth.py margins_expect). The budget's columns: the available half "
             f"eye (peak distortion) or open span, the deterministic eye (available less the deterministic "
             f"rows: the random terms removed) and the margin at BER {ass.ber:g}. The differences are the "
             f"scan's least less the budget; a flag marks one of more than {FLAG_STEPS:g} step.", "",
             "| corner | item | scan up | scan down | least | model, noise-free | budget: available | "
             f"deterministic eye | at {ass.ber:g} | least - deterministic | least - {ass.ber:g} | flag (> 1 step) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        flags = [name for name, on in (("vs deterministic", r["flag_det"]), (f"vs {ass.ber:g}", r["flag_ber"])) if on]
        model = "(not recorded)" if r["model_least"] is None else str(r["model_least"])
        lines.append(f"| {r['corner']} | {r['item']} | {r['up']} | {r['down']} | {r['least']} | {model} | "
                     f"{_fmt(r['available'])} | {_fmt(r['budget_det'])} | {_fmt(r['budget_ber'], 1, True)} | "
                     f"{_fmt(r['d_det'], 1, True)} | {_fmt(r['d_ber'], 1, True)} | {', '.join(flags) if flags else 'no'} |")
    lines += ["", "The same budget in its own units (model/budget.py on each corner's blocks; estimates with the "
              "noise and jitter assumed):", "",
              "| corner | mV a threshold step | voltage: available | deterministic | random sigma | "
              f"margin at {ass.ber:g} | deterministic eye | timing: available | deterministic | random sigma | "
              f"margin at {ass.ber:g} | deterministic eye |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, b in budgets.items():
        v, t = b["voltage"], b["timing"]
        lines.append(f"| {corner} | {b['mv_per_code']:.3f} | {v['available']:.2f} mV | {v['deterministic']:.2f} mV | "
                     f"{v['sigma']:.2f} mV | {_fmt(v['at_ber'], 2, True)} mV | {v['deterministic_eye']:.2f} mV | "
                     f"{t['available']:.4f} UI | {t['deterministic']:.4f} UI | {t['sigma']:.4f} UI | "
                     f"{_fmt(t['at_ber'], 4, True)} UI | {t['deterministic_eye']:.4f} UI |")
    lines += ["", "The scan in mV and UI, and the scan's own checks (each item within 3 codes of the model's "
              "noise-free eye between its worst and its mean sampling phase):", ""]
    causes = []
    for corner, scan in run["corners"].items():
        b = budgets[corner]
        thr_least = min(min(p) for p in scan["up_down"][:6])
        ph = scan["up_down"][6]
        dither = scan["phase_p10_p90_codes"]
        failed = scan["checks_failed"]
        text = (f"- {corner} ({scan['case']}, {scan['status']}, {scan['cpu_s']} CPU s): least threshold margin "
                f"{thr_least} steps = {thr_least * b['mv_per_code']:.1f} mV; phase {ph[0]} up, {ph[1]} down = "
                f"{ph[0] / b['codes_per_ui']:.3f} / {ph[1] / b['codes_per_ui']:.3f} UI")
        if dither is not None:
            text += (f"; the CDR's sampling phase during the scan spanned {dither[0]:+.2f} to {dither[1]:+.2f} "
                     f"codes (10th to 90th percentile) about the model's eye centre")
        if failed:
            text += (f". {len(failed)} of its {scan['n_checks']} checks FAILED: "
                     + "; ".join(f"{c['check']} (got {c.get('got')}, the model's eye at the mean phase "
                                 f"{c.get('mean_phase')}, at the worst {c.get('worst_phase')})"
                                 if "got" in c else c["check"] for c in failed))
            for c in failed:
                for opening, cause in KNOWN_CAUSES.items():
                    if c["check"].startswith(opening) and (opening, cause) not in [(o, t) for o, t, _ in causes]:
                        causes.append((opening, cause, corner))
        else:
            text += f". All {scan['n_checks']} of its checks passed"
        lines.append(text + ".")
    for opening, cause, _ in causes:
        who = ", ".join(c for o, _, c in causes if o == opening)
        lines += ["", f"Likely cause of the failed check at {who}: {cause}"]

    # what the differences are made of
    thr = [r for r in rows if r["item"] != "phase"]
    phs = [r for r in rows if r["item"] == "phase"]
    lines += ["", "Where the scan and the budget differ by more than one step:", ""]
    flagged = [r for r in rows if r["flag_det"] or r["flag_ber"]]
    if not flagged:
        lines.append("- Nowhere: every item is within one step of both budget figures.")
    for corner in run["corners"]:
        t_c = [r for r in thr if r["corner"] == corner]
        p_c = [r for r in phs if r["corner"] == corner][0]
        parts = []
        t_flag = [r for r in t_c if r["flag_det"] or r["flag_ber"]]
        if t_flag:
            parts.append(f"thresholds {'all six' if len(t_flag) == 6 else ', '.join(r['item'] for r in t_flag)}: "
                         f"least - deterministic eye {_range([r['d_det'] for r in t_flag])} steps, least - "
                         f"{ass.ber:g} margin {_range([r['d_ber'] for r in t_flag])}")
        if p_c["flag_det"] or p_c["flag_ber"]:
            parts.append(f"phase: least - deterministic {_fmt(p_c['d_det'], 1, True)}, least - {ass.ber:g} margin "
                         f"{_fmt(p_c['d_ber'], 1, True)}")
        if parts:
            lines.append(f"- {corner}: " + "; ".join(parts) + ".")
    model_t = [r for r in thr if r["model_least"] is not None]
    if model_t:
        pattern = [r["model_least"] - r["available"] for r in model_t]
        logic = [r["least"] - r["model_least"] for r in model_t]
        lines += ["", f"Thresholds: the model's own noise-free PRBS7 eye at the trained thresholds is "
                  f"{_range(pattern)} steps wider (least of up and down) than the budget's available half eye "
                  f"by peak distortion, and the scan reads {_range(logic)} steps against that noise-free "
                  f"eye. " + ("So nearly all of the difference to the deterministic eye is the pattern: "
                              if max(abs(x) for x in logic) <= FLAG_STEPS else "Part of the difference is the pattern: ")
                  + f"peak distortion takes every cursor at its worst at once, which the 127 symbols of PRBS7 do "
                  f"not reach, and the budget takes the worst of the three eyes for all six thresholds. The "
                  f"difference to the margin at {ass.ber:g} adds the random allowance: {q_ber:.2f} sigma of "
                  f"the budget's voltage noise (its random terms in quadrature) "
                  f"({', '.join(f'{c} {b['voltage']['sigma']:.2f} mV' for c, b in budgets.items())}), "
                  f"where the scan's own floor costs about {floor_q:.1f} sigma of the plant's noise alone."]
    model_p = [r for r in phs if r["model_least"] is not None]
    if model_p:
        lines += ["", "Phase: " + "; ".join(
            f"{r['corner']} scan least {r['least']} against the model's noise-free {r['model_least']} and the "
            f"budget's open span {_fmt(r['available'])} less its deterministic timing terms = {_fmt(r['budget_det'])}"
            for r in model_p) + " steps. The budget's deterministic timing terms (rotator INL, CDR dither over the "
            "decision latency, vctl ripple) take "
            + ", ".join(f"{c} {b['timing']['deterministic'] * b['codes_per_ui']:.1f}" for c, b in budgets.items())
            + " steps that the scan's phase item does not see as such: its CDR votes are held, and it steps "
            "from the trained code through the rotator's own code law."]
        lopsided = []
        for r in model_p:
            exp = run["corners"][r["corner"]]["expected_up_down"][6]
            if abs(r["up"] - r["down"]) - abs(exp[0] - exp[1]) > 2:
                lopsided.append(f"{r['corner']} {r['up']} up / {r['down']} down where the model's noise-free eye "
                                f"gives {exp[0]} / {exp[1]}")
        if lopsided:
            lines[-1] += (" The phase scan is lopsided at " + "; ".join(lopsided) + ": the sampling phase "
                          "moved during the item (the held CDR's drift with its integral's error), so the "
                          "least of up and down understates the eye there and half their sum is the better "
                          "reading of it.")
    lines += ["", "What the scan measures that the budget does not:", "",
              "- The real PRBS7 pattern of the plant's transmitter through the logic's own decisions: the "
              "checker counts errors of the decoded words, at the thresholds the logic trained (the "
              "level-median estimates, offset-trimmed to the code of each slicer's seeded offset), each of "
              "the six data thresholds on its own eye and its own slicer, from wherever training put it "
              "(not the eye's centre the budget assumes).",
              "- The CDR during the scan: while a threshold is stepped the CDR keeps dithering about its "
              "lock point (the spread above); while the phase is stepped its votes are held and only its "
              "integral turns the phase with the frequency offset, so any error of the integral drifts the "
              "phase through one step's settle and dwell (between phase steps the scan returns to the "
              "trained phase with the votes free: rtl/margin_scan.sv, SRecentre).",
              f"- A finite error-rate floor: each step dwells {dwell} words = {dwell_symbols} symbols "
              f"({dwell_bits} bits), of which one phase's slicers decide {dwell_symbols // 2}. A step passes "
              f"when none of them errs, so the scan's edge sits near an error rate of 1/{dwell_symbols // 2} "
              f"= {floor_p:.1e} a symbol of one phase, not {ass.ber:g}: against Gaussian noise about "
              f"Q^-1({floor_p:.1e}) = {floor_q:.2f} sigma of the plant's front-end noise "
              f"({', '.join(f'{c} {b['noise_vrms_mv']:.2f} mV rms = {floor_q * b['noise_vrms_mv'] / b['mv_per_code']:.1f} steps' for c, b in budgets.items())}); "
              f"a run with another noise seed may move an edge by a step.",
              "", "What the budget has that the scan does not:", "",
              f"- The random terms at BER {ass.ber:g} (Q = {q_ber:.3f}): in voltage the front-end noise and the "
              f"pulse fit's residual taken as Gaussian (the plant has the noise but not the fit residual: "
              f"the plant is the fit; at ss the residual, "
              f"{budgets['ss']['fit_rms_mv']:.2f} mV rms, sets most of the budget's sigma)" if "ss" in budgets else
              f"- The random terms at BER {ass.ber:g} (Q = {q_ber:.3f}): in voltage the front-end noise and the "
              f"pulse fit's residual taken as Gaussian (the plant has the noise but not the fit residual)",
              ]
    lines[-1] += (f"; in timing the ring's random jitter ({ass.rj_rms_s * 1e12:.2f} ps rms, assumed) and supply "
                  f"noise into phase ({ass.supply_noise_vrms * 1e3:.1f} mV rms white to "
                  f"{ass.supply_noise_bw_hz / 1e9:g} GHz, assumed), neither of which the plant has. The scan "
                  f"cannot see a tail at {ass.ber:g}: it checks {dwell_bits} bits a step.")
    lines += [f"- Deterministic terms assumed rather than measured: a trim residual of "
              f"{ass.trim_residual_v * 1e3:.2f} mV beyond the DAC step, the rotator's INL, the CDR dither over "
              f"the decision latency, a vctl ripple of {ass.vctl_ripple_vpp * 1e3:.1f} mVpp.", ""]
    return "\n".join(lines)


def _q_inverse(p):
    from scipy.stats import norm  # noqa: PLC0415
    return float(norm.isf(p))


def _rel(path):
    try:
        return str(pathlib.Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("run", nargs="?", default=str(DEFAULT_RUN), help="the logic bench's run folder or its figures file")
    ap.add_argument("--out", default=str(OUT))
    a = ap.parse_args(argv)
    try:
        body = margin_section(a.run, heading="# Self-test margin scan against the budget")
    except MarginError as e:
        print(f"make_margin: {e}", file=sys.stderr)
        return 1
    head, rest = body.split("\n", 1)
    text = (f"{head}\n\nGenerated by docs/make_margin.py from the logic bench's run in `{_rel(locate(a.run)[0])}`; "
            f"do not edit by hand.\n{rest}")
    pathlib.Path(a.out).write_text(text)
    print(f"make_margin: wrote {_rel(a.out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
