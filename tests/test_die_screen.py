"""benches/die_screen.py: the screen that chooses bench lane's mismatched dies."""

import pathlib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]

from benches import die_screen  # noqa: E402


def test_centring_puts_the_thresholds_between_the_level_medians():
    """The training's centring (rtl/train_seq.sv): outer thresholds midway between the medians of
    their two levels, the middle midway between the outer two, so that an offset of the whole eye
    moves every threshold with it."""
    levels = np.array([-3, -1, 1, 3] * 10)
    samples = 0.02 * levels + 0.005 + 0.001 * np.sin(np.arange(levels.size))
    thr = die_screen.centred_thresholds(levels, samples)
    assert np.allclose(thr, [-0.04 + 0.005, 0.005, 0.04 + 0.005], atol=1.5e-3)


def test_choice_takes_the_least_predictions_and_one_at_ff():
    """Each seed at the corner where it predicts least; the three lowest; when none of them is at ff,
    the lowest seed at ff takes the third place (the dies' rows must see ff, where the nominal lane
    has its least margin); the nominal lane (seed 0) is never chosen."""
    rows = [{"seed": 0, "corner": "ff", "predicted_margin_mv": 10.0}]
    for seed, (tt, ff) in enumerate([(30.0, 35.0), (31.0, 36.0), (32.0, 37.0), (40.0, 33.5)], start=1):
        rows += [{"seed": seed, "corner": "tt", "predicted_margin_mv": tt}, {"seed": seed, "corner": "ff", "predicted_margin_mv": ff}]
    chosen, ranked = die_screen.choose(rows)
    assert [(row["seed"], row["corner"]) for row in chosen] == [(1, "tt"), (2, "tt"), (4, "ff")]
    assert ranked[0]["seed"] == 1 and all(row["seed"] != 0 for row in ranked)
    rows.append({"seed": 5, "corner": "ff", "predicted_margin_mv": 20.0})
    chosen, _ = die_screen.choose(rows)
    assert [(row["seed"], row["corner"]) for row in chosen] == [(5, "ff"), (1, "tt"), (2, "tt")]
