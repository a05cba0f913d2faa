"""The host channel family of benches model and lane: which channels are trained and
which run a transistor lane at which corner, each channel's blocks record, and the figures read
from a channel's training (step 3b of benches/lane.py)."""

import pathlib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent

from benches import spice_run  # noqa: E402
from benches.blocks import front_end  # noqa: E402   (the host channels' blocks, blocks_on_channel)
from benches.blocks.common import CHANNEL_FAMILY  # noqa: E402


# ----------------------------------------------------------------------------- the host channel family
# Bench model trains the logic on the model of every host channel of the family (the bench channel
# and benches/parts/channel_family.py's members), each in a process of its own: the front end measured
# on that channel at this corner (every boost code; the other blocks are this run's), the training at
# HANDOVER_RUN from the band search's one start, then FAMILY_HOLD_WORDS word clocks held at the trained
# point, over which the plant keeps its least sampling margin (the bench's figure, never the logic's).
# Bench lane runs the transistor lane on CHANNEL_LANES' members at the corner named for each.
FAMILY_CHANNELS = ("bench",) + tuple(CHANNEL_FAMILY)
FAMILY_HOLD_WORDS = 2000         # 64,000 bits held after the lock (16 PRBS7 periods a word clock's 16 symbols)
# The transistor lane on the shortest and the longest member, each at the corner where the model
# predicts its least sampling margin (bench model's <channel>_sampling_margin_mv at tt / ss / ff:
# ch2db 67.9 / 63.9 / 62.7 mV, ch10db 49.0 / 50.1 / 49.7 mV in the design runs build/dev/int_model_tt
# (branch i15-int's worktree), build/dev/m15_model_ss and m15_model_ff of 2026-12-22; datasheet,
# "Host channels").
CHANNEL_LANES = {"ff": ("ch2db",), "tt": ("ch10db",)}


def channel_blocks(run, blocks, channel):
    """The blocks record of this run with the front end measured on the host channel `channel`
    (benches/blocks/front_end.py blocks_on_channel; the bench channel's record as it is)."""
    if channel == "bench":
        return blocks
    return front_end.blocks_on_channel(run, blocks, channel)


def best_phase_offsets_ps(blocks, boost_code, sampling_phase_s):
    """The model's sampling instant against its eye's best phase at the trained boost code (ps,
    later > 0), two ways: against the middle of the peak-distortion inner eye's open span in time
    (the eye's timing centre, where the margin scan's phase item finds as many steps each way: the
    point the training's bias search seeks) and against the instant where that inner eye is highest
    (pda_scan over a UI either side of the pulse's peak), both of the pulse at boost_code. The
    plant's data instant is its own lock point plus its state's sampling_phase_s, and the plant
    takes that lock point [L] of model/pulse.py from the record's top-level pulse whatever the code
    it plays (model/plant.py, Boost: Plant.t_lock_s): so the instant is lock_time_s of the top-level
    pulse plus sampling_phase_s, never the trained code's own lock point plus it (which moved the
    instant by that code's lock point less the top level's: +4.7 ps on ch2db at code 0, -3.6 ps on
    ch10db at code 3, +1.7 to +4.1 ps at code 1, on the tt records tests/cases/blocks_tt_boosts_*).
    Returns (offset_from_centre_ps, offset_from_tallest_ps, the inner height at the instant and at
    the tallest, mV)."""
    from model import pulse as model_pulse  # noqa: PLC0415
    pulse = model_pulse.Pulse(blocks, boost_code=boost_code)
    t_s, height_v = model_pulse.pda_scan(pulse, span_ui=0.5)
    inner_v = height_v.min(axis=0)
    t_tallest_s = t_s[int(np.argmax(inner_v))]
    t_sample_s = model_pulse.lock_time_s(model_pulse.Pulse(blocks)) + sampling_phase_s   # the plant's t_lock_s
    span = model_pulse.open_span(t_s, inner_v, t_tallest_s)
    if span is None:
        raise spice_run.BenchError("the model's inner eye at the trained boost code is shut at every phase")
    at_v = float(model_pulse.pda_eyes(pulse, [t_sample_s])[0].min())
    return ((t_sample_s - (span[0] + span[1]) / 2) * 1e12, (t_sample_s - t_tallest_s) * 1e12,
            at_v * 1e3, float(inner_v.max()) * 1e3)


