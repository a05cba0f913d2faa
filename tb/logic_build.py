"""The logic's simulation build for cocotb on Icarus: the RTL list (RTL, rx_logic's modules in
rtl/) and build(out), the one Icarus build of rtl/ with tb/tb_top.sv that every simulation of the
logic runs on. Below both of its users: the logic bench (tb/run_logic.py, bench logic's command)
and the training on the model (tb/train.py, which benches model, lane and slicer_offset call), so
that no module imports a bench script.
"""

import pathlib
import shutil

ROOT = pathlib.Path(__file__).resolve().parents[1]

RTL = ["ref_monitor", "deser_1to4", "pam4_decode", "cdr_vote", "band_search", "offset_trim", "train_seq", "prbs7_gen",
       "popcount32", "prbs7_check", "margin_scan", "link_watch", "eye_monitor", "rx_regs", "rx_logic"]


class BenchError(Exception):
    """The bench cannot run (a missing tool or input): never a pass."""


def need_tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH: the logic bench cannot run without it")
    return path


def build(out):
    need_tool("iverilog")
    need_tool("vvp")
    from cocotb_tools.runner import get_runner  # noqa: PLC0415
    runner = get_runner("icarus")
    sources = [ROOT / "rtl" / f"{m}.sv" for m in RTL] + [ROOT / "tb" / "tb_top.sv"]
    runner.build(sources=sources, hdl_toplevel="tb_top", build_dir=out / "sim_build", timescale=("1ps", "1ps"),
                 always=True, log_file=out / "build.log")
    return runner
