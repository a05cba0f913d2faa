"""A hand-made blocks record for tests and for the logic's bench before measurements exist.

NOT a measurement. Each value is chosen to look like the tt design checks quoted in
docs/datasheet.md and the leaf blocks' headers; the measurement functions of benches/blocks/
write the real record at each corner.
  front_end  a rectangle of one UI smoothed by a Gaussian (sigma 25 ps) for each cursor weight:
             main 88 mV a unit (the lane's tt eyes of about 110 mV at 2 units apart, less ISI),
             precursor 2.5 mV, post-cursors 4 / 1.5 / -0.8 / 0.5 mV, a 0.2 mV tail (AC coupling);
             noise 1.0 mV rms, fit residual 0.8 mV rms, offset 0.6 mV, common mode 0.512 V
             (ctle output at tt); the cursor about 620 ps after launch (channel and pads)
  slicer     2.067 mV a code (the lane's tt thr_step_mv), 0.8 mV systematic, aperture 8 ps,
             clock to q 18.5 ps (slicer design check at 5 mV)
  ring       32 bands, f = F(band) s(vctl): 1/F linear in the band (switched capacitors), s a
             tanh through 1 at 0.345 V with slope 2 /V (Kvco 8 GHz/V at 4 GHz, code 11), 17.1 GHz
             at code 0 and 0.55 V, so that 16 codes lie wholly below and 7 wholly above 4 GHz
             (the tt design check: 17 and 8, 1.18-17.1 GHz);
             df/dvdd 3.8 GHz/V (a trial), df/dtemp -2.5 MHz/C (assumed)
  rotator    every 8th code, 4.5 ps offset (tt transfer run), INL 0.3 LSB (a sine over a
             quadrant), icp 81.1 uA a period (tt transfer run)
  loop_filter R1 2.7k, C1 3.7 pF, C2 0.23 pF, preset 0.3535 V (circuits/loop_filter.sp)
  pll_step   the model's own plant (model/plant.py: the XOR triangle and the exact loop filter,
             4 steps a 2 GHz cycle) after a 5-code step at lock, read every reference period:
             a placeholder, so that the cross-check against the linear PLL has something to read
Run: .venv/bin/python -m model.example --out tests/cases/blocks_example.json
"""

import argparse
import json
import math
import sys

import numpy as np

UI_S = 125e-12
DT_S = 1e-12
PULSE_UI = 24
T0_S = 60e-12
CURSOR_INDEX = 562                     # cursor at T0_S + 562 ps = 622 ps after launch
SIGMA_S = 25e-12
CURSORS_V = {-1: 2.5e-3, 0: 88e-3, 1: 4e-3, 2: 1.5e-3, 3: -0.8e-3, 4: 0.5e-3}
TAIL_V, TAIL_TAU_UI = 0.2e-3, 4.0

VCTL_V = [round(0.15 + 0.05 * k, 2) for k in range(9)]
BANDS = 32


def _rect_gauss(t_s):
    """A one-UI rectangle centred at 0 smoothed by a Gaussian of SIGMA_S."""
    erf = np.vectorize(math.erf)
    a = (t_s + UI_S / 2) / (SIGMA_S * math.sqrt(2))
    b = (t_s - UI_S / 2) / (SIGMA_S * math.sqrt(2))
    return 0.5 * (erf(a) - erf(b))


def pulse_v():
    t = np.arange(PULSE_UI * int(round(UI_S / DT_S))) * DT_S
    t_c = CURSOR_INDEX * DT_S
    p = np.zeros(t.size)
    for k, w in CURSORS_V.items():
        p += w * _rect_gauss(t - t_c - k * UI_S) / _rect_gauss(np.array([0.0]))[0]
    after = t - t_c - 4.5 * UI_S
    p += np.where(after > 0, TAIL_V * np.exp(-after / (TAIL_TAU_UI * UI_S)), 0.0) * _rect_gauss(
        np.clip(after, None, 0.0))
    return p