# The link watch over the hold (rtl/link_watch.sv; tb/test_logic.py link_watch_reading): each family
# training reads, at the end of its hold, through the logic's register port as the harness reads
# registers, ALARM, THRW, SLIPPK, INTEGPK and STATUS (DONE, lol), and counts the watch's windows
# judged over the hold from STATUS at every word (QuietRun) and the RTL's WindowWords: a run of Q
# word clocks in DONE with no margin scan holds at least Q // 256 windows (2000 // 256 = 7).
# channel_job prints them under the channel's name (LINK_FIGURES), family_figures counts the
# channels alarmed (family_link_alarms). ALARM is read whole: its eight bits, the eye alarm [7]
# among them (the eye monitor's reading below 13/16 of the eye's first since the training); over a
# 2000-word hold the monitor finishes its first whole scan (the references, 1476 word clocks) and
# at most eye 0's next reading, so the eye alarm is judged there once at most.
LINK_FIGURES = {"link_alarm": "alarm", "link_thrw": "thrw", "slip_peak": "slip_peak", "integ_peak": "integ_peak",
                "link_windows": "windows", "link_done": "done", "link_lol": "lol"}
MIN_LINK_WINDOWS = 2             # fewer windows judged over the hold: the watch has not judged the link


def link_figures(record):
    """A family training's link watch figures (LINK_FIGURES) from its record's link_watch reading
    (tb/train.py's drift: tb/test_logic.py link_watch_reading). BenchError when the record of a
    locked training holds no reading, or one without a figure."""
    watch = record.get("link_watch")
    if not isinstance(watch, dict):
        raise spice_run.BenchError(f"the training's record holds no link watch reading (see {record.get('run_dir')})")
    figures = {}
    for name, key in LINK_FIGURES.items():
        value = watch.get(key)
        if isinstance(value, bool) or not isinstance(value, int):
            raise spice_run.BenchError(f"the training's link watch reading has no whole number {key!r} ({value!r}; see "
                                       f"{record.get('run_dir')})")
        figures[name] = value
    return figures


def link_alarm_reason(figures, channel):
    """Why the family's channel `channel` counts as alarmed, from the bench's figures <channel>_...,
    or None: its training failed (or printed no training_failed), it printed no link watch figure,
    ALARM is non-zero, it is no longer DONE, lol is high, or fewer than MIN_LINK_WINDOWS windows
    were judged over the hold."""
    failed = figures.get(f"{channel}_training_failed")
    if failed != 0:
        return "its training failed" if failed == 1 else f"it printed no training_failed ({failed!r})"
    missing = [name for name in LINK_FIGURES if f"{channel}_{name}" not in figures]
    if missing:
        return f"it printed no {', '.join(missing)}"
    value = {name: figures[f"{channel}_{name}"] for name in LINK_FIGURES}
    reasons = []
    if value["link_alarm"] != 0:
        reasons.append(f"ALARM 0x{int(value['link_alarm']):02x} (THRW 0x{int(value['link_thrw']):04x})")
    if value["link_done"] != 1:
        reasons.append("no longer DONE")
    if value["link_lol"] != 0:
        reasons.append("lol high")
    if value["link_windows"] < MIN_LINK_WINDOWS:
        reasons.append(f"{value['link_windows']} windows judged (fewer than {MIN_LINK_WINDOWS})")
    return "; ".join(reasons) or None


