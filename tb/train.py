"""train_on_model: rx_logic's whole training (train_seq) on the model's plant, for the model and lane benches.

    from tb.train import train_on_model
    r = train_on_model("run/blocks.json", ppm=100.0, out_dir="run/logic_train")

runs one Icarus simulation (tb/test_logic.py, test train_job) of rx_logic closed around
model.plant.Plant(blocks, ppm, seed, slicer_offsets_v=...) and returns a dict:
  band_code, phase_code, thr_code (list of 8), vctl_v (plant.state at the end of training),
  max_clk_2g_hz (the fastest clk_2g the plant delivered from reset to the training's end),
  fail_bits (the sequencer's fail bits 0..10, FAIL[7:0] and FAIL2[2:0]),
  lock_word_clocks (word clocks from reset until the sequencer is done with the CDR locked and the
  thresholds settled; None when training failed), state ('done' or 'failed'), fail (the FAIL
  register), errors_after_lock (PRBS checker count over check_words word clocks after lock, or over
  the drift ramp), bits_checked_after_lock, phase_code_end, thr_code_end, vctl_v_end,
  zero_codes (offset_trim's 8 zero codes, the ZERO registers read at the very end), registers
  ({band_code, phase_code, thr_code, boost_code, boost_scores, vote_bias}: the BAND, PHASE, THR0..3,
  BOOST, SCORE01..23 and BIAS registers read through the register port at the lock, just before
  band_code ... and plant_state are sampled), plant_state,
  boost_search (whether the boost and bias searches ran: boost_search, or by default when the
  record holds the pulse at more than one boost code; else CFG's override fixed code 2, the
  training of a record before the boost search), boost_code (the port bst_code at the lock), boost_scores
  (the search's four scores, 0 without it), vote_bias (the CDR's vote bias, 0 without the search),
  trace (every trace_every word clocks: word, band, phase_code, thr_code, cal_en,
  lf_hold, train_state, vctl_v), cpu_s, run_dir.
drift: None, a leg {"words": N, "vdd_v": [from, to], "temp_c": [from, to]}, or a tour
  {"legs": [leg, ...], "hold_words": M}: the plant trains at the first leg's start conditions
  (from), then after lock (and M word clocks held there, 0 by default) its supply and temperature
  are ramped linearly over each leg's N word clocks in turn (plant.set_conditions), and the
  errors are counted over the hold and the legs. The record then also holds margin_trained_v (the
  plant's least sampling margin over the hold; None without one) and margin_min_v and
  margin_legs_v (over the legs, and each leg's), the plant's noiseless figures (model/plant.py,
  Margin): the bench's, never the logic's; and link_watch, the link watch read through the
  register port at the end of the hold and the legs, as the harness reads registers
  (tb/test_logic.py link_watch_reading: alarm, thrw, integ_peak, slip_peak from ALARM, THRW,
  INTEGPK, SLIPPK; state, done and lol from STATUS; quiet_words, the word clocks of the hold and
  legs from their first in which STATUS read DONE with no margin scan, and windows, quiet_words
  over link_watch's 256-word window: the windows judged), which bench model's family trainings print.
offsets_v: the plant's 8 slicer offsets (V); None gives the fixed-seed 10 mV sigma set of the bench
  (tb/truth.py seeded_offsets_v).
simulator: the logic's simulator, "icarus" (the default) or "verilator" (tb/logic_build.py SIMULATORS;
  the same record, some four times cheaper a training); build_dir: a Verilator build made before
  (logic_build.build(folder, "verilator"): folder/sim_build), which the run then uses instead of
  building its own, so that the trainings of one bench run share one build. The record says which
  simulator ran it (simulator).
There is no start to give: the band search always starts at the slowest band, 31 (rtl/band_search.sv).
Raises ValueError on bad input; RuntimeError when the simulation crashes or writes no result.
"""

import json
import math
import os
import pathlib
import resource
import shutil

ROOT = pathlib.Path(__file__).resolve().parents[1]
from benches import cores  # noqa: E402


def legs_of(drift):
    """The legs of a drift argument: a tour's "legs", or the one leg it is (ValueError otherwise)."""
    if isinstance(drift, dict) and "legs" in drift:
        unknown = set(drift) - {"legs", "hold_words"}
        if unknown or not isinstance(drift["legs"], (list, tuple)) or not drift["legs"]:
            raise ValueError(f"a drift tour is {{'legs': [leg, ...], 'hold_words': M}}, not {drift!r}")
        hold = drift.get("hold_words", 0)
        if isinstance(hold, bool) or not isinstance(hold, int) or hold < 0:
            raise ValueError(f"drift hold_words must be a whole number of word clocks, not {hold!r}")
        return list(drift["legs"])
    if not isinstance(drift, dict):
        raise ValueError(f"drift must be a leg or a tour (a dict), not {drift!r}")
    return [drift]


