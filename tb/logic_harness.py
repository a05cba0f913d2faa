"""The shared harness of the logic bench's cases (tb/cases_*.py, one module a section of the bench;
tb/run_logic.py runs each case as its own simulation) and of the training job (tb/test_logic.py):
the environment, the checks and their record, the plant, the training and the link watch's readings.

Environment (set by tb/run_logic.py or tb/train.py):
  LOGIC_PLANT   'model' (model/plant.py: every case that checks against the model) or 'stub'
                (tb/plant_stub.py: the RTL's own unit tests only)
  LOGIC_BLOCKS  blocks.json for the plant (model kind)
  LOGIC_OUT     folder for the case's result.json
  LOGIC_ARGS    JSON of case arguments (ppm, band_start, ...)
Each case writes result.json (figures and checks, and the simulator that ran it: simulator_name)
and fails (assert) when a check fails. A case that checks for X or Z calls need_four_state first:
it refuses to run in a two-state simulator (Verilator), where its check would pass on nothing.
Every training a case runs (train() below) records the fastest clk_2g the plant delivered from
reset to the training's end, and the case gets three checks: the band search's windows (lf_hold high)
stay within one band step of 2 x ref (truth.clk_2g_search_bound_hz), the whole training within
the ring's spread at the band found, the PLL's reach there (truth.clk_2g_bound_hz), and the whole
training within the clk_2g that the flow times (truth.timed_clk_2g_hz: flow/constraint.sdc); its figures
max_clk_2g_hz and max_clk_2g_search_hz are the largest of them (tb/run_logic.py prints the largest
over the cases, max_clk_2g_ghz and max_clk_2g_search_ghz).

"From band 0": the CFG register's bits [4:0] once gave the band search's start code; the bench
still writes its band_start there (ARGS band_start) before a training. The RTL now ignores the
write (reserved bits) and always starts at the slowest band, 31, so "from band 0" is that request
of the old low-end start; on the RTL of 8b4f863 it started the search at band 0.
"""

import json
import os
import pathlib

import cocotb

from tb import bench  # noqa: E402
from tb.bench import Harness  # noqa: E402
from tb import truth  # noqa: E402
from tb import watch_faults as wf  # noqa: E402

OUT = pathlib.Path(os.environ.get("LOGIC_OUT", "."))
ARGS = json.loads(os.environ.get("LOGIC_ARGS", "{}"))
PLANT_KIND = os.environ.get("LOGIC_PLANT", "model")
CODES_PER_UI = 32.0          # 256 codes a 1 ns reference period, 8 UI in it
TRAINED = []                 # every training of this case: the fastest clk_2g from reset and its bound


class Checks:
    """Collects named checks; the case fails at the end when one failed (all are reported)."""

    def __init__(self, name):
        self.name = name
        self.items = []
        self.figures = {}

    def check(self, what, ok, **detail):
        self.items.append({"check": what, "ok": bool(ok), **detail})
        return ok

    def finish(self, extra=None):
        if TRAINED:
            worst = max(TRAINED, key=lambda t: t["max_clk_2g_hz"] / t["bound_hz"])
            self.figures["max_clk_2g_hz"] = max(t["max_clk_2g_hz"] for t in TRAINED)
            self.figures["max_clk_2g_over_bound"] = worst["max_clk_2g_hz"] / worst["bound_hz"]
            self.figures["trainings_clk_2g"] = TRAINED
            self.figures["max_clk_2g_search_hz"] = max(t["max_clk_2g_search_hz"] for t in TRAINED)
            self.check("the band search's windows (lf_hold high) never faster than 2 x ref plus one band step at "
                       "the band found", all(t["max_clk_2g_search_hz"] <= t["search_bound_hz"] for t in TRAINED),
                       trainings=[(t["max_clk_2g_search_hz"], t["search_bound_hz"]) for t in TRAINED])
            self.check("the fastest clk_2g from reset to each training's end within the ring's spread at the band "
                       "found (its rate at the top of the control range, the PLL's reach)",
                       all(t["max_clk_2g_hz"] <= t["bound_hz"] for t in TRAINED), worst=worst)
            timed_hz = truth.timed_clk_2g_hz()
            self.figures["timed_clk_2g_hz"] = timed_hz
            self.figures["max_clk_2g_over_timed"] = self.figures["max_clk_2g_hz"] / timed_hz
            self.check("the fastest clk_2g from reset to each training's end within the clk_2g the flow times "
                       "(1 / clk_2g_period of flow/constraint.sdc)",
                       all(t["max_clk_2g_hz"] <= timed_hz for t in TRAINED), timed_hz=timed_hz,
                       fastest_hz=self.figures["max_clk_2g_hz"])
        record = {"case": self.name, "plant": PLANT_KIND, "args": ARGS, "simulator": simulator_name(),
                  "simulator_version": getattr(cocotb, "SIM_VERSION", None), "figures": self.figures, "checks": self.items,
                  "passed": all(i["ok"] for i in self.items) and bool(self.items)}
        if extra:
            record.update(extra)
        bench.write_json(OUT / "result.json", record)
        failed = [i for i in self.items if not i["ok"]]
        assert self.items, "no check ran"
        assert not failed, "failed checks: " + "; ".join(f"{i['check']} {i}" for i in failed)


def simulator_name():
    """The simulator this case runs in, as it names itself to cocotb (cocotb.SIM_NAME: "Icarus
    Verilog", "Verilator"); None outside a simulation."""
    return getattr(cocotb, "SIM_NAME", None)


