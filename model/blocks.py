"""The model's input record blocks.json: loading and checking (docs/model-interface.md).

Every key of docs/model-interface.md is required. A missing key, a value that is no number, a
list of the wrong length or shape, or a non-positive value where only a positive one makes sense
raises ValueError naming the key (`front_end.pulse_v`, `ring.f_hz[3]`). Extra keys (such as
"generated_by" or "source") are allowed and ignored.

One exception, declared in the record: a record whose "omitted" lists a block of OMITTABLE holds
no such block, and is checked without it (bench lane measures no PLL step: no lane row reads it).
A model function that needs an omitted block raises ValueError naming it
(needs(blocks, name)); a block both listed and present is refused, so that no record says two
things.
"""

import json
import math
import pathlib

import numpy as np

# kind of each required key: "num" any finite number, "pos" > 0, "nonneg" >= 0, "str", "int" (> 0),
# "code" (an integer >= 0), "vec" a list of finite numbers, "ivec" a list of integers, "range" [low, high] with low < high.
SCHEMA = {
    "corner": "str",
    "vdd_v": "pos",
    "temp_c": "num",
    "cwire_f": "nonneg",
    "ui_s": "pos",
    "front_end": {
        "dt_s": "pos", "t0_s": "num", "pulse_v": "vec", "dc_v": "num", "cm_v": "num",
        "noise_vrms": "nonneg", "fit_rms_v": "nonneg",
    },
    "slicer": {"thr_v_per_code": "pos", "thr_offset_v": "num", "aperture_s": "num", "clk_to_q_s": "nonneg"},
    "ring": {
        "bands": "int", "vctl_v": "vec", "f_hz": "matrix", "vctl_range_v": "range",
        "df_dvdd_hz_per_v": "num", "df_dtemp_hz_per_c": "num",
    },
    "rotator": {"codes": "ivec", "ref_after_c0_s": "vec", "icp_a_per_s": "pos"},
    "loop_filter": {"r1_ohm": "pos", "c1_f": "pos", "c2_f": "pos", "preset_v": "pos"},
    "pll_step": {"step_s": "num", "t_s": "vec", "phase_error_s": "vec", "overshoot_s": "nonneg", "settle_s": "nonneg"},
}

# The optional drift record (bench model only: benches/blocks/drift.py): the box and the corners
# measured at the record's process corner; each point's kinds below. Checked when present.
DRIFT_POINT = {
    "vdd_v": "pos", "temp_c": "num",
    "front_end": {"pulse_v": "vec", "dc_v": "num", "cm_v": "num"},
    "slicer": {"thr_v_per_code": "pos", "thr_offset_v": "num"},
    "icp_a_per_s": "pos", "ring_df_hz": "num",
}

# The optional boost records of the front end (benches/blocks/front_end.py): the pulse at each
# code of the CTLE's boost on the record's host channel, beside the top-level pulse (which is the one
# at front_end.boost_code). Checked when present; dt_s, cm_v and noise_vrms are the top level's.
BOOST_RECORD = {"boost_code": "code", "t0_s": "num", "pulse_v": "vec", "dc_v": "num", "fit_rms_v": "nonneg",
                "compress_per_v2": "num"}
BOOST_CODES = 4            # the CTLE's boost codes 0..3 (circuits/ctle.sp, ports bst0 bst1)

# The budget's measured keys (model/budget.py; bench model's block measurements write them): optional,
# each checked when present. A record without them gets the budget's assumptions in their place,
# named as assumed; bench model's figures refuse such a record (budget require_measured).
BUDGET_KEYS = {
    "front_end": {"tail_v": "vec", "fit_peak_v": "nonneg"},
    "slicer": {"noise_vrms": "nonneg", "noise_fit_vrms": "nonneg", "noise_fit_se_vrms": "nonneg",
               "noise_dac_vrms": "nonneg", "noise_dac_v2_per_hz": "nonneg", "noise_decisions": "int",
               "noise_half_fraction": "nonneg"},
    "ring": {"jitter": {"kappa2_s": "nonneg", "sigma_period_s": "nonneg", "period_s": "pos", "noise_a2_per_hz": "nonneg"}},
    "pll_step": {"vctl_ripple_vpp": "nonneg", "vctl_ripple_hz": "pos", "vctl_ripple_vs_pp": "nonneg"},
    # bench model's 256-code law (benches/blocks/rotator.py measure_rotator_law, bench rotator's deck
    # and figures): the budget's rotator INL and DNL; bench lane's record holds none
    "rotator": {"law": {"codes_measured": "int", "lead_s": "vec", "lsb_s": "pos", "inl_max_lsb": "nonneg",
                        "dnl_max_lsb": "nonneg", "nonmonotonic_steps": "code"}},
}

