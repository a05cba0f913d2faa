"""The logic bench (signoff bench `logic`, a command bench with no corners).

Runs, in this order: the Verilator lint (-Wall) and the Yosys synthesis check (tb/synth_check.ys)
  of rtl/ (each counts as one failure when it fails), then the cases (CASES below), each as its
  own simulation under cocotb (its section's module of tb/cases_*.py: CASE_MODULES) on the run's
  one Verilator build, but the cases that need four-state values (ICARUS_CASES, each with its
  reason), each its own simulation on the run's Icarus build; on the model's plant (model/plant.py
  with the blocks file), each in its own folder <out>/<case>/ with its result.json (which names the
  simulator that ran it), results.xml and log (<out>: --out, else $SIGNOFF_DIR, else build/logic).
  The blocks file is --blocks, except for the cases of CASE_BLOCKS (the margin scan at each
  corner: that corner's measured blocks, tests/cases/blocks_<corner>_measured.json).
Prints, one a line: failures = N, cases = N, slow_oscillator_flagged = 0|1,
reset_unknown_outputs = N, max_clk_2g_ghz (the fastest clk_2g the plant delivered from reset to a
training's end, over every training of every case that ran one; summary.json names the case),
max_clk_2g_over_bound (the largest ratio to its bound: the ring's spread at the band found, its rate
at the top of the control range, the PLL's reach there), max_clk_2g_search_ghz (the fastest with
lf_hold high: the band search's windows, each case checking one band step above 2 x ref at most),
timed_clk_2g_ghz (1 / clk_2g_period of flow/constraint.sdc, the clk_2g the flow times) and
max_clk_2g_over_timed (the largest ratio of a training's fastest clk_2g to it: every case that trains
checks it is at most 1),
and lint_warnings, synth_cells, cpu_s per case; and for each margin
scan case that finished its scan (NAME = the case's name):
  NAME_thr_min_steps     the least of the 12 threshold results (6 thresholds, up and down)
  NAME_thr_min_mv        the same in mV at the slicer input (x the blocks' thr_v_per_code)
  NAME_phase_up_steps, NAME_phase_down_steps, NAME_phase_min_steps, NAME_phase_min_ui (32 codes a UI)
  NAME_checks_failed     the case's failed checks
(the per-item up and down steps are in <out>/NAME/result.json, figures.margins_up_down); and for each
boost case (test boost_train) whose training ran to its figures: NAME_boost_code,
NAME_boost_score_0 .. _3, NAME_vote_bias, NAME_lock_word_clocks, NAME_sample_to_centre_before_codes and
NAME_sample_to_centre_after_codes (the model's noise-free phase margins at the chosen code, + late); and for each
eye monitor case whose scans finished, its readings (eye_figures below). The same
lines go to <out>/figures.txt; summary.json names each case's blocks file and its sha256, and its
simulator (with ICARUS_CASES' reason), the builds and their CPU seconds (builds_cpu_s).
Exit code: 0 when every case ran (passed or failed: a failing case is counted, not hidden);
non-zero when a tool is missing, a case crashed or wrote no result, or an input is missing.

The builds are made once a run, before any case: Icarus's in <out>/sim_build (only when a case
selected runs on it), Verilator's in <out>/logic_verilator/sim_build (tb/logic_build.py, its options
VERILATOR_ARGS with their reasons; its compile holds one core of the budget, make -j 1: 27.9 CPU s
in the run named below). --all-icarus runs every case on Icarus, as the bench ran before Verilator.

The two simulators give the same results: the whole bench on Icarus, every case (signoff sim run
build/dev/logic_icarus of 2026-12-23, commit faca36f, before the cases moved) and on the two builds
(signoff sim run build/dev/logic_mixed of 2026-12-24, commit 991c4f1) were compared by
tb/compare_logic.py: figures.txt line by line (95 lines, the cpu_s ones left out) and each of the
53 cases' result.json, its figures, its checks with their details, and its verdict: 0 differences.
The cases' CPU seconds (summary.json) 1621.0 against 479.8, and the Verilator build's 27.9
(builds_cpu_s); the signoff sim command's user + system 1661.0 s against 523.6 s (/usr/bin/time -v;
load average about 8.6 beside a CI run, against 3-4: the two Icarus cases took 29.4 and 24.3).
A register that Icarus would show as X reads 0 in Verilator: such an X would show only in the
Icarus cases, and --all-icarus runs the comparison again.

The cases are independent simulations of the run's builds (each its own folder, simulator process
and plant; each simulation in one core of the budget: tb/cocotb_run.py), so JOBS of them run at
once, each in a worker process of its own (its CPU seconds are its own children's); the results
are gathered and printed in CASES order, whatever order they end in. JOBS is 4 or the core budget's
cores if fewer (benches/cores.py budget: 2 on a two-core machine), or $LOGIC_JOBS (1 ... 8), or --jobs. Why: the bench's CPU seconds were about
800 on Icarus (32 cases, the largest, max_clk_2g, about 115), and run one after another they were
17 minutes of wall time in the fault that plants a slip in the logic, the longest of CI's four
faults (clean-clone CI run of 2bfe4a8 from 2026-12-22T15:00Z, its faults 1029 s).

Usage: .venv/bin/python tb/run_logic.py [--out DIR] [--blocks FILE] [--plant model|stub] [--only a,b] [--jobs N]
       [--all-icarus]
"""

