# The model's inputs and the plant's interface

What the block measurements hand the model (`model/`), and what the model's plant hands the
logic's bench (`tb/`). Both benches `model` and `lane` run the same measurements at their
corner (through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`), write them to `blocks.json` in their
run folder, build the model from that file and run the logic on it. Nothing is shared between
runs: each run measures its own blocks.

Times in seconds, voltages in volts, currents in amperes, frequencies in hertz, unless a
name says otherwise. Every key below is required; the model raises `ValueError` naming the
key when one is missing or has the wrong shape.

## blocks.json (written by the measurement functions of `benches/blocks/`)

```
{
  "corner": "tt", "vdd_v": 0.70, "temp_c": 25.0, "cwire_f": 1.5e-16,
  "ui_s": 125e-12,

  "front_end": {                      # benches/blocks/front_end.py
    "dt_s": 1e-12,                    # sample step of pulse_v
    "t0_s": ...,                      # time of pulse_v[0] after the launch of the symbol (its
                                      #   transmitter mid-edge), so the cursor sits near
                                      #   t0_s + argmax(pulse_v) * dt_s
    "pulse_v": [...],                 # differential response at the slicer inputs (sp - sn) to
                                      #   one symbol of unit level (levels are -3 -1 +1 +3 units;
                                      #   one unit = 100 mV differential at the transmitter),
                                      #   fitted by least squares on a seeded PRBS7 run of the
                                      #   transistor front end (transmitter, channel, AC
                                      #   coupling, rx_term, ctle, bias), at least 16 UI long
    "dc_v": ...,                      # fitted differential offset at the slicer inputs
    "cm_v": ...,                      # slicer input common mode
    "noise_vrms": ...,                # integrated output noise of rx_term + ctle (.noise)
    "fit_rms_v": ...                  # rms residual of the least-squares fit (nonlinearity)
  },
  "slicer": {                         # benches/blocks/slicer.py (slicer with its thr_dac)
    "thr_v_per_code": ...,            # threshold referred to the slicer input, per DAC code
    "thr_offset_v": ...,              # input-referred threshold at code 128 (systematic)
    "aperture_s": ...,                # sampling instant after clk crosses vdd/2 (rising)
    "clk_to_q_s": ...
  },
  "ring": {                           # benches/blocks/ring_osc.py (ring + four clk_buf)
    "bands": 32,
    "vctl_v": [...],                  # grid of the table, inside the control range
    "f_hz": [[...], ...],             # f_hz[band][k] at vctl_v[k], vdd_v, temp_c
    "vctl_range_v": [0.15, 0.55],
    "df_dvdd_hz_per_v": ...,          # at the lock point, supply sensitivity
    "df_dtemp_hz_per_c": ...          # at the lock point, from runs at 0 and 105 C
  },
  "rotator": {                        # benches/blocks/rotator.py
    "codes": [...],                   # the codes measured (at least every 32nd)
    "ref_after_c0_s": [...],          # at lock (zero net charge-pump current), the reference's
                                      #   rising mid-edge after the nearest earlier c0 rising
                                      #   mid-edge, per code, modulo 250 ps
    "icp_a_per_s": ...                # net charge-pump current per second of phase error,
                                      #   around zero (the phase detector's gain)
  },
  "loop_filter": { "r1_ohm": ..., "c1_f": ..., "c2_f": ..., "preset_v": ... },
  "pll_step": {                       # benches/blocks/pll_step.py: closed PLL in transistors
    "step_s": ...,                    #   phase step applied (start off the lock point)
    "t_s": [...], "phase_error_s": [...],   # c0 against its lock point, per reference period
    "overshoot_s": ..., "settle_s": ...     #   settled within 1 ps after settle_s
  }
}
```

## The plant (`model/plant.py`), closed by `tb/`

```
plant = Plant(blocks, ppm=+100.0, seed="model_default", vdd_v=None, temp_c=None)
plant.ring_hz(band, vctl_v)          # the divided-by-1 ring frequency (4 GHz at lock)
plant.cycle(phase_code, band_code, thr_codes, cal_en, lf_hold) -> din   # one 2 GHz cycle
plant.clk_2g_period_s                # period of the cycle just made (ring / 2)
plant.state                          # vctl_v, locked flag, sampling phase, time
plant.set_conditions(vdd_v=..., temp_c=...)   # the drift case ramps these
```
`cycle()` advances the model by one 2 GHz period: the PLL (phase domain, `model/cdr.py`) moves
the clocks toward the phase that `phase_code` asks, `vctl` follows the loop filter, the
waveform (`model/pulse.py`, superposition of the front end's pulse on the plant's own seeded
PRBS7 symbols) is sampled at the eight slicers' instants, and each decision is
`v + offset_k + noise > threshold(thr_codes[k])`, packed as `din[4*u+s]` (the logic's port).
With `cal_en` the slicer inputs see zero differential (the CTLE's input nulled), so only each
slicer's offset and noise decide. With `lf_hold` vctl sits at the loop filter's preset and the
PLL does not lock. The symbols the plant sends stay in the plant: the logic sees `din` only.