# Blocks a record may leave out, each with the one bench that does, named in its "omitted" list.
OMITTABLE = {"pll_step": "bench lane (benches/lane.py): no lane row reads the PLL's step response"}

MIN_PULSE_UI = 16          # the pulse covers at least 16 UI (docs/model-interface.md)
ROTATOR_CODES = 256        # codes per reference period (specification, architecture)
MAX_CODE_GAP = 32          # the rotator table holds at least every 32nd code (rotator.law: all of them)


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _check(value, kind, name):
    if kind == "str":
        if not isinstance(value, str) or not value:
            raise ValueError(f"blocks key {name} must be a non-empty string, not {value!r}")
    elif kind == "int":
        if isinstance(value, bool) or not isinstance(value, int) or value <= 0:
            raise ValueError(f"blocks key {name} must be a positive integer, not {value!r}")
    elif kind == "code":
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ValueError(f"blocks key {name} must be an integer code of 0 or more, not {value!r}")
    elif kind in ("num", "pos", "nonneg"):
        if not _is_number(value):
            raise ValueError(f"blocks key {name} must be a finite number, not {value!r}")
        if kind == "pos" and value <= 0:
            raise ValueError(f"blocks key {name} must be positive, not {value!r}")
        if kind == "nonneg" and value < 0:
            raise ValueError(f"blocks key {name} must not be negative, not {value!r}")
    elif kind in ("vec", "ivec", "range"):
        if not isinstance(value, (list, tuple)) or len(value) == 0:
            raise ValueError(f"blocks key {name} must be a non-empty list of numbers, not {type(value).__name__}")
        for k, item in enumerate(value):
            if not _is_number(item) or (kind == "ivec" and (not isinstance(item, int) or isinstance(item, bool))):
                what = "an integer" if kind == "ivec" else "a finite number"
                raise ValueError(f"blocks key {name}[{k}] must be {what}, not {item!r}")
        if kind == "range" and (len(value) != 2 or not value[0] < value[1]):
            raise ValueError(f"blocks key {name} must be [low, high] with low < high, not {value!r}")
    elif kind == "matrix":
        if not isinstance(value, (list, tuple)) or len(value) == 0:
            raise ValueError(f"blocks key {name} must be a list of rows, not {type(value).__name__}")
        for k, row in enumerate(value):
            _check(row, "vec", f"{name}[{k}]")
    else:  # pragma: no cover - a fault of SCHEMA itself
        raise ValueError(f"unknown kind {kind!r} for {name}")


def omitted(record):
    """The blocks that the record declares left out (its "omitted" list), each one of OMITTABLE and
    absent from the record; ValueError otherwise."""
    names = record.get("omitted", []) if isinstance(record, dict) else []
    if not isinstance(names, list) or not all(isinstance(name, str) for name in names):
        raise ValueError(f"blocks key omitted must be a list of block names, not {names!r}")
    for name in names:
        if name not in OMITTABLE:
            raise ValueError(f"blocks key omitted names {name!r}; only {', '.join(OMITTABLE)} may be left out")
        if name in record:
            raise ValueError(f"blocks key omitted names {name!r}, which the record holds all the same")
    return set(names)


def needs(blocks, name):
    """The block `name` of the record; ValueError when the record omits it (a model function that
    reads it cannot run on that record)."""
    if name in omitted(blocks):
        raise ValueError(f"the blocks record omits {name} ({OMITTABLE[name]}); this figure needs it")
    return blocks[name]


def _walk(record, schema, prefix, skip=frozenset()):
    if not isinstance(record, dict):
        raise ValueError(f"blocks key {prefix or 'record'} must be an object, not {type(record).__name__}")
    for key, kind in schema.items():
        name = f"{prefix}.{key}" if prefix else key
        if name in skip:
            continue
        if key not in record:
            raise ValueError(f"blocks record lacks the key {name}")
        if isinstance(kind, dict):
            _walk(record[key], kind, name)
        else:
            _check(record[key], kind, name)


