"""Tests of model/cdr.py: the PLL's linear loop, the rotator's law, the bang-bang CDR."""

import json
import math
import pathlib
import re
import shutil
import subprocess
import tempfile

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
from model import cdr  # noqa: E402

EXAMPLE = ROOT / "tests" / "cases" / "blocks_example.json"
LSB_S = 1e-9 / 256


@pytest.fixture()
def blocks():
    return json.loads(EXAMPLE.read_text())


def test_pll_matches_the_loop_filter_header(blocks):
    """Guards [P1-P4] against circuits/loop_filter.sp: R1 2.7k, C1 3.7p, C2 0.23p, Kpd 12.7 uA/rad,
    Kvco 8 GHz/V give a closed-loop -3 dB at 98 MHz with 1.5 dB of peaking."""
    blocks["rotator"]["icp_a_per_s"] = 12.7e-6 * 2 * math.pi * 1e9
    f3, peak = cdr.pll_bandwidth(blocks, kvco=8e9)
    assert f3 == pytest.approx(98e6, rel=0.05, abs=0)
    assert peak == pytest.approx(1.5, abs=0.2)


def test_pll_second_order_bandwidth(blocks):
    """Guards the state form against the textbook type-II loop (Gardner 1980): with C2 << C1,
    wn^2 = Icp Kv / C1 and 2 zeta wn = Icp Kv R1; at zeta = 1/sqrt(2) the -3 dB point is
    sqrt(2 + sqrt 5) fn = 2.058 fn."""
    kv = 8e9 / 4e9
    icp = blocks["rotator"]["icp_a_per_s"]
    fn = 20e6
    wn = 2 * math.pi * fn
    c1 = icp * kv / wn ** 2
    r1 = 2 * (1 / math.sqrt(2)) * wn / (icp * kv)
    blocks["loop_filter"].update({"r1_ohm": r1, "c1_f": c1, "c2_f": c1 * 1e-5})
    f3, _ = cdr.pll_bandwidth(blocks, kvco=8e9)
    assert f3 == pytest.approx(2.058 * fn, rel=0.02, abs=0)


def test_pll_step_cross_check(blocks):
    """Guards pll_step_check: the record's step (the plant's nonlinear loop in the example)
    and the linear model agree; a doubled C1 would not."""
    check = cdr.pll_step_check(blocks)
    assert check["rms_difference_s"] < 0.1e-12
    assert check["overshoot_model_s"] == pytest.approx(check["overshoot_measured_s"], rel=0.1, abs=0)
    blocks["loop_filter"]["c1_f"] *= 2
    assert cdr.pll_step_check(blocks)["rms_difference_s"] > 0.3e-12


def test_rotator_law(blocks):
    """Guards the unwrapping of ref_after_c0_s: 256 codes span one reference period, rising by
    one LSB a code, and the example's 0.3 LSB INL is read back."""
    lead = cdr.rotator_lead_s(blocks)
    assert lead.size == 256
    assert np.all(np.diff(lead) > 0)
    assert (lead[-1] - lead[0]) == pytest.approx(255 * LSB_S, rel=0.01, abs=0)
    inl, dnl = cdr.rotator_linearity(blocks)
    assert inl == pytest.approx(0.3, abs=0.05)
    assert dnl < 0.1


def test_lock_point_and_kvco(blocks):
    """Guards lock_point: the example's code 11 reaches 4 GHz at 0.345 V with about 8 GHz/V."""
    band, vctl, kvco = cdr.lock_point(blocks)
    assert band == 11
    assert vctl == pytest.approx(0.345, abs=0.005)
    assert kvco == pytest.approx(7.8e9, rel=0.05, abs=0)
    blocks["ring"]["f_hz"] = [[f * 0.2 for f in row] for row in blocks["ring"]["f_hz"]]
    with pytest.raises(ValueError, match="no band"):
        cdr.lock_point(blocks)


def _din(levels, edges):
    """din of one 2 GHz cycle from four levels and four edge bits (thermometer lo mid hi)."""
    word = 0
    for u, (a, e) in enumerate(zip(levels, edges)):
        count = {-3: 0, -1: 1, 1: 2, 3: 3}[a]
        bits = [1 if count > s else 0 for s in range(3)] + [e]
        for s, bit in enumerate(bits):
            word |= bit << (4 * u + s)
    return word