def ring_table():
    """f_hz[band][k]: 1 / F(band) linear in the band, shape s(vctl) a tanh (see the docstring)."""
    c0 = 1.263 / 17.1                 # 1/GHz: code 0 at 0.55 V runs 17.1 GHz (tt design check)
    c1 = (0.25 - c0) / 11             # 1/GHz a band: F(11) = 4 GHz
    rows = []
    for band in range(BANDS):
        f_band_ghz = 1 / (c0 + c1 * band)
        rows.append([round(f_band_ghz * 1e9 * (1 + 0.3 * math.tanh((v - 0.345) / 0.15)), 1) for v in VCTL_V])
    return rows


def rotator():
    codes = list(range(0, 256, 8))
    lsb = 1e-9 / 256
    after = [((4.5e-12 + c * lsb + 0.3 * lsb * math.sin(2 * math.pi * c / 64)) % 250e-12) for c in codes]
    return codes, [round(x, 16) for x in after]


def make_blocks():
    codes, after = rotator()
    blocks = {
        "generated_by": "model/example.py",
        "source": "hand-made example for tests, NOT a measurement: values chosen to look like the tt "
                  "design checks of docs/datasheet.md; benches/blocks/ measurement functions write real ones",
        "corner": "tt", "vdd_v": 0.70, "temp_c": 25.0, "cwire_f": 1.5e-16, "ui_s": UI_S,
        "front_end": {"dt_s": DT_S, "t0_s": T0_S, "pulse_v": [round(float(x), 9) for x in pulse_v()],
                      "dc_v": 0.6e-3, "cm_v": 0.512, "noise_vrms": 1.0e-3, "fit_rms_v": 0.8e-3},
        "slicer": {"thr_v_per_code": 2.067e-3, "thr_offset_v": 0.8e-3, "aperture_s": 8e-12, "clk_to_q_s": 18.5e-12},
        "ring": {"bands": BANDS, "vctl_v": VCTL_V, "f_hz": ring_table(), "vctl_range_v": [0.15, 0.55],
                 "df_dvdd_hz_per_v": 3.8e9, "df_dtemp_hz_per_c": -2.5e6},
        "rotator": {"codes": codes, "ref_after_c0_s": after, "icp_a_per_s": 81.1e-6 / 1e-9},
        "loop_filter": {"r1_ohm": 2700.0, "c1_f": 3.7e-12, "c2_f": 0.23e-12, "preset_v": 0.3535},
        "pll_step": {"step_s": 20e-12, "t_s": [0.0, 1e-9, 2e-9, 3e-9], "phase_error_s": [20e-12, 0, 0, 0],
                     "overshoot_s": 0.0, "settle_s": 0.0},
    }
    from model.cdr import step_figures                  # the placeholder step (see the docstring)
    from model.plant import Plant
    plant = Plant(blocks, ppm=0.0, seed="example_pll_step")
    band = 11
    for _ in range(4000):                                # lock at code 0
        plant.cycle(0, band, [128] * 8, 0, 0)
    if plant.ring_count_parity():                        # start the step at an I edge (every 2nd cycle)
        plant.cycle(0, band, [128] * 8, 0, 0)
    t, err = [], []
    for k in range(200):                                 # 100 reference periods after a 5-code step
        plant.cycle(5, band, [128] * 8, 0, 0)
        if k % 2 == 0:
            t.append(k * 0.5e-9)
            err.append(plant.state["phase_error_s"])
    step_s = err[0]
    over, settle = step_figures(np.array(t), np.array(err), step_s)
    blocks["pll_step"] = {"step_s": float(step_s), "t_s": t, "phase_error_s": [float(round(x, 16)) for x in err],
                          "overshoot_s": over, "settle_s": settle}
    return blocks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    with open(args.out, "w") as handle:
        json.dump(make_blocks(), handle, indent=1)
        handle.write("\n")
    print(f"wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