import argparse
import concurrent.futures
import json
import multiprocessing
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

ROOT = pathlib.Path(__file__).resolve().parents[1]
from tb.cocotb_run import run_test  # noqa: E402
from tb.logic_build import RTL, BenchError, build, need_tool, runner_for  # noqa: E402,F401

DEFAULT_BLOCKS = ROOT / "tests" / "cases" / "blocks_example.json"
CORNERS = ("tt", "ss", "ff")
MEASURED_BLOCKS = {c: ROOT / "tests" / "cases" / f"blocks_{c}_measured.json" for c in CORNERS}
CODES_PER_UI = 32          # rotator: 256 codes a 1 ns reference period, 8 UI in it
JOBS_DEFAULT = 4           # cases at once (worker processes), in place of $LOGIC_JOBS or --jobs
JOBS_ENV = "LOGIC_JOBS"
JOBS_MAX = 8
# the cases' cocotb modules (tb/<module>.py), one a section of the bench, over one harness
# (tb/logic_harness.py); each case's test runs from the module that holds it (case_module)
CASE_MODULES = ("cases_core", "cases_faults", "cases_boost", "cases_lol", "cases_watch", "cases_eye")

# (run name, cocotb test, arguments). Every function of the logic has at least one case.
CASES = [
    ("deser_decode", "deser_decode", {}),
    ("registers", "registers", {}),
    ("prbs_gen_check", "prbs_gen_check", {}),
    ("band_search_low_end", "band_search", {"band_start": 0, "ppm": 100.0}),
    ("band_search_high_end", "band_search", {"band_start": 31, "ppm": -100.0}),
    ("slow_oscillator", "slow_oscillator", {"band_start": 0, "slow_fraction": 0.8}),
    ("offset_trim", "offset_trim", {"ppm": 100.0}),
    ("trim_fail", "trim_fail", {"ppm": 100.0, "bad_slicer": 5, "bad_offset_v": 0.35}),
    ("cdr_track_p100", "cdr_track_p100", {"ppm": 100.0, "track_words": 3000}),
    ("cdr_track_m100", "cdr_track_m100", {"ppm": -100.0, "track_words": 3000}),
    ("train_whole", "train_whole", {"ppm": 100.0, "band_start": 0, "check_words": 1000}),
    ("margin_scan", "margin_scan", {"ppm": -100.0}),
    ("margin_scan_tt", "margin_scan", {"ppm": -100.0}),
    ("margin_scan_ss", "margin_scan", {"ppm": -100.0}),
    ("margin_scan_ff", "margin_scan", {"ppm": -100.0}),
    ("reset_outputs", "reset_outputs", {}),
    # the cases of the logic safe from every start: each seen failing on the RTL of 8b4f863 (the docstrings of the cases' modules)
    ("slow_osc_band31", "slow_osc_band31", {"band_start": 31, "slow_fraction": 0.8}),
    ("slow_osc_band0", "slow_osc_band0", {"band_start": 0, "slow_fraction": 0.8}),
    ("ref_stopped", "ref_stopped", {"ppm": 100.0}),
    ("osc_stopped", "osc_stopped", {"ppm": 100.0}),
    ("cdr_no_lock", "cdr_no_lock", {"ppm": 2000.0}),
    ("dead_input", "dead_input", {"ppm": 100.0}),
    ("prbs_saturation", "prbs_saturation", {}),
    ("eye_closed", "eye_closed", {"ppm": 100.0, "post_cursor": 0.5}),
    ("max_clk_2g", "max_clk_2g", {}),
    # the loss-of-lock cases: each seen failing on the RTL of 5b65615 (the docstrings of the cases' modules)
    ("lol_pull_beyond_reach", "lol_pull_beyond_reach", {"ppm": 100.0, "short_pct": 3.0, "ramp_words": 2000,
                                                        "watch_words": 6000}),
    ("lol_ref_stopped", "lol_ref_stopped", {"ppm": 100.0}),
    ("lol_pull_followed", "lol_pull_followed", {"ppm": -100.0, "reach_fraction": 0.5, "ramp_words": 1000,
                                                "hold_words": 15800}),
    ("lol_small_beat", "lol_small_beat", {"ppm": 100.0, "short_pct": 0.1, "ramp_words": 2000}),
    # the boost cases: the boost search and the bias search on records with the four boost codes
    # (tests/cases/make_boost_cases.py): a short host channel, the bench channel, the longest
    ("boost_ch2db", "boost_train", {"name": "boost_ch2db", "ppm": 100.0, "expect_codes": [0, 1]}),
    ("boost_bench", "boost_train", {"name": "boost_bench", "ppm": -100.0, "expect_codes": [2, 3]}),
    ("boost_ch10db", "boost_train", {"name": "boost_ch10db", "ppm": 100.0, "expect_codes": [2, 3]}),
    # the link watch after DONE: each seen failing on the RTL of 806bed2 (the docstrings of the cases' modules)
    ("watch_stuck_mid0", "watch_stuck_thr", {"name": "watch_stuck_mid0", "ppm": 0.0, "slicer": 1, "code": 0}),
    ("watch_stuck_high128", "watch_stuck_thr", {"name": "watch_stuck_high128", "ppm": 0.0, "slicer": 2,
                                                "code": 128}),
    ("watch_beat", "watch_beat", {"ppm": 0.0, "tx_ppm": 0.0, "beat_ppm": 1500.0, "flag_bound": 528}),
    ("watch_freq_step", "watch_freq_step", {"ppm": 0.0, "tx_ppm": 100.0, "step_ppm": -100.0, "watch_words": 3000}),
    # the same change as a ramp over 2000 word clocks (no alarm; it passed on 806bed2 as well)
    ("watch_freq_ramp", "watch_freq_step", {"name": "watch_freq_ramp", "ppm": 0.0, "tx_ppm": 100.0, "step_ppm": -100.0,
                                           "ramp_words": 2000, "watch_words": 3000}),
    # the transmitter stepped beyond the specification within the CDR's reach: each seen failing on
    # the RTL of ad6d50f (the docstrings of the cases' modules)
    ("watch_step_p275", "watch_step_flag", {"name": "watch_step_p275", "ppm": 0.0, "tx_ppm": 0.0, "step_ppm": 275.0}),
    ("watch_step_m275", "watch_step_flag", {"name": "watch_step_m275", "ppm": 0.0, "tx_ppm": 0.0, "step_ppm": -275.0}),
    ("boost_equal_eyes", "boost_equal_eyes", {"ppm": 100.0, "seed": "equal_eyes_5"}),
    ("watchl_after_done", "watchl_after_done", {"ppm": 100.0, "read_words": 2600}),
    # the eye monitor (rtl/eye_monitor.sv) after DONE at each corner's measured blocks and on the longest
    # host channel (its record at boost code 2, fixed), and the noise rise on the example blocks
    ("eye_monitor_tt", "eye_monitor", {"name": "eye_monitor_tt", "ppm": 100.0}),
    ("eye_monitor_ss", "eye_monitor", {"name": "eye_monitor_ss", "ppm": -100.0}),
    ("eye_monitor_ff", "eye_monitor", {"name": "eye_monitor_ff", "ppm": 100.0}),
    ("eye_monitor_ch10db", "eye_monitor", {"name": "eye_monitor_ch10db", "ppm": -100.0}),
    ("eye_noise_rise", "eye_noise_rise", {"ppm": 100.0, "noise_mv": 30.0}),
    # the eye monitor's alarm against each eye's own reference: each fault seen failing on the RTL of
    # ad6d50f (the docstrings of the cases' modules); the quiet cases guard it on healthy links
    ("eye_drop_noise20", "eye_drop_alarm", {"name": "eye_drop_noise20", "ppm": 100.0, "noise_mv": 20.0}),
    ("eye_drop_noise30", "eye_drop_alarm", {"name": "eye_drop_noise30", "ppm": 100.0, "noise_mv": 30.0}),
    ("eye_valid_new_training", "eye_valid_new_training", {"ppm": 100.0}),
    ("eye_alarm_quiet_tt", "eye_alarm_quiet", {"name": "eye_alarm_quiet_tt", "ppm": 100.0, "scans": 3}),
    ("eye_alarm_quiet_ss", "eye_alarm_quiet", {"name": "eye_alarm_quiet_ss", "ppm": -100.0, "scans": 3}),
    ("eye_alarm_quiet_ff", "eye_alarm_quiet", {"name": "eye_alarm_quiet_ff", "ppm": 100.0, "scans": 3}),
    ("eye_alarm_quiet_ch10db", "eye_alarm_quiet", {"name": "eye_alarm_quiet_ch10db", "ppm": -100.0, "scans": 3}),
]
# The cases that run on Icarus, each with its reason: a case that needs four-state values. Verilator
# is a two-state simulator (every bit 0 or 1), so there a check for X or Z would pass on nothing;
# each of these cases refuses to run in it (tb/logic_harness.py need_four_state). Every other case
# runs on the run's one Verilator build. Read and left on Verilator: the is_resolvable reads of
# tb/bench.py (mon_code, a z only on an RTL without the eye monitor: run an older RTL with
# --all-icarus), cases_boost.py (train_seq's tph_q, a register without reset) and cases_watch.py
# (the CDR's integ_q): each guards a read, none is checked, and their cases' figures and checks are
# Icarus's (the comparison in the docstring above).
ICARUS_CASES = {
    "reset_outputs": "a case that needs four-state values: no output of rx_logic X or Z before, during "
                     "and after reset (figure reset_unknown_outputs)",
    "watchl_after_done": "a case that needs four-state values: WATCHL read defined (no X) and 0 at every "
                         "word clock from DONE, ALARM, THRW and SLIPPK defined",
}
VERILATOR_FOLDER = "logic_verilator"    # <out>/logic_verilator/sim_build: the run's Verilator build