def test_vote_sign_late_and_early():
    """Guards [C1, C2, C4] (rtl/cdr_vote.sv: is_early / is_late and the vote): an edge equal to the new data's
    middle decision is late and raises the code (clocks earlier); an edge equal to the old data's
    is early and lowers it; every crossing of the middle threshold votes (the RTL's rule, -3 -> +1
    too), and pairs with no middle crossing do not."""
    gains = cdr.CdrGains(kp_lsb=4096, ki_lsb=0, decimation_words=1, latency_cycles=0)
    levels = [3, -3, 1, -1]                      # every pair crosses the middle (the last into the next 3)
    late = [0, 1, 0, 1]                          # e_n = mid(a_{n+1}): after 3 comes -3 -> edge 0
    early = [1, 0, 1, 0]
    up = cdr.CdrLogic(gains, code=100)
    down = cdr.CdrLogic(gains, code=100)
    for _ in range(8):                           # two words
        up.cycle(_din(levels, late))
        down.cycle(_din(levels, early))
    assert up.code == 102 and down.code == 98
    skew = cdr.CdrLogic(gains, code=100)
    for _ in range(8):
        skew.cycle(_din([-3, 1, -3, 1], [1, 0, 1, 0]))   # -3 -> +1 crosses the middle: late votes
    assert skew.code == 102
    flat = cdr.CdrLogic(gains, code=100)
    for _ in range(8):
        flat.cycle(_din([1, 3, 1, 3], [0, 1, 0, 1]))     # no middle crossing after the first pair
    assert flat.code == 99                      # only the first pair votes (reset last_d 0 -> +1, edge 0: early)


def test_latency_is_the_rtl_pipeline():
    """Guards RTL_LATENCY_CYCLES (rtl/deser_1to4.sv, rtl/rx_logic.sv raw_q and phase_q,
    rtl/cdr_vote.sv acc_q): a vote on the word of cycles 0-3 is the phase_code of cycle 15 (11
    cycles after the next word's first), not earlier."""
    gains = cdr.CdrGains(kp_lsb=4096, ki_lsb=0, decimation_words=1)
    assert gains.latency_cycles == 11
    logic = cdr.CdrLogic(gains, code=100)
    codes = [100]                                # the code of cycle 0
    for _ in range(20):
        codes.append(logic.cycle(_din([3, -3, 3, -3], [0, 1, 0, 1])))   # late: code up, a word at a time
    assert codes[:15] == [100] * 15 and codes[15] == 101 and codes[19] == 102


def test_gains_are_read_from_the_rtl(tmp_path):
    """Guards the single source of the gains: CdrGains' defaults are rtl/cdr_vote.sv's parameter
    lines, which rx_logic does not override (the model and the RTL once disagreed: D 8 / Kp 2560 / Ki 48 against D 4 / Kp 4096 /
    Ki 16), and a missing or unparsed parameter is an error, not a default."""
    text = (ROOT / "rtl" / "cdr_vote.sv").read_text()
    params = cdr.rtl_parameters(text)
    g = cdr.CdrGains()
    assert (g.decimation_words, g.kp_lsb, g.ki_lsb, g.integ_max_lsb, g.frac_bits, g.phase_code_delays) == (
        params["DecimWords"], params["KpLsb"], params["KiLsb"], params["IntegMaxLsb"], params["PhaseFracBits"],
        params["PhaseCodeDelays"])
    assert (g.lock_window_updates, g.lock_max_imbalance, g.lock_windows) == (
        params["LockWindowUpdates"], params["LockMaxImbalance"], params["LockWindows"])
    for name in cdr.RTL_CDR_PARAMETERS:
        cut = "\n".join(line for line in text.splitlines() if f" {name} " not in line)
        with pytest.raises(ValueError, match=name):
            cdr.rtl_parameters(cut)
    with pytest.raises(ValueError, match="KpLsb"):
        cdr.rtl_parameters(re.sub(r"(parameter int KpLsb\s*=\s*)", r"\g<1>2 * ", text))
    assert cdr.rtl_parameters("  parameter int KpLsb = 16'd2_816,  // x", ("KpLsb",)) == {"KpLsb": 2816}
    with pytest.raises(ValueError, match="missing"):
        cdr.read_rtl_parameters(ROOT / "rtl" / "no_such_file.sv")
    top = tmp_path / "rx_logic.sv"                # a top that overrides the defaults the model reads
    top.write_text("  cdr_vote #(.KpLsb(1)) u_cdr (")
    with pytest.raises(ValueError, match="sets cdr_vote's parameters"):
        cdr.read_rtl_parameters(top=top)


