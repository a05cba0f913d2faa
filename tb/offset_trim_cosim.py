"""cocotb side of the slicer_offset bench (benches/slicer_offset.py): the logic's own offset_trim
(rtl/offset_trim.sv, one copy a mismatch seed in tb/offset_trim_lockstep.sv) closed around the
transistors.

Environment: SLICER_OFFSET_JOB, the job file the bench writes (run record, seeds [[tag, seed]],
jobs, word_clock_ps, max_word_clocks, out: the result file). A job with "toggle_codes"
({tag: 8 codes}) closes the RTL around TogglePlant instead of the transistors (the tests' check
of the loop and the bit order: the RTL must find each toggle code).

The test resets the copies, pulses start_i, and then at every falling edge of the word clock reads
each seed's trial codes thr_o. When a busy seed's codes differ from those its raw_i was made for
(the first time: the start's codes, 128 each), the bench's SeedChain runs that seed's trim
trial at the new codes in the seed's ngspice (simulated time standing still meanwhile) and
raw_i gets the eight decisions, packed by raw_word, before the next rising edge; it is held
until the codes change again. The test ends when every copy shows done_o; it fails when that
takes more than max_word_clocks or a trial fails. A job with "chain" (one seed: the bench runs
one co-simulation a seed) then runs the seed's bisections at the zero codes in the same process
and ngspice (SeedChain.after_trim) and keeps their results under "chain".

Result file: {"word_clocks", "decks", "cpu_s", "seeds": {tag: {"zero": 8 codes, "fail": 8 bits,
"steps": [{"word", "codes", "decisions", "cal_offset_mv"}]}}, "chain" (with a chain job),
"error": null or the reason}.

raw_word packs the decisions in offset_trim's bit order (its header and rtl/README.md): slicer
k = 4 ph + s (ph 0 = phase A, 1 = phase B; s = 0 low, 1 middle, 2 high, 3 edge); raw bit
16 c + 4 u + s, cycle c = 0 ... 3, unit interval u: phase A samples u = 1, 3, phase B u = 0, 2,
so slicer k sets bits 16 c + 4 (2 ui + 1 - k / 4) + k % 4, ui = 0, 1: eight samples a word.
"""

import json
import os
import pathlib
import resource
import time
import traceback

ROOT = pathlib.Path(__file__).resolve().parents[1]
SLICERS = 8
CYCLES = 4          # 2 GHz cycles in a word
UIS = 2             # unit intervals of one phase in a 2 GHz cycle