def family_figures(figures, channels=FAMILY_CHANNELS):
    """Bench model's figures over the family's channels, from their <channel>_ figures: the least
    sampling margin family_sampling_margin_min_mv (printed only when every channel printed a finite
    <channel>_sampling_margin_mv: a channel whose training failed prints none, and the least over
    fewer channels than the family is no figure of the family) and family_link_alarms (the channels
    alarmed, link_alarm_reason; a failed training counts). Returns (figures, notes): notes name the
    channel that sets the margin, or why it is left out, and each alarmed channel with its reason."""
    margins, lacking = {}, []
    for channel in channels:
        value = figures.get(f"{channel}_sampling_margin_mv")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            lacking.append(channel)
        else:
            margins[channel] = value
    found, notes = {}, []
    if lacking:
        notes.append(f"family_sampling_margin_min_mv is not printed: no sampling margin from {', '.join(lacking)}")
    else:
        worst = min(margins, key=margins.get)
        found["family_sampling_margin_min_mv"] = margins[worst]
        notes.append(f"family_sampling_margin_min_mv: {margins[worst]:.6g}, channel {worst}")
    alarmed = {channel: reason for channel in channels if (reason := link_alarm_reason(figures, channel))}
    found["family_link_alarms"] = len(alarmed)
    notes += [f"family_link_alarms: {channel} alarmed, {reason}" for channel, reason in alarmed.items()]
    return found, notes


# ----------------------------------------------------------------------------- the side lanes' aggregates
# Bench lane prints every side lane's figures under its tag (a die's <seed>_, a host channel's
# <channel>_), which no locked row can hold for the family as a whole: so it prints, for each group
# that runs at the corner, the worst over the group's lanes. A group that runs no lane at the corner
# prints none (the rows that hold them name their corners: the dies run at ff, the channel lanes at
# tt and ff, MISMATCH_LANES and CHANNEL_LANES). A lane that ran and lacks a figure, or whose figure
# is not a finite number, fails the bench (BenchError): an aggregate is never formed from fewer lanes
# than ran. A lane whose training or run failed never reaches here: its job's error fails the bench
# (benches/jobs.py finish raises BenchError for it once every job has ended), as for any side run.
SIDE_LANE_AGGREGATES = (("symbol_errors", "symbol_errors_max", max),
                        ("sampling_margin_mv", "sampling_margin_min_mv", min),
                        ("symbols_checked", "symbols_checked_min", min))
SIDE_LANE_GROUPS = ("dies", "channel_lanes")


def side_lane_figures(figures, group, tags):
    """The aggregates of one group of side lanes (group "dies": the mismatched dies, tags their seed
    tags; "channel_lanes": the host channels' lanes, tags their channel names), from the bench's
    figures <tag>_<figure>: <group>_symbol_errors_max, <group>_sampling_margin_min_mv,
    <group>_symbols_checked_min and <group>_lanes (how many lanes the group ran); {} for no tags.
    Returns (aggregates, {aggregate: the tag that sets it}); BenchError for a missing or a
    non-finite figure."""
    if group not in SIDE_LANE_GROUPS:
        raise ValueError(f"unknown side lane group {group!r} (not one of {SIDE_LANE_GROUPS})")
    tags = list(tags)
    if len(set(tags)) != len(tags):
        raise ValueError(f"the {group} name a lane twice: {tags}")
    if not tags:
        return {}, {}
    aggregates, setters = {f"{group}_lanes": len(tags)}, {}
    for figure, name, worst in SIDE_LANE_AGGREGATES:
        values = {}
        for tag in tags:
            value = figures.get(f"{tag}_{figure}")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
                raise spice_run.BenchError(f"side lane {tag} ({group}) printed no finite {tag}_{figure} ({value!r}): "
                                           f"{group}_{name} cannot be formed")
            values[tag] = value
        setter = worst(values, key=values.get)
        aggregates[f"{group}_{name}"] = values[setter]
        setters[f"{group}_{name}"] = setter
    return aggregates, setters