def _rtl_words(stim, n_words):
    """Runs rtl/deser_1to4.sv and rtl/cdr_vote.sv in Icarus, joined as rx_logic joins them (the word
    and its crossing count, made by deser_1to4 a clk_2g cycle at a time, taken into word_clk, then
    read by cdr_vote), on stim (a list of (raw, en, hold, offs)): each raw word enters as its four
    clk_2g cycles of din (cycle c = raw[16c +: 16]), its en and hold are taken with it, and its offs
    (added to phase_o alone) from the word clock that reads it; returns, per word that cdr_vote
    reads, its (phase_o, integ_o, locked_o) after that word clock.
    din is 0 before the first word, so the first pair's reference is 0, as CdrLogic starts."""
    tmp = pathlib.Path(tempfile.mkdtemp(prefix="cdr_vote_", dir=ROOT / "build")) if (ROOT / "build").is_dir() \
        else pathlib.Path(tempfile.mkdtemp(prefix="cdr_vote_"))
    (tmp / "stim.hex").write_text("".join(f"{(o << 66) | (h << 65) | (e << 64) | r:020x}\n" for r, e, h, o in stim))
    (tmp / "tb.sv").write_text(f"""`timescale 1ns/1ps
module tb;
  reg clk = 1'b0, rst_n = 1'b1;   // a real falling edge below for the asynchronous reset
  reg [15:0] din = 16'd0;
  wire wclk, wport, cross_2g; wire [63:0] raw_2g; wire [5:0] bal_2g;
  deser_1to4 deser (.clk_2g_i(clk), .rst_ni(rst_n), .din_i(din), .word_clk_o(wclk), .wclk_port_o(wport),
                    .raw_o(raw_2g), .bal_o(bal_2g), .cross_o(cross_2g));
  reg [63:0] raw_q; reg [5:0] bal_q; reg cross_q;        // rx_logic's word_clk registers
  reg en = 1'b0, hold = 1'b0; reg [7:0] offs = 8'd0;
  wire [7:0] phase; wire [15:0] integ; wire locked;
  cdr_vote dut (.clk_i(wclk), .rst_ni(rst_n), .bal_i(bal_q), .cross_i(cross_q), .en_i(en), .hold_i(hold),
                .offs_i(offs), .bias_i(6'd0), .phase_o(phase), .integ_o(integ), .locked_o(locked));
  reg [79:0] stim [0:{n_words - 1}];
  integer k_din = 0, k_raw = -1, k_q = -1, k_pend = -1, fd;
  reg [79:0] w;
  initial begin
    $readmemh("stim.hex", stim);
    fd = $fopen("out.txt", "w");
    #1 rst_n = 1'b0;
    #4 rst_n = 1'b1;
  end
  always #1 clk = ~clk;
  // din for the clk_2g edge to come: din_q takes it there, and deser_1to4 reads it as cycle
  // cnt_q + 1 of a word at the edge after
  reg started = 1'b0;              // the first word from its cycle 0
  always @(negedge clk) if (rst_n) begin
    if (deser.cnt_q == 2'd3) started = 1'b1;
    if (started && k_din < {n_words}) begin
      w = stim[k_din];
      din = w[16 * ((deser.cnt_q + 2'd1) % 4) +: 16];
      if (deser.cnt_q == 2'd2) begin k_pend = k_din; k_din = k_din + 1; end
    end else din = 16'd0;
  end
  always @(posedge clk) if (deser.cnt_q == 2'd3) k_raw <= k_pend;   // deser_1to4 loads the word
  integer k_out;                 // the word that cdr_vote reads at this word clock
  always @(posedge wclk) begin
    k_out = k_q;
    if (k_out >= 0) begin
      #0.1 $fwrite(fd, "%0d %0d %0d %0d\\n", phase, integ, locked, k_out);
      if (k_out == {n_words - 1}) begin $fclose(fd); $finish; end
    end
  end
  always @(posedge wclk) begin
    raw_q <= raw_2g; bal_q <= bal_2g; cross_q <= cross_2g;
    k_q <= k_raw;
    if (k_raw >= 0) begin w = stim[k_raw]; {{hold, en}} <= w[65:64]; end
    if (k_q >= 0) begin w = stim[k_q]; offs <= w[73:66]; end   // phase_o after the word's own clock
  end
endmodule
""")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH: the RTL comparison cannot run")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp / "sim"), str(ROOT / "rtl" / "deser_1to4.sv"),
                    str(ROOT / "rtl" / "cdr_vote.sv"), str(tmp / "tb.sv")],
                   check=True, capture_output=True, text=True)
    subprocess.run(["vvp", "-n", str(tmp / "sim")], cwd=tmp, check=True, capture_output=True, text=True)
    rows = [tuple(int(x) for x in line.split()) for line in (tmp / "out.txt").read_text().splitlines()]
    shutil.rmtree(tmp)
    if [r[3] for r in rows] != list(range(n_words)):
        pytest.fail("the RTL's word clocks did not read the stimulus's words once each, in order")
    return [r[:3] for r in rows]