def train_on_model(blocks_json_path, ppm, out_dir, drift=None, max_word_clocks=100000,
                   check_words=1000, seed="model_default", offsets_v=None, trace_every=64, boost_search=None,
                   simulator="icarus", build_dir=None):
    """Whole training of rx_logic on model.plant; see the module docstring."""
    blocks_json_path = pathlib.Path(blocks_json_path)
    if not blocks_json_path.is_file():
        raise ValueError(f"blocks file {blocks_json_path} does not exist")
    if not isinstance(ppm, (int, float)) or not math.isfinite(ppm) or abs(ppm) > 1000:
        raise ValueError(f"ppm must be a finite number within +-1000, not {ppm!r}")
    if isinstance(max_word_clocks, bool) or not isinstance(max_word_clocks, int) or max_word_clocks < 100:
        raise ValueError(f"max_word_clocks must be an integer of at least 100, not {max_word_clocks!r}")
    if drift is not None:
        for leg in legs_of(drift):
            if not isinstance(leg, dict) or "words" not in leg or int(leg["words"]) <= 0:
                raise ValueError(f"a drift leg must be a dict with a positive 'words' (and 'vdd_v'/'temp_c' pairs), not {leg!r}")
            for key in ("vdd_v", "temp_c"):
                if key in leg and (not isinstance(leg[key], (list, tuple)) or len(leg[key]) != 2):
                    raise ValueError(f"drift leg [{key!r}] must be [from, to], not {leg[key]!r}")
            unknown = set(leg) - {"words", "vdd_v", "temp_c"}
            if unknown:
                raise ValueError(f"drift leg has unknown keys {sorted(unknown)}")
    if offsets_v is not None and len(offsets_v) != 8:
        raise ValueError(f"offsets_v must hold 8 offsets (V), not {len(offsets_v)}")
    if not (ROOT / "model" / "plant.py").exists():
        raise RuntimeError("model/plant.py is missing: train_on_model runs on the model's plant")
    from tb import logic_build  # noqa: PLC0415

    out = pathlib.Path(out_dir).resolve()
    out.mkdir(parents=True, exist_ok=True)
    if build_dir is None:
        runner = logic_build.build(out, simulator=simulator)
        built = {}
    else:
        if simulator != "verilator":
            raise ValueError(f"build_dir serves a Verilator build (logic_build.runner_for), not {simulator!r}")
        runner = logic_build.runner_for(build_dir)
        built = {"build_dir": str(pathlib.Path(build_dir).resolve()), "hdl_toplevel_lang": "verilog"}
    args = {"ppm": float(ppm), "max_word_clocks": max_word_clocks,
            "check_words": check_words, "seed": seed, "trace_every": trace_every, "drift": drift,
            "offsets_v": offsets_v, "boost_search": None if boost_search is None else bool(boost_search)}
    job = out / "train_job"
    if job.exists():
        shutil.rmtree(job)
    job.mkdir()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    env = {"LOGIC_PLANT": "model", "LOGIC_OUT": str(job), "LOGIC_ARGS": json.dumps(args),
           "LOGIC_BLOCKS": str(blocks_json_path.resolve())}
    saved = os.environ.pop("PYTEST_CURRENT_TEST", None)
    try:
        with cores.held(long=True) as held:      # the simulator in one core of the budget, a long hold (benches/cores.py)
            runner.test(test_module="tb.test_logic", hdl_toplevel="tb_top", test_filter=r"tb\.test_logic\.train_job$",
                        test_dir=job, results_xml=str(job / "results.xml"), extra_env=dict(env, **held),
                        log_file=job / "sim.log", timescale=("1ps", "1ps"), **built)
    except SystemExit as e:
        raise RuntimeError(f"the training simulation failed (exit {e.code}); see {job / 'sim.log'}") from None
    finally:
        if saved is not None:
            os.environ["PYTEST_CURRENT_TEST"] = saved
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    path = job / "train.json"
    if not path.exists():
        raise RuntimeError(f"the training simulation wrote no {path}; see {job / 'sim.log'}")
    record = json.loads(path.read_text())
    record["cpu_s"] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    record["run_dir"] = str(job)
    record["simulator"] = simulator
    return record


def plot_trace(record, path):
    """Band, phase code and thresholds against word clocks (matplotlib, PNG at path)."""
    import matplotlib  # noqa: PLC0415
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt  # noqa: PLC0415
    tr = record["trace"]
    if not tr:
        raise ValueError("the record holds no trace")
    w = [t["word"] for t in tr]
    boost = "bst_code" in tr[0]        # the CTLE's boost code, in records that hold it
    fig, ax = plt.subplots(4 if boost else 3, 1, figsize=(8, 8.5 if boost else 7), sharex=True)
    ax[0].step(w, [t["band"] for t in tr], where="post")
    ax[0].set_ylabel("band_code")
    ax[1].plot(w, [t["phase_code"] for t in tr], ".", ms=2)
    ax[1].set_ylabel("phase_code")
    for k in range(8):
        ax[2].plot(w, [t["thr_code"][k] for t in tr], label=f"thr {k}")
    ax[2].set_ylabel("thr_code")
    ax[2].legend(ncol=4, fontsize=7)
    if boost:
        ax[3].step(w, [t["bst_code"] for t in tr], where="post", label="bst_code (the CTLE's boost)")
        ax[3].step(w, [t["train_state"] for t in tr], where="post", color="0.6", lw=0.8, label="train_seq state")
        ax[3].set_ylabel("code / state")
        ax[3].legend(fontsize=7)
    ax[-1].set_xlabel("word clocks from reset")
    fig.suptitle(f"rx_logic training on the model ({record.get('run_dir', '')})", fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