# cases that run on their own blocks file in place of --blocks (model plant only)
CASE_BLOCKS = {f"margin_scan_{c}": MEASURED_BLOCKS[c] for c in CORNERS}
CASE_BLOCKS.update({f"boost_{ch}": ROOT / "tests" / "cases" / f"blocks_tt_boosts_{ch}.json" for ch in ("ch2db", "bench", "ch10db")})
CASE_BLOCKS["boost_equal_eyes"] = ROOT / "tests" / "cases" / "blocks_tt_boosts_bench.json"
CASE_BLOCKS.update({f"eye_monitor_{c}": MEASURED_BLOCKS[c] for c in CORNERS})
CASE_BLOCKS["eye_monitor_ch10db"] = ROOT / "tests" / "cases" / "blocks_tt_boosts_ch10db.json"
CASE_BLOCKS.update({f"eye_alarm_quiet_{c}": MEASURED_BLOCKS[c] for c in CORNERS})
CASE_BLOCKS["eye_alarm_quiet_ch10db"] = ROOT / "tests" / "cases" / "blocks_tt_boosts_ch10db.json"



def case_tests():
    """{cocotb test name: its module} over CASE_MODULES (read from their source: a cocotb test is an
    async def under @cocotb.test()); BenchError when a name is in two modules or a module is missing."""
    import ast  # noqa: PLC0415
    found = {}
    for module in CASE_MODULES:
        path = ROOT / "tb" / f"{module}.py"
        if not path.exists():
            raise BenchError(f"the cases' module {path} is missing")
        for node in ast.parse(path.read_text()).body:
            if isinstance(node, ast.AsyncFunctionDef) and any(
                    ast.unparse(d).startswith("cocotb.test") for d in node.decorator_list):
                if node.name in found:
                    raise BenchError(f"cocotb test {node.name} is in both {found[node.name]} and {module}")
                found[node.name] = module
    return found


