"""Tests of the logic bench (tb/run_logic.py) and of the RTL's reset (rtl/rx_logic.sv).

They call the runner as a command, as signoff does, so that its exit code and printed figures are
what is checked.
"""

import json
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUNNER = ROOT / "tb" / "run_logic.py"


def _run(args, env=None, tmp=None):
    return subprocess.run([sys.executable, str(RUNNER), *args], cwd=ROOT, capture_output=True, text=True,
                          env=env, timeout=600)


def _figures(stdout):
    out = {}
    for line in stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            out[name.strip()] = value.strip()
    return out


def _simulators(out):
    """{case: (the simulator summary.json names, the one its result.json names)} of a run."""
    cases = json.loads((pathlib.Path(out) / "summary.json").read_text())["cases"]
    return {c["case"]: (c["simulator"], json.loads((pathlib.Path(c["folder"]) / "result.json").read_text())["simulator"])
            for c in cases}


def test_reset_leaves_no_unknown_output(tmp_path):
    """Guards logic_reset_unknown_outputs: after rst_n every rx_logic output is 0 or defined in
    Icarus (a flop without reset, or an async reset that needs an edge it never gets, shows X).
    The case needs four-state values, so it runs on Icarus (run_logic.ICARUS_CASES), and its record
    says so."""
    p = _run(["--plant", "stub", "--skip-static", "--only", "reset_outputs", "--out", str(tmp_path)])
    fig = _figures(p.stdout)
    assert p.returncode == 0, p.stderr[-2000:]
    assert fig.get("reset_unknown_outputs") == "0", p.stdout
    assert fig.get("failures") == "0", p.stdout
    assert _simulators(tmp_path) == {"reset_outputs": ("icarus", "Icarus Verilog")}
    assert not (tmp_path / "logic_verilator").exists()      # no Verilator build for an Icarus case alone


def _path_without(tmp_path, missing):
    """An environment whose PATH holds the logic bench's tools (iverilog, verilator, yosys, vvp) but
    `missing`, each linked into tmp_path/bin."""
    bindir = tmp_path / "bin"
    bindir.mkdir()
    for tool in ("iverilog", "verilator", "yosys", "vvp"):
        path = shutil.which(tool)
        if path and tool != missing:
            (bindir / tool).symlink_to(path)
    return dict(os.environ, PATH=str(bindir))


def test_runner_refuses_without_icarus(tmp_path):
    """Guards 'a missing tool is a failure, not a pass': with iverilog off PATH the runner exits
    non-zero and prints no failures figure that signoff could read as a pass."""
    env = _path_without(tmp_path, "iverilog")
    p = _run(["--plant", "stub", "--only", "reset_outputs", "--out", str(tmp_path / "run")], env=env)
    assert p.returncode != 0
    assert "iverilog" in p.stderr
    assert "failures =" not in p.stdout


def test_runner_refuses_without_verilator(tmp_path):
    """The same for Verilator, the simulator of every case but the four-state ones: with verilator
    off PATH (and no lint to need it) the runner exits non-zero and prints no failures figure."""
    env = _path_without(tmp_path, "verilator")
    p = _run(["--plant", "stub", "--skip-static", "--only", "registers", "--out", str(tmp_path / "run")], env=env)
    assert p.returncode != 0
    assert "verilator" in p.stderr
    assert "failures =" not in p.stdout


