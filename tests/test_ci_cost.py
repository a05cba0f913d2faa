"""CI's cost table (.ci/cost.py) from a made-up accounting file: the tree, the labels, the programs.
Nothing here turns the kernel's accounting on or off."""

import importlib.util
import pathlib
import struct

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("ci_cost", ROOT / ".ci" / "cost.py")
cost = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cost)

START = 1_800_000_000


def record(pid, ppid, start, user_s, sys_s, comm):
    """One acct_v3 record; times as comp_t with exponent 0 (at most 81.91 s) or 1."""
    def comp(seconds):
        ticks = round(seconds * cost.AHZ)
        return ticks if ticks < 0x2000 else (1 << 13) | (ticks >> 3)
    return cost.RECORD.pack(0, 3, 0, 0, 0, 0, pid, ppid, start, 0.0, comp(user_s), comp(sys_s), 0, 0, 0, 0, 0, 0,
                            comm.encode())


def test_comp_t():
    assert cost.comp_t(150) == 1.5
    assert cost.comp_t((1 << 13) | 1000) == 80.0      # 1000 x 8 ticks


def test_table_places_processes_by_bench_and_program(tmp_path, capsys):
    root = 500
    rows = [record(601, 600, START + 5, 40.0, 1.0, "ngspice"),     # under the lane bench's python (600)
            record(602, 600, START + 6, 2.0, 0.0, "sh"),
            record(600, 550, START + 4, 10.0, 0.5, "python3.11"),  # the bench's process, labelled
            record(700, 550, START + 8, 30.0, 0.0, "vvp"),         # signoff's child, under no bench
            record(550, root, START + 1, 3.0, 0.0, "signoff"),
            record(801, 1, START + 9, 5.0, 0.0, "ngspice"),        # orphan, labelled as a fault's run
            record(802, 1, START + 9, 7.0, 0.0, "ngspice"),        # orphan, never seen: outside
            record(900, 1, START - 100, 99.0, 0.0, "python3")]     # before CI started: left out
    (tmp_path / "pacct").write_bytes(b"".join(rows))
    (tmp_path / "labels.tsv").write_text(
        f"550\t{START + 1.2}\tsignoff\t\n"
        f"600\t{START + 4.3}\tsignoff\t/w/build/signoff/n/spec/lane/tt\n"
        f"801\t{START + 9.1}\tsignoff\t/w/build/signoff/n/faults/thr/run/spec/model/ss\n")
    assert cost.report(tmp_path, root, START) == 0
    text = (tmp_path / "cost.md").read_text()
    assert "1 records outside it" in text
    lane = next(line for line in text.splitlines() if line.startswith("| spec: lane tt |"))
    assert lane.startswith(f"| spec: lane tt | {(40 + 1 + 2 + 10.5) / 60:.1f} |")
    assert "| fault thr: model ss |" in text
    assert "| CI signoff (signoff's own steps) |" in text
    header = next(line for line in text.splitlines() if line.startswith("| run |"))
    assert "ngspice" in header and "logic simulator (vvp)" in header and "python" in header


def test_refused_accounting_says_so(tmp_path, capsys):
    (tmp_path / "refused.txt").write_text("Operation not permitted\n")
    assert cost.report(tmp_path, 1, START) == 0
    assert "no table" in capsys.readouterr().out


def test_torn_file_is_an_error(tmp_path):
    (tmp_path / "pacct").write_bytes(b"\0" * 65)
    with pytest.raises(ValueError):
        cost.report(tmp_path, 1, START)