def slicer_bits(k):
    """The raw_i bits that carry slicer k's samples (8 a word), in offset_trim's order."""
    if isinstance(k, bool) or not isinstance(k, int) or not 0 <= k < SLICERS:
        raise ValueError(f"slicer index must be 0 ... 7, not {k!r}")
    return [16 * c + 4 * (2 * ui + 1 - k // 4) + k % 4 for c in range(CYCLES) for ui in range(UIS)]


def raw_word(decisions):
    """The 64-bit raw word in which every sample of slicer k is decisions[k] (0 or 1)."""
    if len(decisions) != SLICERS:
        raise ValueError(f"need {SLICERS} decisions, got {len(decisions)}")
    word = 0
    for k, decision in enumerate(decisions):
        if decision not in (0, 1, True, False):
            raise ValueError(f"decision of slicer {k} must be 0 or 1, not {decision!r}")
        if decision:
            for bit in slicer_bits(k):
                word |= 1 << bit
    return word


def split(value, count, width):
    """count fields of `width` bits of an integer, field 0 in the low bits."""
    if value < 0 or value >> (count * width):
        raise ValueError(f"value does not fit {count} fields of {width} bits")
    return [(value >> (width * j)) & ((1 << width) - 1) for j in range(count)]


def codes_of(value, seeds):
    """[[8 codes] a seed] of a lockstep thr_o / zero_o vector (seed j in bits 64 j + 63 ... 64 j)."""
    return [split(word, SLICERS, 8) for word in split(value, seeds, 64)]


def bits_of(value, seeds):
    """[[8 bits] a seed] of the lockstep fail_o vector."""
    return [split(byte, SLICERS, 1) for byte in split(value, seeds, 8)]


def pack(words, width=64):
    """One integer of the fields `words` (field 0 in the low bits)."""
    value = 0
    for j, word in enumerate(words):
        if word < 0 or word >> width:
            raise ValueError(f"field {j} does not fit {width} bits")
        value |= word << (width * j)
    return value


class TogglePlant:
    """A stand-in for the transistors (tests only): slicer k of seed `tag` decides 1 while its code
    is at most toggles[tag][k] (-1: never)."""

    def __init__(self, toggles):
        self.toggles = {tag: [int(c) for c in codes] for tag, codes in toggles.items()}
        if any(len(codes) != SLICERS for codes in self.toggles.values()):
            raise ValueError(f"toggle_codes needs {SLICERS} codes a seed")
        self.decks = 0

    def decide(self, codes_by_tag):
        self.decks += len(codes_by_tag)
        return {tag: ([int(code <= toggle) for code, toggle in zip(codes, self.toggles[tag])], 0.0)
                for tag, codes in codes_by_tag.items()}


try:
    import cocotb
    from cocotb.clock import Clock
    from cocotb.triggers import ClockCycles, FallingEdge
except ImportError:        # the pure helpers above serve the tests without a simulator
    cocotb = None


if cocotb is not None:
    @cocotb.test()
    async def trim(dut):
        job = json.loads(pathlib.Path(os.environ["SLICER_OFFSET_JOB"]).read_text())
        out = pathlib.Path(job["out"])
        record = {"error": None, "seeds": {}}
        t0 = time.time()
        try:
            if "toggle_codes" in job:
                plant = TogglePlant(job["toggle_codes"])
            else:
                from benches import trim as trim_chain  # noqa: PLC0415
                plant = trim_chain.SeedChain(job)
            tags = [tag for tag, _ in job["seeds"]]
            n = len(tags)
            cocotb.start_soon(Clock(dut.clk_i, int(job["word_clock_ps"]), unit="ps").start())
            dut.rst_ni.value = 0
            dut.start_i.value = 0
            dut.raw_i.value = 0
            await ClockCycles(dut.clk_i, 2)
            dut.rst_ni.value = 1
            await ClockCycles(dut.clk_i, 2)
            await FallingEdge(dut.clk_i)
            dut.start_i.value = 1
            await FallingEdge(dut.clk_i)
            dut.start_i.value = 0
            made_for = [None] * n          # the codes each seed's raw word was made for
            raw = [0] * n
            steps = {tag: [] for tag in tags}
            word = 0
            while True:
                codes = codes_of(int(dut.thr_o.value), n)
                busy = split(int(dut.busy_o.value), n, 1)
                done = split(int(dut.done_o.value), n, 1)
                if all(done):
                    break
                changed = {tags[j]: codes[j] for j in range(n) if busy[j] and codes[j] != made_for[j]}
                if changed:
                    got = plant.decide(changed)
                    for j, tag in enumerate(tags):
                        if tag in got:
                            decisions, cal_offset_v = got[tag]
                            raw[j] = raw_word(decisions)
                            made_for[j] = codes[j]
                            steps[tag].append({"word": word, "codes": codes[j], "decisions": [int(d) for d in decisions],
                                               "cal_offset_mv": cal_offset_v * 1e3})
                    dut.raw_i.value = pack(raw)
                    dut._log.info("word %d: %d decks (%d in all)", word, len(changed), plant.decks)
                if not any(busy):
                    raise RuntimeError(f"word {word}: seeds neither busy nor done: {[tags[j] for j in range(n) if not done[j]]}")
                word += 1
                if word > int(job["max_word_clocks"]):
                    raise RuntimeError(f"offset_trim did not finish within {job['max_word_clocks']} word clocks")
                await FallingEdge(dut.clk_i)
            zero = codes_of(int(dut.zero_o.value), n)
            fail = bits_of(int(dut.fail_o.value), n)
            for j, tag in enumerate(tags):
                record["seeds"][tag] = {"zero": zero[j], "fail": fail[j], "steps": steps[tag]}
            record["word_clocks"] = word
            record["decks"] = plant.decks
            if job.get("chain"):          # the seed's bisections, in the same process and ngspice
                record["chain"] = plant.after_trim(zero[0])
        except Exception as error:  # the bench reads the reason from the result file
            record["error"] = f"{type(error).__name__}: {error}"
            record["traceback"] = traceback.format_exc()
            raise
        finally:
            kids = resource.getrusage(resource.RUSAGE_CHILDREN)
            record["cpu_s_decks"] = kids.ru_utime + kids.ru_stime
            record["wall_s"] = time.time() - t0
            out.write_text(json.dumps(record, indent=1))