def case_module(test):
    """The module of CASE_MODULES that holds cocotb test `test` (BenchError when none does)."""
    found = case_tests()
    if test not in found:
        raise BenchError(f"no module of {', '.join(CASE_MODULES)} holds cocotb test {test}")
    return found[test]


def sha256(path):
    import hashlib  # noqa: PLC0415
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest()


def git_state():
    """The commit the run is of and whether the tree differs from it (None when git cannot say)."""
    def git(*args):
        try:
            p = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
        except OSError:
            return None
        return p.stdout.strip() if p.returncode == 0 else None
    commit = git("rev-parse", "HEAD")
    status = git("status", "--porcelain", "--untracked-files=no")
    return {"commit": commit, "tree_dirty": None if status is None else bool(status)}


def margin_figures(name, record, blocks_path):
    """The printed figures of a margin scan case (a list of (name, value)), or None when its scan
    did not finish (no figure is printed for a scan that gave no result)."""
    done = [i for i in record["checks"] if i["check"] == "margin scan finished"]
    if len(done) != 1 or not done[0]["ok"]:
        return None
    got = record["figures"]["margins_up_down"]
    if len(got) != 7 or any(len(p) != 2 for p in got):
        raise BenchError(f"{name}: margins_up_down is not 7 (up, down) pairs: {got}")
    from model import blocks as model_blocks  # noqa: PLC0415
    v_per_code = model_blocks.load(blocks_path)["slicer"]["thr_v_per_code"]
    thr_min = min(min(p) for p in got[:6])
    up, down = got[6]
    return [(f"{name}_thr_min_steps", thr_min), (f"{name}_thr_min_mv", round(thr_min * v_per_code * 1e3, 3)),
            (f"{name}_phase_up_steps", up), (f"{name}_phase_down_steps", down),
            (f"{name}_phase_min_steps", min(up, down)),
            (f"{name}_phase_min_ui", round(min(up, down) / CODES_PER_UI, 5)),
            (f"{name}_checks_failed", sum(not i["ok"] for i in record["checks"]))]