def _shapes(blocks):
    """The checks between keys: lengths, monotonic grids, table shapes."""
    ui_s = blocks["ui_s"]
    fe = blocks["front_end"]
    span_s = len(fe["pulse_v"]) * fe["dt_s"]
    if span_s < MIN_PULSE_UI * ui_s * (1 - 1e-9):
        raise ValueError(f"blocks key front_end.pulse_v spans {span_s / ui_s:.2f} UI "
                         f"({len(fe['pulse_v'])} samples of {fe['dt_s']:g} s); at least {MIN_PULSE_UI} UI are needed")
    if fe["dt_s"] > ui_s / 8:
        raise ValueError(f"blocks key front_end.dt_s = {fe['dt_s']:g} s is coarser than UI/8")
    ring = blocks["ring"]
    vctl = ring["vctl_v"]
    if len(vctl) < 2 or any(b <= a for a, b in zip(vctl, vctl[1:])):
        raise ValueError("blocks key ring.vctl_v must hold at least two strictly rising values")
    if len(ring["f_hz"]) != ring["bands"]:
        raise ValueError(f"blocks key ring.f_hz has {len(ring['f_hz'])} rows for ring.bands = {ring['bands']}")
    for band, row in enumerate(ring["f_hz"]):
        if len(row) != len(vctl):
            raise ValueError(f"blocks key ring.f_hz[{band}] has {len(row)} values for {len(vctl)} of ring.vctl_v")
        if any(f <= 0 for f in row):
            raise ValueError(f"blocks key ring.f_hz[{band}] holds a frequency that is not positive")
    lo, hi = ring["vctl_range_v"]
    if lo < vctl[0] - 1e-9 or hi > vctl[-1] + 1e-9:
        raise ValueError(f"blocks key ring.vctl_range_v {ring['vctl_range_v']} reaches outside ring.vctl_v "
                         f"[{vctl[0]}, {vctl[-1]}]")
    rot = blocks["rotator"]
    codes = rot["codes"]
    if len(rot["ref_after_c0_s"]) != len(codes):
        raise ValueError(f"blocks key rotator.ref_after_c0_s has {len(rot['ref_after_c0_s'])} values "
                         f"for {len(codes)} rotator.codes")
    if any(b <= a for a, b in zip(codes, codes[1:])) or codes[0] < 0 or codes[-1] >= ROTATOR_CODES:
        raise ValueError(f"blocks key rotator.codes must rise strictly within 0..{ROTATOR_CODES - 1}")
    gaps = np.diff(list(codes) + [codes[0] + ROTATOR_CODES])
    if gaps.max() > MAX_CODE_GAP:
        raise ValueError(f"blocks key rotator.codes leaves a gap of {int(gaps.max())} codes; at most "
                         f"{MAX_CODE_GAP} (every 32nd code) is needed")
    step = blocks.get("pll_step")
    if step is not None and (len(step["phase_error_s"]) != len(step["t_s"]) or len(step["t_s"]) < 4):
        raise ValueError(f"blocks key pll_step.phase_error_s has {len(step['phase_error_s'])} values for "
                         f"{len(step['t_s'])} of pll_step.t_s (at least 4 needed)")
    if blocks["loop_filter"]["preset_v"] >= blocks["vdd_v"]:
        raise ValueError("blocks key loop_filter.preset_v is not below vdd_v")


def _drift(blocks):
    """The optional drift record: its box, and each point's keys and pulse length (the record's)."""
    drift = blocks.get("drift")
    if drift is None:
        return
    if not isinstance(drift, dict):
        raise ValueError(f"blocks key drift must be an object, not {type(drift).__name__}")
    for key in ("box_vdd_v", "box_temp_c"):
        if key not in drift:
            raise ValueError(f"blocks record lacks the key drift.{key}")
        _check(drift[key], "range", f"drift.{key}")
    points = drift.get("points")
    if not isinstance(points, list) or not points:
        raise ValueError("blocks key drift.points must be a non-empty list of points")
    n = len(blocks["front_end"]["pulse_v"])
    for k, point in enumerate(points):
        _walk(point, DRIFT_POINT, f"drift.points[{k}]")
        if len(point["front_end"]["pulse_v"]) != n:
            raise ValueError(f"blocks key drift.points[{k}].front_end.pulse_v has {len(point['front_end']['pulse_v'])} "
                             f"samples for {n} of front_end.pulse_v")