def test_four_state_cases_stay_on_icarus(monkeypatch):
    """Guards the cases that need four-state values (run_logic.ICARUS_CASES, each with its reason):
    each is a case of CASES, its test refuses a two-state simulator (logic_harness.need_four_state,
    which raises in Verilator and outside a simulation, and passes in Icarus), no other case's test
    calls it, and simulator_of puts those cases on Icarus and every other on Verilator (or every
    case on Icarus with --all-icarus)."""
    import ast  # noqa: PLC0415
    import cocotb  # noqa: PLC0415
    import pytest  # noqa: PLC0415
    from tb import logic_harness, run_logic  # noqa: PLC0415
    tests = {n: t for n, t, _ in run_logic.CASES}
    assert set(run_logic.ICARUS_CASES) <= set(tests)
    assert all("four-state" in why for why in run_logic.ICARUS_CASES.values())
    calls = set()
    for module in run_logic.CASE_MODULES:
        for f in ast.parse((ROOT / "tb" / f"{module}.py").read_text()).body:
            if isinstance(f, ast.AsyncFunctionDef) and "need_four_state(" in ast.unparse(f):
                calls.add(f.name)
    assert calls == {tests[n] for n in run_logic.ICARUS_CASES}
    for name in tests:
        want = "icarus" if name in run_logic.ICARUS_CASES else "verilator"
        assert run_logic.simulator_of(name) == want and run_logic.simulator_of(name, all_icarus=True) == "icarus"
    for sim in ("Verilator", None):
        monkeypatch.setattr(cocotb, "SIM_NAME", sim, raising=False)
        with pytest.raises(RuntimeError, match="four-state"):
            logic_harness.need_four_state("reset_outputs")
    monkeypatch.setattr(cocotb, "SIM_NAME", "Icarus Verilog", raising=False)
    logic_harness.need_four_state("reset_outputs")


def test_a_record_of_another_simulator_is_no_result(tmp_path, monkeypatch):
    """Guards run_case against a case that ran on the other simulator than its own: a result.json
    that names Icarus for a Verilator case (or none) is the case's crash (passed None), not a pass."""
    from tb import run_logic  # noqa: PLC0415

    def fake_run(named):
        def run_test(runner, **kw):
            case = pathlib.Path(kw["test_dir"])
            pathlib.Path(kw["results_xml"]).write_text('<testsuites><testsuite><testcase name="t"/></testsuite></testsuites>')
            (case / "result.json").write_text(json.dumps({"passed": True, "figures": {}, "checks": [], "simulator": named}))
        return run_test
    built = {"verilator": (None, tmp_path / "build"), "icarus": (None, tmp_path / "build")}
    for named, simulator, passed in (("Icarus Verilog", "verilator", None), (None, "verilator", None),
                                     ("Verilator", "icarus", None), ("Verilator", "verilator", True),
                                     ("Icarus Verilog", "icarus", True)):
        monkeypatch.setattr(run_logic, "run_test", fake_run(named))
        got = run_logic.run_case(built, tmp_path, "registers", "registers", {}, "stub", None, simulator)
        assert got[0] is passed, (named, simulator, got)


def test_runner_refuses_a_missing_blocks_file(tmp_path):
    """Guards the model cases against running on nothing: a missing blocks file is a refusal
    (non-zero exit, no figures), never a skip."""
    p = _run(["--blocks", str(tmp_path / "none.json"), "--out", str(tmp_path / "run")])
    assert p.returncode != 0
    assert "failures =" not in p.stdout


def _sv_int(path, pattern):
    import re  # noqa: PLC0415
    text = (ROOT / "rtl" / path).read_text()
    found = re.findall(pattern, text)
    if len(found) != 1:
        raise ValueError(f"{path}: {len(found)} matches of {pattern!r}, not 1")
    return int(found[0])


def test_clamp_check_follows_cdr_vote():
    """Guards train_seq's beat check (the CDR's integral at its clamp refuses DONE): rx_logic gives
    train_seq its CdrIntegMaxLsb and instantiates cdr_vote with its default IntegMaxLsb, so the two
    must be one number; a clamp changed in cdr_vote.sv alone would leave the check at the old one."""
    cdr = _sv_int("cdr_vote.sv", r"parameter int IntegMaxLsb\s*=\s*(\d+)")
    top = _sv_int("rx_logic.sv", r"localparam int CdrIntegMaxLsb\s*=\s*(\d+)")
    assert cdr == top
    import re  # noqa: PLC0415
    assert not re.search(r"\.IntegMaxLsb\s*\(", (ROOT / "rtl" / "rx_logic.sv").read_text())   # cdr_vote at its default