def eye_figures(name, test, record):
    """The printed figures of an eye monitor case (a list of (name, value)), or None when its scans
    did not finish (no figure is printed for a scan that gave no reading). eye_monitor: NAME_eye0_codes
    .. NAME_eye2_codes (each eye's reading), NAME_eye_over_plant_min and _max (the readings over the
    plant's openings), NAME_prbs_errors (over the scan); eye_noise_rise: its readings before and after
    the rise, NAME_before_min_codes and NAME_after_max_codes, NAME_flag_codes (the threshold it set),
    NAME_flags_after (EYESTAT's three flags) and NAME_prbs_errors_after."""
    f = record["figures"]
    done = [i for i in record["checks"] if i["check"].startswith(("a whole scan", "after the rise: a fresh"))]
    if not done or not all(i["ok"] for i in done):
        return None
    if test == "eye_monitor":
        eyes, exp = f["eye_readings_codes"], f["eye_expected"]
        ratios = [e / x["opening_codes"] for e, x in zip(eyes, exp)]
        return [(f"{name}_eye{k}_codes", e) for k, e in enumerate(eyes)] + \
            [(f"{name}_eye_over_plant_min", round(min(ratios), 4)), (f"{name}_eye_over_plant_max", round(max(ratios), 4)),
             (f"{name}_prbs_errors", f["prbs_errors_over_scan"])]
    return [(f"{name}_before_min_codes", min(f["eye_readings_before_codes"])),
            (f"{name}_after_max_codes", max(f["eye_readings_after_codes"])),
            (f"{name}_flag_codes", f["flag_threshold_codes"]), (f"{name}_flags_after", f["eyestat_after"]["flags"]),
            (f"{name}_prbs_errors_after", f["prbs_errors_scan_after"])]


def lint(out):
    need_tool("verilator")
    cmd = ["verilator", "--lint-only", "-Wall", "--top-module", "rx_logic"] + [str(ROOT / "rtl" / f"{m}.sv") for m in RTL]
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    (out / "lint.log").write_text(p.stdout + p.stderr)
    warnings = len(re.findall(r"^%(Warning|Error)", p.stdout + p.stderr, flags=re.M))
    return p.returncode, warnings


def synth(out):
    need_tool("yosys")
    p = subprocess.run(["yosys", "-s", str(ROOT / "tb" / "synth_check.ys")], cwd=ROOT, capture_output=True, text=True)
    (out / "synth.log").write_text(p.stdout + p.stderr)
    cells = re.findall(r"^\s+(\d+)\s+cells\s*$", p.stdout, flags=re.M)
    if p.returncode == 0 and not cells:
        raise BenchError("yosys ran but printed no cell count (synth.log): unparsed")
    return p.returncode, int(cells[-1]) if cells else None


def simulator_of(name, all_icarus=False):
    """The simulator that runs case `name`: "icarus" for ICARUS_CASES (or every case with
    all_icarus), else "verilator"."""
    return "icarus" if all_icarus or name in ICARUS_CASES else "verilator"


def builds(out, simulators):
    """The run's builds, one a simulator of `simulators` (made once, before any case): {simulator:
    (runner, build folder)}. Icarus's in <out>/sim_build, Verilator's in <out>/logic_verilator/sim_build
    (tb/logic_build.py: its compile in one core of the budget, make -j 1)."""
    made = {}
    if "icarus" in simulators:
        made["icarus"] = (build(out, "icarus"), out / "sim_build")
    if "verilator" in simulators:
        folder = out / VERILATOR_FOLDER
        folder.mkdir(parents=True, exist_ok=True)
        build(folder, "verilator")
        made["verilator"] = (runner_for(folder / "sim_build"), folder / "sim_build")
    return made


