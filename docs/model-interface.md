# The model's inputs and the plant's interface

What the block measurements hand the model (`model/`), and what the model's plant hands the
logic's bench (`tb/`). Both benches `model` and `lane` run the same measurements at their
corner (through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`), write them to `blocks.json` in their
run folder, build the model from that file and run the logic on it. Nothing is shared between
runs: each run measures its own blocks.

Times in seconds, voltages in volts, currents in amperes, frequencies in hertz, unless a
name says otherwise. Every key below is required, unless marked optional; the model raises
`ValueError` naming the key when one is missing or has the wrong shape. The optional keys of the
budget (`model/blocks.py` BUDGET_KEYS: checked when present; a record without them gets the
budget's assumptions, printed as assumed, and bench model's figures refuse such a record) are one
exception. The other, which the record itself declares:
bench lane measures no PLL step (no lane row reads it), so its `blocks.json` holds no
`pll_step` and says `"omitted": ["pll_step"]` (`model/blocks.py`, `OMITTABLE`: no other block may
be left out). A model figure that needs an omitted block (`cdr.pll_step_check`, bench model's)
raises `ValueError` on such a record.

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
    "noise_vrms": ...,                # integrated output noise of rx_term + ctle (.noise), at
                                      #   the default boost code (it serves every code)
    "fit_rms_v": ...,                 # rms residual of the fit (what the cubic leaves)
    "fit_peak_v": ...,                # optional (the budget's; bench model and bench lane write
                                      #   it): the largest residual of the run less the Wiener
                                      #   model and the tail below, a bounded term of the budget
    "tail_v": [...],                  # optional (the budget's): the pulse's samples past pulse_v's
                                      #   end (every dt_s), from a 40 UI linear fit of the same run
    "boost_code": 2,                  # optional: the CTLE's boost code (0..3, bst0
                                      #   bst1 of circuits/ctle.sp) of the pulse above
                                      #   (common.BOOST_DEFAULT_CODE)
    "compress_per_v2": ...,           # optional: c of the compression g(x) = x + c x^3 behind
                                      #   the pulse (1/V^2, 0 when absent); see below
    "channel": "bench",               # optional: the host channel of the pulses: "bench" (the
                                      #   specification's) or a family member ch2db ch4db ch6db
                                      #   ch10db (benches/parts/channel_family.py)
    "boosts": [                       # optional: the pulse at every boost code on that channel,
      { "boost_code": 0, "t0_s": ..., "pulse_v": [...], "dc_v": ..., "fit_rms_v": ...,
        "compress_per_v2": ..., "fit_peak_v": ..., "tail_v": [...] },
                                      #   one a code, each code once (the top level's among
      ...                             #   them), each pulse as long as the top level's; dt_s,
    ]                                 #   cm_v and noise_vrms are the top level's
  },
  "slicer": {                         # benches/blocks/slicer.py (slicer with its thr_dac)
    "thr_v_per_code": ...,            # threshold referred to the slicer input, per DAC code
    "thr_offset_v": ...,              # input-referred threshold at code 128 (systematic)
    "aperture_s": ...,                # sampling instant after clk crosses vdd/2 (rising)
    "clk_to_q_s": ...,
    "noise_vrms": ...,                # optional, together (the budget's; bench model only:
    "noise_fit_vrms": ...,            #   benches/blocks/slicer_noise.py, at front_end.cm_v about
    "noise_fit_se_vrms": ...,         #   thr_offset_v): the slicer's input-referred noise with its
    "noise_dac_vrms": ...,            #   thr_dac, differential, V rms = noise_fit_vrms (the S-curve's
    "noise_dac_v2_per_hz": ...,       #   probit sigma of a seeded transient, its standard error
    "noise_decisions": ...,           #   noise_fit_se_vrms over noise_decisions decisions) and
    "noise_half_fraction": ...        #   noise_dac_vrms (the DAC's .noise) in quadrature;
                                      #   noise_dac_v2_per_hz the DAC's one-sided low-frequency
                                      #   density (V^2/Hz, the trim's averaging); noise_half_fraction
                                      #   the fraction of ones at the noise-free threshold (0..1)
  },
  "ring": {                           # benches/blocks/ring_osc.py (ring + four clk_buf)
    "bands": 32,
    "vctl_v": [...],                  # grid of the table, inside the control range
    "f_hz": [[...], ...],             # f_hz[band][k] at vctl_v[k], vdd_v, temp_c
    "vctl_range_v": [0.15, 0.55],
    "df_dvdd_hz_per_v": ...,          # at the lock point, supply sensitivity (ring_osc.supply_sensitivity:
                                      # vdd +-5 %, as bench ring's supply_sensitivity_ghz_per_v)
    "df_dtemp_hz_per_c": ...,         # at the lock point, from runs at 0 and 105 C
    "jitter": {                       # optional; bench model only (benches/blocks/ring_jitter.py):
      "kappa2_s": ...,                #   the ring's random walk at the lock point, variance per s
      "sigma_period_s": ...,          #   its period jitter (rms), period_s its period there,
      "period_s": ..., "noise_a2_per_hz": ...   # and the referred noise density that sized it
    }
  },
  "rotator": {                        # benches/blocks/rotator.py
    "codes": [...],                   # the codes measured (at least every 32nd)
    "ref_after_c0_s": [...],          # at lock (zero net charge-pump current), the reference's
                                      #   rising mid-edge after the nearest earlier c0 rising
                                      #   mid-edge, per code, modulo 250 ps
    "icp_a_per_s": ...,               # net charge-pump current per second of phase error,
                                      #   around zero (the phase detector's gain)
    "law": {                          # optional; bench model only (the budget's rotator INL and
                                      #   DNL; rotator.py measure_rotator_law): bench rotator's
                                      #   deck of all 256 codes in one chunk at the ring's lock
                                      #   vctl, with bench rotator's figures
      "codes_measured": 256,          #   the codes measured: every one of the 256
      "lead_s": [...],                #   per code 0..255, the reference's mid-edge lag after c0
                                      #   at its zero, unwrapped by quarter periods into a lead
                                      #   that rises with the code (up to a constant)
      "lsb_s": ...,                   #   the endpoint LSB: (lead_s[255] - lead_s[0]) / 255
      "inl_max_lsb": ...,             #   max |lead_s - the endpoint line| / lsb_s
      "dnl_max_lsb": ...,             #   max |step / lsb_s - 1|, code 0's step from code 255
                                      #   one reference period earlier (the wrap)
      "nonmonotonic_steps": 0         #   steps <= 0, the wrap included
    }
  },
  "loop_filter": { "r1_ohm": ..., "c1_f": ..., "c2_f": ..., "preset_v": ... },
  "pll_step": {                       # benches/blocks/pll_step.py: closed PLL in transistors
    "step_s": ...,                    #   phase step applied (start off the lock point)
    "t_s": [...], "phase_error_s": [...],   # c0 against its lock point, per reference period
    "overshoot_s": ..., "settle_s": ...,    #   settled within 1 ps after settle_s
    "vctl_ripple_vpp": ..., "vctl_ripple_hz": ..., "vctl_ripple_vs_pp": ...
                                      #   optional (the budget's): vctl's ripple over the run's
                                      #   last 4 ns, its largest line, and the peak-to-peak of its
                                      #   running integral (pll_step.vctl_ripple)
  },
  "drift": {                          # optional; bench model only (benches/blocks/drift.py)
    "box_vdd_v": [0.665, 0.735],      # the operating box (datasheet, Operating conditions)
    "box_temp_c": [0.0, 105.0],
    "points": [                       # each corner of the box that is not the record's own point
      { "vdd_v": 0.735, "temp_c": 0.0,   # (ss and ff: three corners; tt: all four), at the
                                      #   record's process corner, passives and netlist
        "front_end": { "pulse_v": [...], "dc_v": ..., "cm_v": ..., "compress_per_v2": ... },
                                      #   the PRBS7 run at the corner (128 symbols) at the
                                      #   record's boost_code, fitted as the record is (the
                                      #   Wiener model) on its own t0_s, dt_s and length
        "slicer": { "thr_v_per_code": ..., "thr_offset_v": ... },
                                      #   the slicer with its thr_dac at the corner and at its
                                      #   front-end common mode cm_v: thr_dac's supply law and
                                      #   the slicer's threshold gain as measured there
        "icp_a_per_s": ...,           #   the record's Icp times the pump's tail current ia + ib
                                      #   at the corner (at its lock vctl) over the same deck's
                                      #   at the record's point
        "ring_df_hz": ...,            #   the ring at the lock band and the record's lock vctl
                                      #   at the corner, less the record's lock frequency
        "lock_vctl_v": ... }          #   (not read by the model) the vctl of cp_op's deck
    ]
  }
}
```

## The plant (`model/plant.py`), closed by `tb/`

```
plant = Plant(blocks, ppm=+100.0, seed="model_default", vdd_v=None, temp_c=None,
              slicer_offsets_v=None, ring_scale=1.0, prbs_seed="lane_default",
              sj_uipp=0.0, sj_hz=0.0)
plant.ring_hz(band, vctl_v)          # the divided-by-1 ring frequency (4 GHz at lock)
plant.cycle(phase_code, band_code, thr_codes, cal_en, lf_hold) -> din   # one 2 GHz cycle
plant.clk_2g_period_s                # period of the cycle just made (ring / 2)
plant.state                          # vctl_v, locked flag, sampling phase, time
plant.set_conditions(vdd_v=..., temp_c=...)   # the drift tour moves these
plant.margin_reset(tracking=True)    # start (False: stop) keeping the least sampling margin
plant.margin_min_v                   # that least margin (V) since the reset, None before a decision
plant.f_ref_hz                       # the reference the bench drives ref_clk with: (1 + ppm 1e-6) GHz
slow_ring_scale(blocks)              # the ring_scale of the slow-oscillator case (module function)
```
`cycle()` advances the model by one 2 GHz period: the PLL (phase domain, `model/cdr.py`) moves
the clocks toward the phase that `phase_code` asks, `vctl` follows the loop filter, the
waveform (`model/pulse.py`, superposition of the front end's pulse on the plant's own seeded
PRBS7 symbols) is sampled at the eight slicers' instants, and each decision is
`v + offset_k + noise > threshold(thr_codes[k])`, packed as `din[4*u+s]` (the logic's port).
With `cal_en` the slicer inputs see zero differential (the CTLE's input nulled), so only each
slicer's offset and noise decide. With `lf_hold` vctl sits at the loop filter's preset and the
PLL does not lock. The symbols the plant sends stay in the plant: the logic sees `din` only.

Details (the model):
- Arguments. `seed` (a name or an integer) seeds the noise generator and the transmitter's and
  reference's start phases; it is not a PRBS seed. `prbs_seed` names the PRBS7 start state of
  `stimulus/tx_pam4.py` (one of its SEEDS; that file has no `model_default`).
  `slicer_offsets_v`: 8 input-referred offsets in V, in the thr_code order (A low, middle, high,
  edge, then B), zeros by default. `ring_scale` multiplies the ring table; the table of a real
  ring spans about 1.2-17 GHz, so 0.7 still reaches 4 GHz (at a faster band): the case that
  cannot reach the rate needs `slow_ring_scale(blocks)` (the fastest point 10 % short of
  4 GHz at +100 ppm; 0.21 on the example). `sj_uipp`, `sj_hz`: sinusoidal jitter on the
  transmitter (UI peak to peak).
- `thr_codes`: a list of 8 codes 0..255, or the 64-bit `thr_code` (slicer k in bits 8k+7:8k).
  Threshold of slicer k: `slicer.thr_offset_v + (code - 128) * slicer.thr_v_per_code`.
- `din` is an int, bit `4u+s`; u = 0 and 2 come from phase B (c180 data, c270 edge), u = 1 and 3
  from phase A (c0, c90), as `circuits/rx_lane.sp` wires the demultiplexers; each cycle starts
  at a c180 edge. Sampling instant = clock edge + `slicer.aperture_s`. One noise draw per
  sampling instant (the front end's noise is common to the slicers sampling together).
- `state`: `vctl_v`, `locked` (|PLL phase error| under 5 ps for 64 cycles running, vctl off the
  rails), `phase_error_s` (PLL, late > 0), `sampling_phase_s` (the phase-B data instant against
  the eye's CDR lock point, wrapped to +-UI/2: what the CDR should drive to about 0),
  `time_s`, `clk_2g_period_s`.
- The PLL: the XOR detector's periodic triangle (zero at the lock, peak at a quarter reference
  period), the loop filter solved exactly over 4 steps a cycle, vctl held inside
  `ring.vctl_range_v`. From the preset it locks within a few hundred cycles at any band that
  reaches 4 f_ref; at a band that cannot, vctl is driven to the end of the range and beats
  just inside it (no frequency detector), and `locked` stays false.
- Supply and temperature (`set_conditions`). Without a `drift` record (bench lane's, the example,
  the test records) only the ring moves, by `ring.df_dvdd_hz_per_v` and `ring.df_dtemp_hz_per_c`.
  With one, the record's own point and the measured corners are the nodes of a fan of
  triangles over the box (from the record's point to the corners in order round the box: four
  at tt, two at ss and ff, whose point is a corner), and the pulse (the waveform table, `dc_v`
  with it), `thr_v_per_code`, `thr_offset_v`, Icp and the ring's additive drift are linear
  inside each triangle and exact at every node (`model/plant.py` [B]); conditions outside the
  box raise `ValueError`. The noise, the aperture, the rotator's law, the loop filter and the
  slicer offsets stay at the record's values.
- Margin (`margin_reset`, `margin_min_v`): while tracking, every data decision's noiseless
  one-sided distance to its threshold (the sampled symbol of the plant's own stream, its
  offset included; the datasheet's sampling margin), the least kept. A bench figure: the logic
  never sees it.
- Cost: about 30-35 us of CPU a `cycle()` call (plain Python, no per-call arrays; the PRBS7
  stream is periodic, so the waveform is one precomputed table of 127 UI at 1/128 UI).

## How the model reads some keys (for the measurement functions)

- `front_end.pulse_v`: the main cursor must be positive (a unit +1 symbol gives a positive
  differential voltage at the slicer inputs); the model's time origin is the transmitter
  mid-edge of the symbol (t0_s is counted from there).
- `front_end.compress_per_v2` (c) and the pulse: the front end is a Wiener model, a linear pulse
  behind which a memoryless odd cubic compresses the CTLE's large swings (`model/pulse.py` [S]):
      v(t) = dc_v + g(x(t)),   x(t) = sum_n a_n p(t - n UI),   g(x) = x + c x^3
  For c < 0, g turns at x_turn = 1 / sqrt(-3 c) and is held at g(+-x_turn) beyond it. A record
  without the key is linear (c = 0). `benches/wave.py` fit_wiener_pulse fits p, dc_v and c on
  the seeded PRBS7 run from the first to the last launch + t0_s (the idle tail left out), by
  alternating passes (the linear pulse on the decompressed output; a1, a3 by least squares of
  y - dc_v = a1 L + a3 L^3 on its sum L; the output decompressed by Newton, a sample beyond the
  cubic's peak held there), until a pass moves the cubic term at the largest swing and the rms
  residual by less than a tenth of that residual (or 1e-4 of the swing); then p = a1 p_lin and
  c = a3 / a1^3. It fails when the passes do not converge in 30 or when 1 + 3 c x^2 <= 0 inside
  the fitted swing (g not monotonic there).
- `front_end.boosts`, `front_end.boost_code`: `Pulse(blocks, boost_code=k)` reads the record of
  code k (the top level for its own code); `pulse.boost_codes(blocks)` lists the codes. The
  top level is always the default code's, so a reader of the top level alone sees the record of
  the benches' default boost.
- `front_end.channel`: bench model measures the record on the bench channel ("bench");
  `benches/blocks/front_end.py` blocks_on_channel(run, blocks, channel) gives a copy with the
  front end measured on another host channel, without the `drift` record (its pulses are the
  bench channel's) and with a `channel_note` saying so.
- `rotator.ref_after_c0_s`: read as lead(code) up to a constant; it must rise with the code by
  about 3.9 ps a code (modulo 250 ps); the model unwraps it by quarters of 1 ns.
- `rotator.law` (bench model's; bench lane's record holds none): the budget's rotator INL and DNL
  are `inl_max_lsb` and `dnl_max_lsb` times `lsb_s` (`model/budget.py` [B6]); a record without
  it takes them from `rotator.codes` (every 32nd code), and its budget's source says so.
  `model/blocks.py` checks its keys and that it holds all 256 codes and 256 leads; bench model's
  figures (`budget(require_measured=True)`) refuse a record without it. The plant and the CDR's
  time domain read the rotator's law from `rotator.codes` and `ref_after_c0_s`, not from it.
- `pll_step`: `phase_error_s[k]` is c0 minus its lock point at `t_s[k]` (late > 0), one value a
  reference period, starting at `t_s[0]` with the error `step_s` and vctl at its lock value (a
  pure phase step: for example a rotator code step at lock). The model compares the response
  1 / (1 + L) to that step from `t_s[0]` (model/cdr.py, pll_step_check). A run that starts with
  vctl off its lock value is a frequency step and would not compare.
- `ring.f_hz`: a larger band code is slower; `df_dvdd_hz_per_v` and `df_dtemp_hz_per_c` are
  applied to every band (without a drift record; with one, `ring_df_hz` of its corners is).
- `drift.points[k].front_end.pulse_v`: as many samples as `front_end.pulse_v`, on its time grid
  (t0_s, dt_s), so that the plant adds the pulses sample by sample; its `compress_per_v2` (optional:
  without it the point takes the top level's) is the corner's own cubic at the record's boost code.

## The model's functions (`model/`)

- `pulse.py`: `Pulse(blocks)` with `.waveform(symbols, t_s)` and `.samples_at(symbols,
  t_sample_s)` (t = 0 at the transmitter mid-edge of `symbols[0]`, symbol n launched at n UI,
  nothing sent before it: in the lane bench's terms t = 0 is `tx_pam4.launch_time_s(0) +
  EDGE_S / 2`); `pda_eyes`, `pda_scan`, `pda_figures` (peak distortion, each eye's worst height
  at a phase and its width over phases); `lock_time_s` (where the bang-bang CDR settles);
  `inner_eye_height_v(levels, samples_v)`; `sampling_margin_v(levels, samples_v, thresholds_v)`.
- Sampling margin (the datasheet's definition): over the compared symbols and the three data
  thresholds of the slicers that sampled each one, the least one-sided distance from the
  sample to the threshold on the side the symbol's level lies (v - thr above it, thr - v below
  it); negative when a decision is wrong.
- `report.py`: `figures(blocks) -> dict` (jtran_bandwidth_mhz, jtran_peaking_db,
  ber1e12_voltage_margin_mv, ber1e12_timing_margin_ui, jtol_500khz_uipp, the budget rows, ...),
  `compare_with_lane(blocks, symbols_sent, compared, t_sample_s, thresholds_v, lane_eye_height_v,
  lane_margin_v)` for the model-against-transistor rows; `python -m model.report BLOCKS.json`.
- `loop.py`: what the budget and the CDR's time domain share: the ring's curve and the lock
  point (`lock_point`), the PLL (`pll_matrices`, `pll_bandwidth`, `pll_step_check`), the
  rotator's law and linearity, `CdrGains` read from the RTL. The model reads top-down: pulse ->
  loop -> budget -> cdr -> report, no module importing one after it (tests/test_model_layers.py).
- `budget.py`: `budget(blocks, Assumptions(), require_measured)`, the rows (each term with its
  source) and the two margins at 1e-12; `timing_window_s`, the window of the tolerance at 1e-12.
  Its voltage noise is `front_end.noise_vrms` and `slicer.noise_vrms` in quadrature, and the
  trim's residual is derived from `front_end.noise_vrms`, `slicer.noise_fit_vrms`,
  `slicer.noise_dac_v2_per_hz` and `rtl/offset_trim.sv`'s CountWords (its [T]); a record without
  the slicer's noise keys keeps the assumed 0.5 mV residual and the front end's noise alone.
- `cdr.py`: the bit-true `CdrLogic` stand-in of the logic's CDR, `CdrVotes`, the time-domain runs,
  `jitter_transfer`, `jitter_tolerance` (criterion "window", at 1e-12, and "errors", error-free);
  it re-exports loop.py's names.

## The logic's CDR as the model takes it (`model/cdr.py`, CdrGains)

The model's CDR is the RTL's: `CdrGains` takes its defaults from the `parameter int` lines of
`rtl/cdr_vote.sv` (a missing or non-literal parameter, or an override in `rx_logic`, raises
`ValueError`), and `CdrLogic` follows `cdr_vote.sv` step by step (its docstring names the RTL
lines). The rule: every pair of consecutive data symbols whose middle decisions differ votes
with the edge slicer between them (late +1 when the edge equals the new symbol's middle
decision, early -1 when it equals the old one's); every `DecimWords` = 4 words b = sign(sum of
votes) (0 on a tie); the integral register adds Ki b (clamped at IntegMaxLsb); the accumulator
(8 code bits over 12 fraction bits) adds Kp b plus the integral; phase_code is its top 8 bits.
Kp = 1280 (0.3125 code), Ki = 16 (1/256 code), IntegMaxLsb = 8192 (976 ppm at D 4). From the
first cycle of the next word to the new code in force: 11 clk_2g cycles (the deserialiser's
registers, raw_q in rx_logic, acc_q in cdr_vote, phase_q in rx_logic). A higher code moves the
clocks earlier (late -> code up).

The gains were set on the measured blocks records (`build/dev/h6/blocks_{tt,ss,ff}_final3`,
runs `build/dev/h9/sweep*_*.jsonl`): the example record's D 8 / Kp 2560 / Ki 64 peaked
1.14 dB at 0 ppm on them (`docs/failures/cdr_vote-jitter-transfer.md`). D 4 keeps the slew
(Kp / D) and the integral gain per time (Ki / D^2) and halves the step and the age of a vote.
On those records, over -100 / 0 / +100 ppm and two noise seeds: jitter-transfer bandwidth
7.04-8.03 MHz, peaking at most 0.54 dB, jitter tolerance at 500 kHz 0.914-1.004 UIpp at tt and
ff, and 0 at ss (there the budget's timing window, -7.5 / +3.2 ps, is narrower than the loop's own
dither: an eye limit, not a gain). Where `model.report.figures` reports "the worst" it takes the
largest bandwidth, the largest peaking and the least tolerance over the three offsets (the 0 ppm
run peaks most: no frequency offset rotates the code).
