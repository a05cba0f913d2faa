"""The logic's simulation build for cocotb: the RTL list (RTL, rx_logic's modules in rtl/) and
build(out), the one build of rtl/ with tb/tb_top.sv that every simulation of the logic runs on.
Below both of its users: the logic bench (tb/run_logic.py, bench logic's command) and the training
on the model (tb/train.py, which benches model, lane, slicer_offset and train call), so that no
module imports a bench script.

Two simulators build the same sources (SIMULATORS):
  icarus     the default, every user's from the first (bench lane, bench slicer_offset), and bench
             logic's cases that need four-state values (tb/run_logic.py ICARUS_CASES);
  verilator  benches model and train (tb/train.py's simulator and build_dir) and every other case of
             bench logic (tb/run_logic.py: its cases on the run's one build): one build a run, made
             once (about 27 CPU s) and shared by every training (or case) of the run, each then some
             four times cheaper than on Icarus (the simulator, not the plant, was the training's cost:
             the failure note "The trainings on Verilator: the first build started the logic
             unreset" holds the profile and the check that both simulators give the same record).
Verilator's options (VERILATOR_ARGS), each with its reason:
  --timing          tb_top plays clk_2g and ref_clk with # delays (the batch's half periods);
  --x-initial-edge  tb_top's registers start at a value and the harness drives rst_n low at t = 0:
                    an event-driven simulator (Icarus) sees that as rst_n's falling edge and resets
                    rx_logic asynchronously; without the option Verilator sees no edge, the logic
                    starts unreset (band 0, the fastest band) and the training's record differs
                    from Icarus's (that failure note's first build);
  -Wno-ZERODLY      tb_top's delays come from the batch at run time, so Verilator cannot prove them
                    non-zero; the harness checks each half period is 1 ps or more (tb/bench.py);
  -Wno-WIDTHEXPAND  tb_top's 64-bit reference accumulator adds the 32-bit half period, zero-extended
                    as meant (rx_logic itself is linted -Wall clean by bench logic and make lint).
The build's compiler runs in one core of the project's budget (benches/cores.py: make -j 1 inside
cores.held()); the simulation's own core is its caller's (tb/train.py).
"""

import hashlib
import json
import pathlib
import shutil

ROOT = pathlib.Path(__file__).resolve().parents[1]

RTL = ["ref_monitor", "deser_1to4", "pam4_decode", "cdr_vote", "band_search", "offset_trim", "train_seq", "prbs7_gen",
       "popcount32", "prbs7_check", "margin_scan", "link_watch", "eye_monitor", "rx_regs", "rx_logic"]
SIMULATORS = ("icarus", "verilator")
VERILATOR_ARGS = ["--timing", "--x-initial-edge", "-Wno-ZERODLY", "-Wno-WIDTHEXPAND"]
STAMP = "logic_build.json"        # a build folder's record: simulator, options and the sources' digest


class BenchError(Exception):
    """The bench cannot run (a missing tool or input): never a pass."""


def need_tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH: the logic bench cannot run without it")
    return path


def sources():
    return [ROOT / "rtl" / f"{m}.sv" for m in RTL] + [ROOT / "tb" / "tb_top.sv"]


def _stamp(simulator):
    digest = hashlib.sha256()
    for path in sources():
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return {"simulator": simulator, "args": VERILATOR_ARGS if simulator == "verilator" else [],
            "sources_sha256": digest.hexdigest()}


def build(out, simulator="icarus"):
    """Build the logic with tb_top in out/sim_build on `simulator` (SIMULATORS); returns the runner.
    A Verilator build writes out/sim_build/logic_build.json (STAMP), which runner_for reads."""
    if simulator not in SIMULATORS:
        raise ValueError(f"simulator {simulator!r} is not one of {SIMULATORS}")
    out = pathlib.Path(out)
    from cocotb_tools import runner as cocotb_runner  # noqa: PLC0415
    if simulator == "icarus":
        need_tool("iverilog")
        need_tool("vvp")
        runner = cocotb_runner.get_runner("icarus")
        runner.build(sources=sources(), hdl_toplevel="tb_top", build_dir=out / "sim_build", timescale=("1ps", "1ps"),
                     always=True, log_file=out / "build.log")
        return runner
    need_tool("verilator")
    from benches import cores  # noqa: PLC0415
    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = 1      # make -j 1: the build's one core of the budget
    runner = cocotb_runner.get_runner("verilator")
    build_dir = out / "sim_build"
    stamp = build_dir / STAMP
    if stamp.exists():
        stamp.unlink()
    with cores.held():
        runner.build(sources=sources(), hdl_toplevel="tb_top", build_dir=build_dir, timescale=("1ps", "1ps"),
                     build_args=VERILATOR_ARGS, always=True, log_file=out / "build.log")
    if not (build_dir / "tb_top").is_file():
        raise BenchError(f"the Verilator build made no {build_dir / 'tb_top'}; see {out / 'build.log'}")
    stamp.write_text(json.dumps(_stamp(simulator), indent=1) + "\n")
    return runner


def runner_for(build_dir):
    """A runner for the Verilator build already made in build_dir (build's out/sim_build), for a
    simulation that passes build_dir to runner.test. BenchError when build_dir holds no build, or
    one of other options or other sources than today's (a stale build is never run)."""
    build_dir = pathlib.Path(build_dir)
    stamp = build_dir / STAMP
    try:
        found = json.loads(stamp.read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"{build_dir} holds no logic build ({error!r})") from None
    if found != _stamp(found.get("simulator")) or found.get("simulator") != "verilator":
        raise BenchError(f"the logic build in {build_dir} is not of today's sources and options ({found})")
    from cocotb_tools.runner import get_runner  # noqa: PLC0415
    return get_runner("verilator")