def children_cpu_s():
    """CPU seconds (user + system) of this process's finished children so far."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run_case(built, out, name, test, args, plant, blocks, simulator):
    """One case in its own folder on `simulator`'s build (built: builds()); returns (passed, cpu_s,
    result record or None). A record that names another simulator than `simulator` is no result."""
    runner, build_dir = built[simulator]
    case_dir = out / name
    if case_dir.exists():
        shutil.rmtree(case_dir)
    case_dir.mkdir(parents=True)
    env = {"LOGIC_PLANT": plant, "LOGIC_OUT": str(case_dir), "LOGIC_ARGS": json.dumps(args)}
    if blocks:
        env["LOGIC_BLOCKS"] = str(blocks)
    xml = case_dir / "results.xml"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    module = case_module(test)
    # the package's name of the module (cocotb imports it by name: tb.<module>)
    run_test(runner, test_module=f"tb.{module}", hdl_toplevel="tb_top", test_filter=rf"^tb\.{module}\.{test}$",
             test_dir=case_dir, results_xml=str(xml), extra_env=env, log_file=case_dir / "sim.log",
             timescale=("1ps", "1ps"), build_dir=build_dir, hdl_toplevel_lang="verilog")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if not xml.exists():
        return None, cpu_s, None
    cases = ET.parse(xml).getroot().findall(".//testcase")
    if len(cases) != 1:
        return None, cpu_s, None
    failed = cases[0].find("failure") is not None or cases[0].find("error") is not None
    res_path = case_dir / "result.json"
    record = json.loads(res_path.read_text()) if res_path.exists() else None
    if record is None:
        return None, cpu_s, None
    ran = str(record.get("simulator") or "")
    if simulator not in ran.lower():           # "icarus" in "Icarus Verilog", "verilator" in "Verilator"
        print(f"run_logic: case {name}: its record names simulator {ran!r}, not {simulator}", file=sys.stderr)
        return None, cpu_s, None
    return (not failed) and record.get("passed", False), cpu_s, record


def jobs_at_once(given=None):
    """Cases at once: --jobs, else $LOGIC_JOBS, else JOBS_DEFAULT or the core budget's cores if fewer
    (more workers than cores would only wait for one); ValueError outside 1 ... JOBS_MAX."""
    from benches import cores  # noqa: PLC0415
    text = str(given) if given is not None else os.environ.get(JOBS_ENV, str(min(JOBS_DEFAULT, cores.budget())))
    try:
        jobs = int(text)
    except ValueError:
        raise ValueError(f"cases at once must be a whole number 1 ... {JOBS_MAX}, not {text!r}") from None
    if not 1 <= jobs <= JOBS_MAX:
        raise ValueError(f"cases at once must be 1 ... {JOBS_MAX}, not {jobs}")
    return jobs


_WORKER_BUILDS = None     # the run's builds (builds()), set in the parent before the workers fork


def _case_job(job):
    """One case in a worker process: run_case on the forked copy of the builds' runners."""
    return run_case(_WORKER_BUILDS, *job)