def _budget_keys(blocks):
    """The budget's optional measured keys (BUDGET_KEYS), each checked when present; a boost record's
    tail_v and fit_peak_v too."""
    for block, keys in BUDGET_KEYS.items():
        record = blocks.get(block)
        if not isinstance(record, dict):
            continue
        for key, kind in keys.items():
            if key not in record:
                continue
            if isinstance(kind, dict):
                _walk(record[key], kind, f"{block}.{key}")
            else:
                _check(record[key], kind, f"{block}.{key}")
    law = blocks["rotator"].get("law")
    if law is not None:
        if law["codes_measured"] != ROTATOR_CODES or len(law["lead_s"]) != ROTATOR_CODES:
            raise ValueError(f"blocks key rotator.law holds {law['codes_measured']} codes and {len(law['lead_s'])} "
                             f"leads; the law is every one of the {ROTATOR_CODES} codes")
    _slicer_noise(blocks["slicer"])
    for k, boost in enumerate(blocks["front_end"].get("boosts", []) or []):
        for key, kind in BUDGET_KEYS["front_end"].items():
            if isinstance(boost, dict) and key in boost:
                _check(boost[key], kind, f"front_end.boosts[{k}].{key}")


def _slicer_noise(slicer):
    """The slicer's noise keys come together or not at all (noise_vrms with what it rests on), and
    noise_vrms is the fit's and the DAC's in quadrature; the fraction of ones lies in [0, 1]."""
    keys = BUDGET_KEYS["slicer"]
    present = [key for key in keys if key in slicer]
    if not present:
        return
    if len(present) != len(keys):
        missing = [key for key in keys if key not in slicer]
        raise ValueError(f"blocks key slicer.{present[0]} needs the slicer's other noise keys "
                         f"(missing: {', '.join('slicer.' + m for m in missing)})")
    if slicer["noise_half_fraction"] > 1:
        raise ValueError(f"blocks key slicer.noise_half_fraction = {slicer['noise_half_fraction']} is not a fraction")
    total = math.hypot(slicer["noise_fit_vrms"], slicer["noise_dac_vrms"])
    if not math.isclose(slicer["noise_vrms"], total, rel_tol=1e-6, abs_tol=1e-12):
        raise ValueError(f"blocks key slicer.noise_vrms = {slicer['noise_vrms']} is not noise_fit_vrms and "
                         f"noise_dac_vrms in quadrature ({total})")


def _boosts(blocks):
    """The optional boost records (front_end.boosts, front_end.boost_code, front_end.compress_per_v2):
    one record a code, each code once, each pulse as long as the top level's."""
    fe = blocks["front_end"]
    for key, kind in (("boost_code", "code"), ("compress_per_v2", "num")):
        if key in fe:
            _check(fe[key], kind, f"front_end.{key}")
    if "boost_code" in fe and not 0 <= fe["boost_code"] < BOOST_CODES:
        raise ValueError(f"blocks key front_end.boost_code = {fe['boost_code']} is not a code 0..{BOOST_CODES - 1}")
    boosts = fe.get("boosts")
    if boosts is None:
        return
    if not isinstance(boosts, list) or not boosts:
        raise ValueError("blocks key front_end.boosts must be a non-empty list of boost records")
    n = len(fe["pulse_v"])
    seen = set()
    for k, record in enumerate(boosts):
        _walk(record, BOOST_RECORD, f"front_end.boosts[{k}]")
        code = record["boost_code"]
        if not 0 <= code < BOOST_CODES or code in seen:
            raise ValueError(f"blocks key front_end.boosts[{k}].boost_code = {code} is not a new code 0..{BOOST_CODES - 1}")
        seen.add(code)
        if len(record["pulse_v"]) != n:
            raise ValueError(f"blocks key front_end.boosts[{k}].pulse_v has {len(record['pulse_v'])} samples "
                             f"for {n} of front_end.pulse_v")
    if "boost_code" not in fe:
        raise ValueError("blocks key front_end.boosts needs front_end.boost_code (the top-level pulse's code)")


def validate(blocks):
    """Check a blocks record against docs/model-interface.md; returns it, or raises ValueError."""
    _walk(blocks, SCHEMA, "", skip=omitted(blocks))
    _shapes(blocks)
    _drift(blocks)
    _boosts(blocks)
    _budget_keys(blocks)
    return blocks


def load(path):
    """Read and check blocks.json; raises ValueError for an unreadable or incomplete file."""
    path = pathlib.Path(path)
    try:
        record = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: cannot read a blocks record: {error}") from error
    return validate(record)