def test_new_cases_name_the_old_rtl():
    """Guards the rule for the cases of the logic safe from every start: each of them was first run on the RTL of 8b4f863 and its
    docstring says what it saw there, with the run folder."""
    import ast  # noqa: PLC0415
    from tb import run_logic  # noqa: PLC0415
    docs = {f.name: ast.get_docstring(f) or "" for m in run_logic.CASE_MODULES
            for f in ast.parse((ROOT / "tb" / f"{m}.py").read_text()).body if isinstance(f, ast.AsyncFunctionDef)}
    new = ["slow_osc_band31", "slow_osc_band0", "ref_stopped", "osc_stopped", "cdr_no_lock", "dead_input",
           "prbs_saturation", "eye_closed", "max_clk_2g"]
    cases = {test for _, test, _ in run_logic.CASES}
    for name in new:
        assert name in cases, name
        assert "8b4f863" in docs[name] and "build/dev/" in docs[name], name


def test_issue21_cases_name_the_old_rtl():
    """Guards the rule for the loss-of-lock cases: each was first run on the RTL of 5b65615 and
    its docstring says what it saw there, with the run folder."""
    import ast  # noqa: PLC0415
    from tb import run_logic  # noqa: PLC0415
    docs = {f.name: ast.get_docstring(f) or "" for m in run_logic.CASE_MODULES
            for f in ast.parse((ROOT / "tb" / f"{m}.py").read_text()).body if isinstance(f, ast.AsyncFunctionDef)}
    cases = {test for _, test, _ in run_logic.CASES}
    for name in ["lol_pull_beyond_reach", "lol_ref_stopped", "lol_pull_followed", "lol_small_beat", "osc_stopped"]:
        assert name in cases, name
        assert "5b65615" in docs[name] and "build/dev/" in docs[name] and "RESULT_OLD" not in docs[name], name


def test_boost_default_code_is_one_number():
    """Guards the default boost code: rx_logic's bst_code from reset, train_seq's
    BoostCodeDefault (each start without CFG's override), the bench's BOOST_RECORD_CODE (the code of
    a record without boost codes) and the decks' BOOST_DEFAULT_CODE (benches/blocks/common.py, the
    code every block was measured at) must be one code, or a record measured at one code would be
    played at another."""
    import re  # noqa: PLC0415
    from tb import bench  # noqa: PLC0415
    seq = _sv_int("train_seq.sv", r"parameter int BoostCodeDefault\s*=\s*(\d+)")
    top = int(re.search(r"bst_q\s*<=\s*2'd(\d)", (ROOT / "rtl" / "rx_logic.sv").read_text()).group(1))
    common = int(re.search(r"^BOOST_DEFAULT_CODE\s*=\s*(\d+)", (ROOT / "benches" / "blocks" / "common.py").read_text(),
                           flags=re.M).group(1))
    assert seq == top == bench.BOOST_RECORD_CODE == common


def test_timed_clk_2g_reads_the_flow_constraints(tmp_path):
    """Guards the check that every training stays within the clk_2g the flow times (the PLL's pull-in
    after lf_hold's release reached 2.227 GHz while the flow timed 2 GHz): truth.timed_clk_2g_hz is
    1 / clk_2g_period of flow/constraint.sdc (ps), and a file without that one line, with two, or
    with a period that is not a positive number, raises instead of giving a figure."""
    import re  # noqa: PLC0415
    import pytest  # noqa: PLC0415
    from tb import truth  # noqa: PLC0415
    sdc = (ROOT / "flow" / "constraint.sdc").read_text()
    period_ps = float(re.search(r"^set clk_2g_period\s+(\S+)", sdc, flags=re.M).group(1))
    assert abs(truth.timed_clk_2g_hz() - 1e12 / period_ps) < 1.0
    assert period_ps <= 500.0                       # the locked row flow_fast_clock: at most 0.5 ns
    bad = {"none.sdc": "set ref_clk_period 1000.0\n", "two.sdc": "set clk_2g_period 440.0\nset clk_2g_period 500\n",
           "text.sdc": "set clk_2g_period fast\n", "zero.sdc": "set clk_2g_period 0\n"}
    for name, text in bad.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(ValueError):
            truth.timed_clk_2g_hz(tmp_path / name)
    with pytest.raises(ValueError):
        truth.timed_clk_2g_hz(tmp_path / "missing.sdc")