def run_cases(built, jobs, work):
    """run_case for each (out, name, test, args, plant, blocks, simulator) of work, jobs at a time;
    the results in work's order. A worker that dies is the case's crash (passed None), not a lost case."""
    global _WORKER_BUILDS
    if jobs == 1 or len(work) <= 1:
        return [run_case(built, *w) for w in work]
    _WORKER_BUILDS = built
    results = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=min(jobs, len(work)),
                                                mp_context=multiprocessing.get_context("fork")) as pool:
        futures = [pool.submit(_case_job, w) for w in work]
        for w, f in zip(work, futures):
            try:
                results.append(f.result())
            except Exception as e:      # noqa: BLE001  (a worker's crash is the case's, and is counted)
                print(f"run_logic: case {w[1]}: its worker failed: {e!r}", file=sys.stderr)
                results.append((None, 0.0, None))
    return results


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic"))
    ap.add_argument("--blocks", default=str(DEFAULT_BLOCKS))
    ap.add_argument("--plant", default="model", choices=["model", "stub"])
    ap.add_argument("--only", default="", help="comma-separated case names (default: all)")
    ap.add_argument("--jobs", type=int, default=None, help=f"cases at once (default ${JOBS_ENV} or {JOBS_DEFAULT})")
    ap.add_argument("--all-icarus", action="store_true",
                    help="every case on Icarus (the comparison with the default, where only ICARUS_CASES do)")
    ap.add_argument("--skip-static", action="store_true",
                    help="do not run the lint and synthesis checks (tests/test_logic_*.py only; signoff runs them)")
    a = ap.parse_args(argv)
    try:
        jobs = jobs_at_once(a.jobs)
    except ValueError as e:
        print(f"run_logic: {e}", file=sys.stderr)
        return 2
    out = pathlib.Path(a.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    crashed = []
    try:
        for tool in ("verilator", "yosys", "iverilog", "vvp"):
            need_tool(tool)
        if a.plant == "model":
            if not (ROOT / "model" / "plant.py").exists():
                raise BenchError("model/plant.py is missing: the cases check against the model and cannot run")
            if not pathlib.Path(a.blocks).exists():
                raise BenchError(f"blocks file {a.blocks} is missing")
            wanted = [n for n in a.only.split(",") if n] or [c[0] for c in CASES]
            missing = [str(CASE_BLOCKS[n]) for n in wanted if n in CASE_BLOCKS and not CASE_BLOCKS[n].exists()]
            if "max_clk_2g" in wanted:      # it trains on every corner's measured blocks too
                missing += [str(b) for b in MEASURED_BLOCKS.values() if not b.exists()]
            if missing:
                raise BenchError(f"blocks file missing: {', '.join(missing)}")
        t0 = time.time()
        started = time.strftime("%Y-%m-%dT%H:%M:%SZ", time.gmtime())
        tree = git_state()       # before the build: the sources the run is of
        if a.skip_static:
            lint_rc, lint_warnings, synth_rc, cells = 0, None, 0, None
        else:
            lint_rc, lint_warnings = lint(out)
            synth_rc, cells = synth(out)
        names = [n for n in a.only.split(",") if n]
        selected = [c for c in CASES if not names or c[0] in names]
        if names and len(selected) != len(names):
            print(f"run_logic: unknown case in --only {a.only}", file=sys.stderr)
            return 2
        simulators = {name: simulator_of(name, a.all_icarus) for name, _, _ in selected}
        cpu0 = children_cpu_s()
        built = builds(out, set(simulators.values()))
        build_cpu_s = children_cpu_s() - cpu0
    except (BenchError, RuntimeError) as e:
        print(f"run_logic: {e}", file=sys.stderr)
        return 2
    try:
        tests = case_tests()
    except BenchError as e:
        print(f"run_logic: {e}", file=sys.stderr)
        return 2
    unheld = sorted({test for _, test, _ in selected if test not in tests})
    if unheld:
        print(f"run_logic: no module of {', '.join(CASE_MODULES)} holds cocotb test(s) {', '.join(unheld)}",
              file=sys.stderr)
        return 2
    failures = 0 if (lint_rc == 0 and lint_warnings in (0, None)) else 1
    failures += 0 if synth_rc == 0 else 1
    slow_flagged = 0
    reset_unknown = None
    max_clk = None            # (hz, case, ratio to its bound) over every case's trainings
    timed = max_over_timed = None   # the clk_2g the flow times, and the largest ratio to it
    max_search = None         # the fastest clk_2g of the band search's windows over every case
    summary = []
    scan_lines = []
    work = [(out, name, test, args, a.plant,
             CASE_BLOCKS.get(name, pathlib.Path(a.blocks).resolve()) if a.plant == "model" else None,
             simulators[name])
            for name, test, args in selected]
    for (_, name, test, args, _, blocks, simulator), (passed, cpu_s, record) in zip(work, run_cases(built, jobs, work)):
        if passed is None:
            crashed.append(name)
            failures += 1
            status = "crashed"
        else:
            failures += 0 if passed else 1
            status = "pass" if passed else "FAIL"
        if name == "slow_oscillator" and record:
            slow_flagged = int(record["figures"].get("slow_oscillator_flagged", 0))
        if name == "reset_outputs" and record:
            reset_unknown = int(record["figures"].get("reset_unknown_outputs"))
        if record and "max_clk_2g_hz" in record["figures"]:
            f = record["figures"]
            if max_clk is None or f["max_clk_2g_hz"] > max_clk[0]:
                max_clk = (f["max_clk_2g_hz"], name, max_clk[2] if max_clk else 0.0)
            max_clk = (max_clk[0], max_clk[1], max(max_clk[2], f["max_clk_2g_over_bound"]))
            max_search = max(max_search or 0.0, f["max_clk_2g_search_hz"])
            timed = f["timed_clk_2g_hz"]
            max_over_timed = max(max_over_timed or 0.0, f["max_clk_2g_over_timed"])
        if test == "boost_train" and record and a.plant == "model":
            f = record["figures"]
            keys = ("boost_code", "vote_bias", "lock_word_clocks", "sample_to_centre_before_codes",
                    "sample_to_centre_after_codes")
            if all(k in f for k in keys + ("boost_scores",)):
                scan_lines += [(f"{name}_{k}", f[k]) for k in keys[:3]]
                scan_lines += [(f"{name}_boost_score_{k}", v) for k, v in enumerate(f["boost_scores"])]
                scan_lines += [(f"{name}_{k}", f[k]) for k in keys[3:]]
            else:
                print(f"run_logic: {name}: the training gave no boost figures (the case is counted by its checks)",
                      file=sys.stderr)
        if test == "margin_scan" and record and a.plant == "model":
            try:
                figs = margin_figures(name, record, blocks)
            except (BenchError, KeyError, TypeError, ValueError) as e:
                print(f"run_logic: {name}: unreadable margin scan result: {e}", file=sys.stderr)
                crashed.append(f"{name} (unreadable margin scan result)")
                figs = []
            if figs is None:      # its 'margin scan finished' check failed: counted in failures above
                print(f"run_logic: {name}: the scan did not finish, so no margin figures are printed "
                      f"(the case is counted as failed)", file=sys.stderr)
            else:
                scan_lines += figs
        if test in ("eye_monitor", "eye_noise_rise") and record and a.plant == "model":
            try:
                figs = eye_figures(name, test, record)
            except (KeyError, TypeError, ValueError, ZeroDivisionError) as e:
                print(f"run_logic: {name}: unreadable eye monitor result: {e!r}", file=sys.stderr)
                crashed.append(f"{name} (unreadable eye monitor result)")
                figs = []
            if figs is None:      # its scan did not finish: counted in failures above
                print(f"run_logic: {name}: the monitor's scan did not finish, so no eye figures are printed "
                      f"(the case is counted as failed)", file=sys.stderr)
            else:
                scan_lines += figs
        summary.append({"case": name, "status": status, "cpu_s": round(cpu_s, 2), "folder": str(out / name),
                        "simulator": simulator, "simulator_reason": ICARUS_CASES.get(name),
                        "blocks": None if blocks is None else str(pathlib.Path(blocks).resolve()),
                        "blocks_sha256": None if blocks is None else sha256(blocks)})
        print(f"case {name}: {status}, cpu_s = {cpu_s:.1f}", file=sys.stderr)
    (out / "summary.json").write_text(json.dumps({"cases": summary, "all_icarus": a.all_icarus,
                                                   "builds": {k: str(v[1]) for k, v in built.items()},
                                                   "builds_cpu_s": round(build_cpu_s, 2),
                                                   "lint_warnings": lint_warnings,
                                                   "synth_cells": cells, "wall_s": time.time() - t0, "jobs": jobs,
                                                   "max_clk_2g_case": None if max_clk is None else max_clk[1],
                                                   "date_utc": started, **tree}, indent=1))
    lines = [f"failures = {failures}", f"cases = {len(selected)}"]
    if any(n == "slow_oscillator" for n, _, _ in selected):
        lines.append(f"slow_oscillator_flagged = {slow_flagged}")
    if any(n == "reset_outputs" for n, _, _ in selected):
        if reset_unknown is None:
            crashed.append("reset_outputs (no figure)")
        else:
            lines.append(f"reset_unknown_outputs = {reset_unknown}")
    if max_clk is not None:
        lines += [f"max_clk_2g_ghz = {max_clk[0] * 1e-9:.4f}", f"max_clk_2g_over_bound = {max_clk[2]:.4f}",
                  f"max_clk_2g_search_ghz = {max_search * 1e-9:.4f}",
                  f"timed_clk_2g_ghz = {timed * 1e-9:.4f}", f"max_clk_2g_over_timed = {max_over_timed:.4f}"]
    elif any(n == "max_clk_2g" for n, _, _ in selected):
        crashed.append("max_clk_2g (no figure)")
    if not a.skip_static:
        lines.append(f"lint_warnings = {lint_warnings}")
        lines.append(f"synth_cells = {cells}")
    lines += [f"{k} = {v}" for k, v in scan_lines]
    lines += [f"cpu_s_{s['case']} = {s['cpu_s']}" for s in summary]
    for line in lines:
        print(line)
    (out / "figures.txt").write_text("\n".join(lines) + "\n")
    if crashed:
        print(f"run_logic: crashed or no result: {', '.join(crashed)}", file=sys.stderr)
        return 3
    return 0


if __name__ == "__main__":
    sys.exit(main())
