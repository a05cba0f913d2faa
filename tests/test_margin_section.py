"""docs/make_margin.py: the margin scan against the budget, from a made-up logic bench run in tmp
(the scan results are invented; the budget is model/budget.py's on tests/cases/blocks_example.json,
a hand-made example, copied once for each corner)."""

import hashlib
import json
import pathlib
import re
import shutil

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
from docs import make_margin

EXAMPLE = ROOT / "tests" / "cases" / "blocks_example.json"
# made-up scan results (up, down) of the 6 thresholds and the phase, per corner
SCANS = {"tt": [[27, 30], [27, 31], [31, 31], [28, 30], [27, 31], [30, 32], [9, 7]],
         "ss": [[20, 22], [21, 24], [19, 25], [22, 20], [23, 21], [24, 19], [6, 5]],
         "ff": [[29, 30], [28, 31], [30, 30], [29, 31], [28, 30], [31, 31], [9, 8]]}


def fake_run(tmp_path, drop_case=None, drop_figure=None, bad_line=None, failed_check=False):
    """A run folder as tb/run_logic.py writes it: figures.txt, summary.json, CASE/result.json."""
    run = tmp_path / "run"
    run.mkdir()
    lines = ["failures = 0", f"cases = {len(SCANS)}"]
    cases = []
    for corner, got in SCANS.items():
        case = f"margin_scan_{corner}"
        blocks = tmp_path / f"blocks_{corner}.json"
        shutil.copy(EXAMPLE, blocks)
        cases.append({"case": case, "status": "pass", "cpu_s": 40.0, "folder": str(run / case),
                      "blocks": str(blocks), "blocks_sha256": hashlib.sha256(blocks.read_bytes()).hexdigest()})
        checks = [{"check": "training locked", "ok": True}, {"check": "margin scan finished", "ok": True}]
        if failed_check and corner == "ss":
            checks.append({"check": "item 6 margins between the model's eye at the worst and at the mean phase, +-3 codes",
                           "ok": False, "got": got[6], "mean_phase": [10, 10], "worst_phase": [9, 9]})
        if case != drop_case:
            (run / case).mkdir()
            (run / case / "result.json").write_text(json.dumps(
                {"case": case, "figures": {"margins_up_down": got, "thr_code": [40, 127, 221, 131, 35, 128, 210, 129],
                                           "phase_p10_p90_codes": [-0.6, 0.5],
                                           "expected_up_down": [[p[0] + 1, p[1]] for p in got]},
                 "checks": checks, "passed": not (failed_check and corner == "ss")}))
        figures = {"thr_min_steps": min(min(p) for p in got[:6]), "thr_min_mv": 40.0,
                   "phase_up_steps": got[6][0], "phase_down_steps": got[6][1], "phase_min_steps": min(got[6]),
                   "phase_min_ui": min(got[6]) / 32,
                   "checks_failed": int(failed_check and corner == "ss")}
        for name, value in figures.items():
            if f"{case}_{name}" != drop_figure:
                lines.append(f"{case}_{name} = {value}")
    if bad_line:
        lines.append(bad_line)
    (run / "figures.txt").write_text("\n".join(lines) + "\n")
    (run / "summary.json").write_text(json.dumps({"cases": cases, "date_utc": "2026-12-19T00:00:00Z",
                                                  "commit": "0123456789abcdef", "tree_dirty": False}))
    return run


def test_section_has_every_corner_and_item(tmp_path):
    text = make_margin.margin_section(fake_run(tmp_path))
    rows = [line for line in text.split("\n") if re.match(r"\| (tt|ss|ff) \| (A|B|phase)", line)]
    assert len(rows) == 3 * 7
    tt_phase = next(r for r in rows if r.startswith("| tt | phase |"))
    cells = [c.strip() for c in tt_phase.strip("|").split("|")]
    assert cells[2:5] == ["9", "7", "7"]
    b = make_margin.budget_steps(EXAMPLE)
    assert cells[6] == f"{b['timing']['available'] * 32:.1f}"
    assert cells[7] == f"{b['timing']['deterministic_eye_steps']:.1f}"
    assert cells[8] == f"{b['timing']['at_ber_steps']:+.1f}"
    assert "0123456" in text and "2026-12-19" in text
    assert "what the scan measures that the budget does not" in text.lower()
    assert "what the budget has that the scan does not" in text.lower()