def test_cases_at_once_keep_their_order_and_figures(tmp_path):
    """Guards the runner's worker processes and its two simulators: with several cases at once (the
    default, Verilator but for the four-state reset case on Icarus) the figures are each case's own
    and printed in CASES order (the cpu_s lines name the cases in that order), and a run with one
    case at a time, every case on Icarus (--all-icarus), prints the same figures and the same
    records (tb/compare_logic.py: each case's figures and checks)."""
    only = "reset_outputs,registers,deser_decode"
    p2 = _run(["--plant", "stub", "--skip-static", "--only", only, "--jobs", "3", "--out", str(tmp_path / "j3")])
    p1 = _run(["--plant", "stub", "--skip-static", "--only", only, "--jobs", "1", "--all-icarus",
               "--out", str(tmp_path / "j1")])
    assert p2.returncode == 0 and p1.returncode == 0, p2.stderr[-2000:] + p1.stderr[-2000:]
    order = [line.split(" = ")[0] for line in p2.stdout.splitlines() if line.startswith("cpu_s_")]
    assert order == ["cpu_s_deser_decode", "cpu_s_registers", "cpu_s_reset_outputs"]   # CASES order
    same = [line for line in p2.stdout.splitlines() if not line.startswith("cpu_s_")]
    assert same == [line for line in p1.stdout.splitlines() if not line.startswith("cpu_s_")]
    assert _figures(p2.stdout).get("failures") == "0"
    assert _simulators(tmp_path / "j3") == {"deser_decode": ("verilator", "Verilator"),
                                            "registers": ("verilator", "Verilator"),
                                            "reset_outputs": ("icarus", "Icarus Verilog")}
    assert set(_simulators(tmp_path / "j1").values()) == {("icarus", "Icarus Verilog")}
    cmp = subprocess.run([sys.executable, str(ROOT / "tb" / "compare_logic.py"), str(tmp_path / "j1"), str(tmp_path / "j3")],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert cmp.returncode == 0 and "3 cases, 0 differences" in cmp.stdout, cmp.stdout + cmp.stderr


def test_compare_logic_finds_a_difference(tmp_path):
    """Guards tb/compare_logic.py: a figure line, a case's figure or a check's detail that differs
    is a difference (exit 1), cpu_s lines are not; a run folder without its files is exit 2."""
    from tb import compare_logic  # noqa: PLC0415

    def run(folder, line, fig, detail, cpu):
        d = tmp_path / folder
        (d / "c1").mkdir(parents=True)
        (d / "figures.txt").write_text(f"failures = 0\nx = {line}\ncpu_s_c1 = {cpu}\n")
        (d / "summary.json").write_text(json.dumps({"cases": [{"case": "c1"}]}))
        (d / "c1" / "result.json").write_text(json.dumps({"figures": {"f": fig}, "passed": True, "simulator": folder,
                                                          "checks": [{"check": "c", "ok": True, "got": detail}]}))
        return str(d)
    a = run("a", 1, 0.25, [1, 2], 10.0)
    assert compare_logic.main([a, run("b", 1, 0.25, [1, 2], 3.0)]) == 0
    assert compare_logic.compare(a, run("c", 2, 0.25, [1, 2], 10.0))[0] == ["figures.txt line 2: 'x = 1' != 'x = 2'"]
    assert compare_logic.compare(a, run("d", 1, 0.2500001, [1, 2], 10.0))[0] == ["c1.figures.f: 0.25 != 0.2500001"]
    assert len(compare_logic.compare(a, run("e", 1, 0.25, [1, 3], 10.0))[0]) == 1
    assert compare_logic.main([a, run("f", 1, 0.25, [1, 2, 3], 10.0)]) == 1
    (tmp_path / "g").mkdir()
    assert compare_logic.main([a, str(tmp_path / "g")]) == 2


def test_cases_at_once_refuses_a_bad_count(tmp_path):
    """Guards the job count: 0 or a count above the runner's most is a refusal, not a silent default."""
    for bad in ("0", "9"):
        p = _run(["--plant", "stub", "--skip-static", "--only", "registers", "--jobs", bad, "--out", str(tmp_path / bad)])
        assert p.returncode != 0 and "failures =" not in p.stdout
    env = dict(os.environ, LOGIC_JOBS="many")
    p = _run(["--plant", "stub", "--skip-static", "--only", "registers", "--out", str(tmp_path / "env")], env=env)
    assert p.returncode != 0 and "LOGIC_JOBS" not in p.stdout and "failures =" not in p.stdout


def test_a_second_run_into_the_same_folder(tmp_path):
    """Guards run_case's removal of a case's old folder (shutil.rmtree; an import once dropped as
    unused, docs/failures/run_logic-dropped-import.md): a second run into the folder of the first
    runs and prints the same figures."""
    args = ["--plant", "stub", "--skip-static", "--only", "registers,reset_outputs", "--jobs", "2", "--out", str(tmp_path)]
    first, second = _run(args), _run(args)
    assert first.returncode == 0 and second.returncode == 0, second.stderr[-2000:]
    strip = lambda p: [line for line in p.stdout.splitlines() if not line.startswith("cpu_s_")]  # noqa: E731
    assert strip(first) == strip(second) and _figures(second.stdout).get("failures") == "0"


def test_sdc_times_every_output_port():
    """Every output port of rx_logic (but word_clk, the port's clock copy) has a set_output_delay in
    flow/constraint.sdc, each way (-max and -min), named in the get_ports list it is given directly
    or through a variable (word_out, ctl_out). Guards the boost port: bst_code[*] was untimed at
    806bed2 (no output delay), so a slow path to the CTLE's boost switches went unreported."""
    import re  # noqa: PLC0415
    rtl = (ROOT / "rtl" / "rx_logic.sv").read_text()
    sdc = (ROOT / "flow" / "constraint.sdc").read_text()
    head = rtl.split("module rx_logic", 1)[1].split(");", 1)[0]
    outputs = re.findall(r"output\s+logic\s*(?:\[[^\]]*\])?\s*(\w+)", head)
    assert "bst_code" in outputs and "lol" in outputs, outputs
    sets = dict(re.findall(r"^set\s+(\w+)\s+\[get_ports\s+\{([^}]*)\}\]", sdc, flags=re.M))
    timed = {"-max": set(), "-min": set()}
    for line in sdc.splitlines():
        m = re.match(r"\s*set_output_delay\s.*?(-max|-min)\s.*?(?:\$(\w+)|\[get_ports\s+(?:\{([^}]*)\}|(\w+))\])\s*$",
                     line)
        if not m:
            continue
        names = sets.get(m.group(2), "") if m.group(2) else (m.group(3) or m.group(4))
        for port in names.split():
            timed[m.group(1)].add(port.replace("[*]", ""))
    for way, ports in timed.items():
        missing = [p for p in outputs if p != "word_clk" and p not in ports]
        assert not missing, f"outputs with no set_output_delay {way}: {missing}"


def test_link_watch_cases_name_the_old_rtl():
    """Guards the rule for the link watch's cases: each was first run on the RTL of 806bed2 and its
    docstring says what it saw there, with the run folder; each is in CASES."""
    import ast  # noqa: PLC0415
    from tb import run_logic  # noqa: PLC0415
    docs = {f.name: ast.get_docstring(f) or "" for m in run_logic.CASE_MODULES
            for f in ast.parse((ROOT / "tb" / f"{m}.py").read_text()).body if isinstance(f, ast.AsyncFunctionDef)}
    cases = {test for _, test, _ in run_logic.CASES}
    for name in ["watch_stuck_thr", "watch_beat", "watch_freq_step", "boost_equal_eyes", "watchl_after_done"]:
        assert name in cases, name
        assert "806bed2" in docs[name] and "build/dev/" in docs[name], name


def test_boost_choice_follows_the_tie_rule():
    """Guards the boost search's tie rule as the bench checks it (truth.boost_choice with
    train_seq's BoostWinSteps and BoostCodeDefault): the default code unless another scores more
    than the margin above the code kept so far, codes 0, 1, 3 in that order. The scores are the
    logic bench's: four equal eyes with noise (24, 25, 25, 26 chose code 3 under the strict > of
    806bed2), ch10db at tt (0, 10, 23, 25: code 2), the bench channel (1, 19, 25, 20: code 2), ch2db
    (31, 15, 6, 0: code 0) and bench lane's die mm07 at ff (0, 16, 18, 13: code 2, where the rule
    before 2026-12-25 kept code 1)."""
    from tb import truth  # noqa: PLC0415
    win = truth.boost_win_steps()
    default = truth.boost_default_code()
    assert win == _sv_int("train_seq.sv", r"parameter int BoostWinSteps\s*=\s*(\d+)")
    assert default == _sv_int("train_seq.sv", r"parameter int BoostCodeDefault\s*=\s*(\d+)") == 2
    assert truth.boost_choice([24, 25, 25, 26], win, default) == 2
    assert truth.boost_choice([0, 10, 23, 25], win, default) == 2
    assert truth.boost_choice([1, 19, 25, 20], win, default) == 2
    assert truth.boost_choice([31, 15, 6, 0], win, default) == 0
    assert truth.boost_choice([0, 16, 18, 13], win, default) == 2
    assert truth.boost_choice([10, 10 + win + 1, 10, 0], win, default) == 1
    assert truth.boost_choice([10, 10 + win, 10, 0], win, default) == 2
    assert truth.boost_choice([10 + win + 1, 10 + 2 * win + 2, 10, 0], win, default) == 1
    assert truth.boost_choice([0, 0, 0, 0], win, default) == 2


def test_cases_modules_hold_each_case_once():
    """The logic bench's cases live in one module a section (tb/run_logic.py CASE_MODULES, over the
    harness tb/logic_harness.py): every case's cocotb test is held by exactly one of them (case_tests
    refuses a name in two), and the training job that tb/train.py runs (test_module test_logic,
    test train_job) stays in tb/test_logic.py, which holds no case."""
    import ast  # noqa: PLC0415
    from tb import run_logic  # noqa: PLC0415
    held = run_logic.case_tests()
    for _, test, _ in run_logic.CASES:
        assert test in held, test
        assert run_logic.case_module(test) in run_logic.CASE_MODULES
    job = [f.name for f in ast.parse((ROOT / "tb" / "test_logic.py").read_text()).body
           if isinstance(f, ast.AsyncFunctionDef) and any(ast.unparse(d).startswith("cocotb.test") for d in f.decorator_list)]
    assert job == ["train_job"]
    assert 'test_module="tb.test_logic"' in (ROOT / "tb" / "train.py").read_text()
    assert r'test_filter=r"tb\.test_logic\.train_job$"' in (ROOT / "tb" / "train.py").read_text()


def test_link_watch_repair_cases_name_the_old_rtl():
    """Guards the rule for the link watch's repaired gaps: each fault case was first run on the RTL
    of ad6d50f and its test's docstring says what it saw there, with the run folder; each is in
    CASES. ALARM's eight bits: link_watch's alarm_o, rx_regs' alarm_i and the bench's A_EYE agree."""
    import ast  # noqa: PLC0415
    import re  # noqa: PLC0415
    from tb import run_logic  # noqa: PLC0415
    from tb import watch_faults  # noqa: PLC0415
    docs = {f.name: ast.get_docstring(f) or "" for m in run_logic.CASE_MODULES
            for f in ast.parse((ROOT / "tb" / f"{m}.py").read_text()).body if isinstance(f, ast.AsyncFunctionDef)}
    names = {n: t for n, t, _ in run_logic.CASES}
    for case, test in (("watch_step_p275", "watch_step_flag"), ("watch_step_m275", "watch_step_flag"),
                       ("eye_drop_noise20", "eye_drop_alarm"), ("eye_drop_noise30", "eye_drop_alarm"),
                       ("eye_valid_new_training", "eye_valid_new_training")):
        assert names[case] == test, case
        assert "ad6d50f" in docs[test] and "build/dev/" in docs[test] and "RESULT_OLD" not in docs[test], test
    for c in ("tt", "ss", "ff", "ch10db"):
        assert names[f"eye_alarm_quiet_{c}"] == "eye_alarm_quiet" and run_logic.CASE_BLOCKS[f"eye_alarm_quiet_{c}"].exists()
    lw = (ROOT / "rtl" / "link_watch.sv").read_text()
    regs = (ROOT / "rtl" / "rx_regs.sv").read_text()
    assert re.search(r"output logic \[7:0\]\s+alarm_o", lw) and re.search(r"input\s+wire\s+\[7:0\]\s+alarm_i", regs)
    assert watch_faults.A_EYE == 1 << 7


def test_short_logic_bench_runs_cases_of_the_logic_bench():
    """Guards bench logic_decode (signoff/shortreach_pam4_rx.toml, the aim of the planted fault
    pam4_decode_inner_gray_swapped): it is bench logic's own command with --only over cases of
    CASES, each once, and bench logic itself runs every case (no --only). A case renamed in CASES
    would make the short bench exit 2 and leave its row without a figure."""
    import tomllib  # noqa: PLC0415
    from tb import run_logic  # noqa: PLC0415
    config = tomllib.loads((ROOT / "signoff" / "shortreach_pam4_rx.toml").read_text())
    benches = {b["name"]: b for b in config["bench"]}
    whole, short = benches["logic"]["command"].split(), benches["logic_decode"]["command"].split()
    assert "--only" not in whole
    assert short[:len(whole)] == whole and short[len(whole)] == "--only" and len(short) == len(whole) + 2
    names = short[-1].split(",")
    assert names and len(set(names)) == len(names)
    assert set(names) <= {name for name, _, _ in run_logic.CASES}, names
    assert "no_corners" in benches["logic_decode"]
    rows = {r["name"]: r for r in config["spec"]}
    assert rows["logic_decode_failures"]["figure"] == "logic_decode.failures"
    assert rows["logic_decode_failures"]["max"] == 0


def test_a_case_subset_prints_its_own_counts(tmp_path):
    """Guards the figures of a run with --only (bench logic_decode's): failures and cases are printed
    and count the cases that ran, and no figure of a case left out is printed."""
    p = _run(["--plant", "stub", "--skip-static", "--only", "deser_decode", "--out", str(tmp_path)])
    assert p.returncode == 0, p.stderr[-2000:]
    fig = _figures(p.stdout)
    assert fig.get("failures") == "0" and fig.get("cases") == "1", p.stdout
    assert set(fig) == {"failures", "cases", "cpu_s_deser_decode"}, p.stdout