def need_four_state(case):
    """Refuse (RuntimeError, the case's crash: no result.json) unless the case runs in Icarus, a
    four-state simulator: a case that checks for X or Z would pass on nothing in a two-state one
    (Verilator holds 0 or 1 in every bit), so it never runs there (tb/run_logic.py ICARUS_CASES)."""
    name = simulator_name() or ""
    if "icarus" not in name.lower():
        raise RuntimeError(f"{case} checks for X or Z and needs a four-state simulator (Icarus), not {name!r}")


def plant_for(case_args, offsets_v=None, ring_scale=None, blocks_path=None):
    """The plant of a case: blocks from LOGIC_BLOCKS (model; or blocks_path) or the stub's own; the
    model's plant gets the seeded slicer offsets (10 mV sigma, truth.seeded_offsets_v) unless
    offsets_v is given; case_args post_cursor adds a post-cursor to the pulse (truth.post_cursor_blocks)."""
    ppm = case_args.get("ppm", 100.0)
    seed = case_args.get("seed", "model_default")
    blocks = truth.blocks_for(PLANT_KIND, blocks_path or os.environ.get("LOGIC_BLOCKS"))
    if case_args.get("post_cursor"):
        blocks = truth.post_cursor_blocks(blocks, case_args["post_cursor"])
    if ring_scale == "slow":
        ring_scale = truth.slow_ring_scale(blocks, case_args.get("slow_fraction", 0.8))
    kw = truth.plant_kwargs(PLANT_KIND, blocks, offsets_v=offsets_v, ring_scale=ring_scale)
    return bench.make_plant(PLANT_KIND, blocks, ppm, seed, **kw), blocks, ppm


async def start(dut, plant, ppm, trace_every=0):
    h = Harness(dut, plant, ppm, trace_every=trace_every)
    await h.setup()
    await h.reset()
    return h


FIX_BOOST = bench.CFG_BOOST_FIX | (bench.BOOST_RECORD_CODE << bench.CFG_BOOST_SHIFT)


async def train(h, band_start, max_words, stop_states=(bench.S_DONE, bench.S_FAILED), need_lock=True,
                blocks=None, boost_search=False, cfg=0):
    """Start training (band_start written to CFG[4:0], the old start field: see the module's
    docstring; cfg's other bits beside it); run until the state is in stop_states (and, at DONE,
    locked). Without boost_search, CFG's override fixes the boost at BOOST_RECORD_CODE (2) and skips
    the boost and bias searches: the training of every case before those searches, cycle for
    cycle. With blocks given, the fastest clk_2g since reset and its bound at the band found are
    recorded in TRAINED."""
    await h.write(bench.REG_CFG, (band_start & 0x1F) | cfg | (0 if boost_search else FIX_BOOST))
    await h.write(bench.REG_CTRL, bench.CTRL_TRAIN)
    w0 = h.words

    def until(hh):
        st = bench.status_fields(hh.status)
        if st["state"] in stop_states and hh.words - w0 > 4:
            if st["state"] == bench.S_DONE and need_lock:
                return bool(st["locked"])
            return True
        return False
    await h.run(max_words, until=until)
    st = bench.status_fields(h.status)
    if blocks is not None:
        record_training(h, blocks, st, band_start)
    return st, h.words - w0


def record_training(h, blocks, st, band_start):
    """TRAINED gets this training's fastest clk_2g since reset and its bound (truth.clk_2g_bound_hz):
    the band found is the band code at the end unless the band search found none."""
    band = None if (st["state"] == bench.S_FAILED and (st["band_no_rate"] or st["band_busy"])) else h.ctl[1]
    plant = getattr(h.plant, "plant", h.plant)
    TRAINED.append({"max_clk_2g_hz": h.max_clk_2g_hz, "bound_hz": truth.clk_2g_bound_hz(plant, blocks, band),
                    "max_at": h.max_clk_2g_at, "max_clk_2g_search_hz": h.max_clk_2g_hold_hz,
                    "search_bound_hz": truth.clk_2g_search_bound_hz(plant, blocks, band),
                    "band": band, "state": bench.STATE_NAMES[st["state"]], "ppm": h.ppm,
                    "band_start_written": band_start})


def _signed(value, bits):
    v = int(value)
    return v - (1 << bits) if v >= 1 << (bits - 1) else v


async def _link_quiet(c, h):
    """The link watch on a healthy link after DONE (the case's own record: a host channel, a corner):
    two of its windows run (after any margin scan: the windows pause while it runs), then ALARM
    must read 0 and DONE hold; the largest slips and |integral| of a window are the figures."""
    await h.run(2 * wf.WINDOW_WORDS + 32)
    regs = await _link_registers(h)
    st = bench.status_fields(h.status)
    c.figures["link_watch_quiet"] = regs
    c.check("the link watch raises nothing on the healthy link (ALARM 0, still DONE) over two windows",
            regs["alarm"] == 0 and st["state"] == bench.S_DONE, state=st["state"], **regs)


async def _link_registers(h):
    fail, _ = await h.read_fail()
    return {"alarm": await h.read(wf.REG_ALARM), "thrw": await h.read(wf.REG_THRW),
            "integ_peak": await h.read(wf.REG_INTEGPK), "slip_peak": await h.read(wf.REG_SLIPPK), "loss": await h.read(bench.REG_LOSS),
            "fail_bits": fail, "prbs_errors": await h.read(bench.REG_PRBS)}