def test_flags_follow_the_one_step_bar(tmp_path):
    text = make_margin.margin_section(fake_run(tmp_path))
    b = make_margin.budget_steps(EXAMPLE)
    for line in text.split("\n"):
        m = re.match(r"\| (tt|ss|ff) \| ([^|]+) \| (\d+) \| (\d+) \| (\d+) \|", line)
        if not m:
            continue
        least = int(m.group(5))
        part = b["timing"] if m.group(2).strip() == "phase" else b["voltage"]
        flag = line.rstrip("|").rsplit("|", 1)[1].strip()
        assert ("vs deterministic" in flag) == (abs(least - part["deterministic_eye_steps"]) > 1)
        assert ("vs 1e-12" in flag) == (abs(least - part["at_ber_steps"]) > 1)


def test_budget_steps_convert_by_the_blocks_step(tmp_path):
    b = make_margin.budget_steps(EXAMPLE)
    blocks = json.loads(EXAMPLE.read_text())
    assert b["mv_per_code"] == pytest.approx(blocks["slicer"]["thr_v_per_code"] * 1e3)
    assert b["codes_per_ui"] == pytest.approx(32.0)
    assert b["voltage"]["at_ber_steps"] == pytest.approx(b["voltage"]["at_ber"] / b["mv_per_code"])
    assert b["voltage"]["deterministic_eye"] > b["voltage"]["at_ber"]
    assert b["timing"]["deterministic_eye"] > b["timing"]["at_ber"]


def test_missing_case_result_raises(tmp_path):
    with pytest.raises(make_margin.MarginError, match="margin_scan_ss"):
        make_margin.margin_section(fake_run(tmp_path, drop_case="margin_scan_ss"))


def test_missing_figure_raises(tmp_path):
    with pytest.raises(make_margin.MarginError, match="margin_scan_ff_phase_down_steps"):
        make_margin.margin_section(fake_run(tmp_path, drop_figure="margin_scan_ff_phase_down_steps"))


@pytest.mark.parametrize("bad", ["margin_scan_tt_phase_up_steps = nine", "the scan ran", "case x: pass, cpu_s = 4"])
def test_unparsed_line_raises(tmp_path, bad):
    with pytest.raises(make_margin.MarginError, match="unparsed line"):
        make_margin.margin_section(fake_run(tmp_path, bad_line=bad))


def test_missing_value_in_result_is_no_zero(tmp_path):
    run = fake_run(tmp_path)
    path = run / "margin_scan_tt" / "result.json"
    record = json.loads(path.read_text())
    record["figures"]["margins_up_down"][6] = [9, None]
    path.write_text(json.dumps(record))
    with pytest.raises(make_margin.MarginError, match="not a number"):
        make_margin.margin_section(run)


def test_printed_figures_must_match_the_result(tmp_path):
    run = fake_run(tmp_path)
    path = run / "figures.txt"
    path.write_text(path.read_text().replace("margin_scan_tt_phase_up_steps = 9", "margin_scan_tt_phase_up_steps = 8"))
    with pytest.raises(make_margin.MarginError, match="disagree"):
        make_margin.margin_section(run)


def test_changed_blocks_file_raises(tmp_path):
    run = fake_run(tmp_path)
    blocks = tmp_path / "blocks_ff.json"
    blocks.write_text(blocks.read_text() + " ")
    with pytest.raises(make_margin.MarginError, match="sha256"):
        make_margin.margin_section(run)


def test_failed_checks_are_written(tmp_path):
    text = make_margin.margin_section(fake_run(tmp_path, failed_check=True))
    assert "1 of its 3 checks FAILED" in text
    assert "Likely cause of the failed check at ss" in text


def test_command_line_writes_a_generated_file(tmp_path):
    out = tmp_path / "margin-scan.md"
    assert make_margin.main([str(fake_run(tmp_path)), "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("# Self-test margin scan against the budget")
    assert "Generated by docs/make_margin.py" in text


def test_command_line_fails_on_a_missing_run(tmp_path):
    assert make_margin.main([str(tmp_path / "none"), "--out", str(tmp_path / "x.md")]) == 1
    assert not (tmp_path / "x.md").exists()