def test_cdr_logic_is_bit_true_to_the_rtl():
    """Guards CdrLogic.word against rtl/cdr_vote.sv itself, with the word's crossing count that
    rtl/deser_1to4.sv makes for it (Icarus, the parameters as in the file):
    the same raw words, enable, hold and offset give the same phase_o, integral word and lock flag
    at every word clock, through a run that saturates the integral (clamp), locks, holds and idles.
    The vote bias is held at 0, where the RTL's votes are those before it."""
    rng = np.random.default_rng(5)
    stim = []

    def words(count, p_late, en=1, hold=0, offs=0):
        for _ in range(count):
            mid = rng.integers(0, 2, 17)                 # mid[0]: last symbol of the previous word (unused)
            raw = 0
            for n in range(16):
                nxt = int(mid[n + 1]) if n < 15 else int(rng.integers(0, 2))
                late = rng.random() < p_late
                edge = nxt if late else 1 - nxt          # late: edge = the next symbol's middle decision
                raw |= (int(mid[n + 1]) << (4 * n + 1)) | (edge << (4 * n + 3)) | (int(rng.integers(0, 2)) << (4 * n))
            stim.append((raw, en, hold, offs))
    g = cdr.CdrGains()
    words(3, 0.5, en=0)
    words(g.decimation_words * (g.integ_max_lsb // max(1, g.ki_lsb) + 40), 0.9)   # late: the integral clamps
    words(g.decimation_words * g.lock_window_updates * (g.lock_windows + 2), 0.5)  # balanced: lock sets
    words(200, 0.5, hold=1, offs=0xF3)                   # held with an offset (the margin scan's phase item)
    words(100, 0.1, en=0)                                # idle
    words(600, 0.2)                                      # early votes again
    rtl = _rtl_words(stim, len(stim))
    logic = cdr.CdrLogic()
    model = []
    for raw, en, hold, offs in stim:
        phase = logic.word(raw, bool(en), bool(hold), offs)
        model.append((phase, logic.integ & 0xFFFF, int(logic.locked)))
    assert len(rtl) == len(model)
    bad = [k for k, (a, b) in enumerate(zip(rtl, model)) if a != b]
    assert not bad, f"first difference at word {bad[0]}: RTL {rtl[bad[0]]}, model {model[bad[0]]}"
    integ = [r[1] - (1 << 16) if r[1] >= 1 << 15 else r[1] for r in rtl]
    assert max(abs(v) for v in integ) == cdr.CdrGains().integ_max_lsb      # the clamp was reached
    assert any(r[2] for r in rtl) and not all(r[2] for r in rtl)            # the lock flag set and cleared


def _din_words(mid, edge, count):
    """din of every 2 GHz cycle (R, cycles) from per-symbol middle and edge decisions and the
    decided levels' counts (thermometer: lo = count > 0, mid, hi = count > 2, edge)."""
    runs, n_sym = mid.shape
    bits = np.stack([count > 0, mid, count > 2, edge], axis=2).astype(np.int64)      # (R, n, slicer)
    weights = 1 << np.arange(16, dtype=np.int64).reshape(4, 4)                          # bit 4u + s
    return (bits.reshape(runs, n_sym // 4, 4, 4) * weights[None, None]).sum(axis=(2, 3))


def test_simulate_runs_decisions_give_cdr_logic_codes(blocks):
    """Guards simulate_runs against CdrLogic (tied to rtl/cdr_vote.sv by the Icarus test above):
    the decisions of four batched runs (sinusoidal jitter, +-100 ppm, random jitter, and 1200
    ppm, past the integral's clamp), fed a cycle at a time to CdrLogic.cycle, give the code that
    each run had in force in every one of its cycles (votes, integral clamp, accumulator and the
    11-cycle latency), over 10,400 votes; the past failure: simulate() had its own numpy copy of
    the vote rule, tied to neither."""
    g = cdr.CdrGains()
    ppm = np.array([100.0, -100.0, 0.0, 1200.0])
    n_words = 2600 * g.decimation_words
    r = cdr.simulate_runs(blocks, g, n_words=n_words, sj_amp_s=np.array([6.25e-12, 0.0, 30e-12, 0.0]),
                          sj_hz=np.array([3e6, 0.0, 500e3, 0.0]), ppm=ppm, seed=np.array([3, 4, 5, 6]),
                          rj_rms_s=np.array([0.0, 2e-12, 1e-12, 0.0]), keep_bits=True)
    din = _din_words(r["mid"], r["edge"], r["count"])
    votes = 0
    for i in range(ppm.size):
        freq = int(np.clip(cdr.freq_lsb_for_ppm(g, ppm[i]), -g.integ_max_lsb, g.integ_max_lsb))
        logic = cdr.CdrLogic(g, code=0, freq_lsb=freq)
        codes = np.empty(din.shape[1], np.int64)
        for c, word in enumerate(din[i].tolist()):
            codes[c] = logic.code                    # the code in force in cycle c
            logic.cycle(word)
        bad = np.nonzero(codes != r["code_cycles"][i] % 256)[0]
        assert bad.size == 0, f"run {i}: first difference at cycle {bad[0]}"
        assert logic.integ == r["integ"][i]
        votes += n_words // g.decimation_words
    assert votes >= 10000
    # the 1200 ppm run needs more than the clamp (freq_lsb_for_ppm about -10,070): held at it
    assert cdr.freq_lsb_for_ppm(g, 1200.0) < -g.integ_max_lsb
    assert -g.integ_max_lsb <= r["integ"][3] <= -g.integ_max_lsb + 4 * g.ki_lsb
    assert len(set(np.unique(r["code_cycles"][0] % 256).tolist())) > 20   # the code moved


def test_cdr_votes_word_by_word_against_cdr_logic():
    """Guards CdrVotes.words on its own, on gains other than the built ones (D 3, PhaseCodeDelays
    1, a small clamp): random decisions of 12,000 words in three runs give CdrLogic.word's phase_o
    and integral after every word (12,000 votes)."""
    g = cdr.CdrGains(kp_lsb=700, ki_lsb=40, decimation_words=3, integ_max_lsb=600, phase_code_delays=1)
    rng = np.random.default_rng(11)
    runs, n_words = 3, 12000
    mid = rng.random((runs, 16 * n_words)) < 0.5
    edge = np.where(rng.random((runs, 16 * n_words)) < np.array([[0.3], [0.5], [0.8]]),
                    np.roll(mid, -1, axis=1), mid)                 # late (edge = the next symbol) or early
    batch = cdr.CdrVotes(g, runs, code=np.array([0, 100, 200]), freq_lsb=np.array([0, 300, -600]))
    acc = np.concatenate([batch.words(mid[:, k:k + 16 * 100], edge[:, k:k + 16 * 100])
                          for k in range(0, 16 * n_words, 16 * 100)], axis=1)
    for i, (code, freq) in enumerate(((0, 0), (100, 300), (200, -600))):
        logic = cdr.CdrLogic(g, code=code, freq_lsb=freq)
        for w in range(n_words):
            raw = 0
            for n in range(16):
                raw |= (int(mid[i, 16 * w + n]) << (4 * n + 1)) | (int(edge[i, 16 * w + n]) << (4 * n + 3))
            phase = logic.word(raw)
            assert phase == (acc[i, w] >> g.frac_bits) % 256, f"run {i}, word {w}"
        assert logic.integ == batch.integ[i]
    assert np.abs(batch.integ).max() == g.integ_max_lsb


def test_batched_runs_are_independent(blocks):
    """Guards the batching: a run gives the same clock phase, codes and errors alone as in a
    batch of three (each run draws from its own seeded generator)."""
    kwargs = dict(n_words=800, sj_hz=2e6, rj_rms_s=1e-12)
    batch = cdr.simulate_runs(blocks, sj_amp_s=np.array([0.0, 10e-12, 3e-12]), ppm=np.array([0.0, 100.0, -100.0]),
                              seed=np.array([1, 2, 3]), **kwargs)
    alone = cdr.simulate_runs(blocks, sj_amp_s=10e-12, ppm=100.0, seed=2, **kwargs)
    assert np.allclose(batch["theta_clk_s"][1], alone["theta_clk_s"][0], rtol=1e-12, atol=1e-21)   # BLAS rounding
    assert np.array_equal(batch["code"][1], alone["code"][0])
    assert batch["errors"][1] == alone["errors"][0]
    with pytest.raises(ValueError, match="seed"):
        cdr.simulate_runs(blocks, n_words=80, seed=1.5)


def test_frequency_offset_direction(blocks):
    """Guards the sign of the ppm: a fast reference (+100 ppm) makes the code fall, a slow one
    rise, by about ppm 1e-6 of the time in LSBs, with no error."""
    for ppm, sign in ((100.0, -1), (-100.0, 1)):
        r = cdr.simulate(blocks, n_words=4000, ppm=ppm, seed=3)
        codes = np.unwrap(r["code"] * 2 * np.pi / 256) * 256 / (2 * np.pi)
        drift_codes = codes[-1] - codes[1000]
        expected_codes = -ppm * 1e-6 * (len(codes) - 1 - 1000) * 16 * 125e-12 / LSB_S   # about -+49
        assert drift_codes == pytest.approx(expected_codes, abs=3)
        assert math.copysign(1, drift_codes) == sign
        assert r["errors"] == 0


def test_golden_section_finds_the_maximum():
    """Guards GoldenMax (the peaking's search, Kiefer 1953): on g(x) = 1 - (x - 0.37)^2 over
    [0, 1], eight steps narrow the bracket to 0.618^8 of it around 0.37, and the best value told
    is within that of the maximum; the past failure: the peaking was read on a 16-point grid (0.50
    dB where a finer grid read 0.66 dB)."""
    search = cdr.GoldenMax(0.0, 1.0)
    for _ in range(8):
        search.tell([1 - (x - 0.37) ** 2 for x in search.asks()])
    assert search.b - search.a == pytest.approx(cdr.GOLDEN ** 8, rel=1e-9)
    assert search.a <= 0.37 <= search.b
    assert search.best[0] == pytest.approx(1.0, abs=(cdr.GOLDEN ** 8) ** 2)
    with pytest.raises(ValueError, match="asked"):
        search.tell([0.0, 0.0, 0.0])


def test_bang_bang_jitter_transfer_bandwidth(blocks):
    """Guards the jitter-transfer run against the slew-limited bang-bang loop: with no noise,
    no integral path and no latency the -3 dB point of a sinusoid of amplitude A is
    2 SR / (pi^2 A / sqrt 2) = 0.2866 SR / A, SR = Kp LSB / (D words) (fundamental of the
    triangle the slewing loop makes). Kp 0.75 code, D 8: 8.4 MHz at 0.1 UIpp."""
    gains = cdr.CdrGains(kp_lsb=3072, ki_lsb=0, decimation_words=8, latency_cycles=0)
    sr = 0.75 * LSB_S / (8 * 16 * 125e-12)
    expected = 0.2866 * sr / (0.05 * 125e-12)
    f, g, bw, pk = cdr.jitter_transfer(blocks, gains, f_hz=np.array([2e6, 4e6, 6e6, 8e6, 11e6, 16e6, 24e6]),
                                       min_words=6000, settle_words=1000, ppm=0.0, noise_vrms=0.0, peak_steps=2)
    assert bw == pytest.approx(expected, rel=0.2, abs=0)
    assert abs(g[0]) < 0.5 and pk < 1.0


def test_built_gains_peaking_at_zero_ppm(blocks):
    """Guards the built gains (rtl/cdr_vote.sv: D 4, Kp 1280, Ki 16) against the 0 ppm peaking that
    D 8 / Kp 2560 / Ki 64 showed on the measured blocks records (1.14 dB, row: at most 1 dB;
    docs/failures/cdr_vote-jitter-transfer.md): at 0 ppm no frequency offset rotates the code, the
    case that peaks most. On the measured record at tt (tests/cases/blocks_tt_measured.json) the
    golden-section search reads 0.77 dB at 3.4 MHz (model.report, 16-point grid and 8 steps); here
    a shorter run of the same search (2-11.5 MHz, 6 steps) must stay under 1 dB with the bandwidth
    inside 1-10 MHz, and the slew Kp / D and the integral gain Ki / D^2 stay those of D 8 / Kp 2560
    / Ki 64 (the bandwidth and frequency tracking the gains were set for)."""
    g = cdr.CdrGains()
    assert g.kp_lsb * 8 == 2560 * g.decimation_words and g.ki_lsb * 64 == 64 * g.decimation_words ** 2
    measured = json.loads((ROOT / "tests" / "cases" / "blocks_tt_measured.json").read_text())
    f, gain, bw, pk = cdr.jitter_transfer(measured, g, f_hz=np.array([2e6, 2.63e6, 3.8e6, 5.49e6, 7.93e6, 11.5e6]),
                                          min_words=8000, settle_words=2000, ppm=0.0, refine_steps=2, peak_steps=6)
    assert pk < 1.0, f"peaking {pk:.2f} dB at 0 ppm (gains {np.round(gain, 2).tolist()} dB)"
    assert 1e6 <= bw <= 10e6


def test_jitter_tolerance_with_random_jitter(blocks):
    """Guards jitter_tolerance [B1, B4 drawn in the time domain]: the runs draw the budget's
    sigma_t and sigma_v (model/budget.py), the least is no more than the median, a small jitter
    passes and 5 UIpp fails; a random jitter four times the budget's tolerates less (the past
    failure: the tolerance assumed the random jitter's 1e-12 allowance as a fixed window and read
    0.06 UIpp at ss, a knife edge of that window)."""
    from model.budget import Assumptions, budget
    kwargs = dict(ppms=(0.0,), seeds=(7, 8), points=4, steps=3, periods=2, settle_words=1000)
    tol = cdr.jitter_tolerance(blocks, **kwargs)
    b = budget(blocks)
    assert tol["rj_rms_s"] == b["sigma_t_s"] and tol["noise_vrms"] == b["sigma_v"]
    assert 0.05 < tol["least"] <= tol["median"] < 4.0
    noisy = cdr.jitter_tolerance(blocks, assumptions=Assumptions(rj_rms_s=4 * b["sigma_t_s"]), **kwargs)
    assert noisy["rj_rms_s"] > 3 * tol["rj_rms_s"]
    assert noisy["least"] < tol["least"]
    with pytest.raises(ValueError, match="criterion"):
        cdr.jitter_tolerance(blocks, criterion="ber")


def test_jitter_tolerance_monotone_in_the_window(blocks):
    """Guards the window criterion (the tolerance at the budget's 1e-12, the stretch row's figure):
    a narrower window cannot tolerate more, and the runs draw the budget's random jitter and noise
    as the error-free runs do (the loop dithers as it would), the window judging the instants
    without the drawn jitter, which the window's Q sigma_t holds."""
    from model.budget import budget
    kwargs = dict(ppms=(100.0,), seeds=(7,), criterion="window", points=4, steps=3, periods=2)
    wide = cdr.jitter_tolerance(blocks, window_s=(-25e-12, 25e-12), **kwargs)
    narrow = cdr.jitter_tolerance(blocks, window_s=(-12e-12, 12e-12), **kwargs)
    assert 0 < narrow["least"] < wide["least"]
    b = budget(blocks)
    assert wide["window_s"] == (-25e-12, 25e-12) and wide["rj_rms_s"] == b["sigma_t_s"]
    assert wide["noise_vrms"] == b["sigma_v"]


def test_bad_gains_fail_clearly():
    """Guards CdrGains.check: decimation past 8 words (specification), a sign flag that is not a
    bit, an integral clamp the RTL's 16-bit register cannot hold, a fractional gain."""
    with pytest.raises(ValueError, match="decimation_words"):
        cdr.CdrGains(decimation_words=16).check()
    with pytest.raises(ValueError, match="phase_code_delays"):
        cdr.CdrGains(phase_code_delays=2).check()
    with pytest.raises(ValueError, match="integ_max_lsb"):
        cdr.CdrGains(integ_max_lsb=40000).check()
    with pytest.raises(ValueError, match="kp_lsb"):
        cdr.CdrGains(kp_lsb=1.5).check()
