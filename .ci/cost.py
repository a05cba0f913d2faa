"""CI's cost from the kernel's own process accounting: wall minutes, CPU minutes (user + system of
every process CI started), and a table per bench and corner and per program.

  cost.py on FOLDER           turn the kernel's process accounting on, into FOLDER/pacct (acct(2):
                              one record a process at its exit: pid, parent, start, user and
                              system CPU of all its threads, command name)
  cost.py sample FOLDER       every SAMPLE_S, note each living process that carries CI's phase
                              ($SRX_CI_PHASE) with its start and its $SIGNOFF_DIR (the bench run
                              it belongs to), in FOLDER/labels.tsv; runs until killed
  cost.py report FOLDER PID START_EPOCH_S
                              turn the accounting off and print the cost of the process tree of PID
                              (.ci/run's shell) since START_EPOCH_S; the same as Markdown in
                              FOLDER/cost.md

How a process is placed: the records form a tree (a process's record is written at its exit,
after its children's, each naming its parent). A process belongs to the bench run of its nearest
ancestor (or itself) that the sampler saw with a $SIGNOFF_DIR (signoff's bench folder
.../spec/BENCH/CORNER, or .../faults/FAULT/run/spec/BENCH/CORNER for a fault's copy), else to the
CI phase it was started in. A process whose parent ended before it is placed by its own label
when the sampler saw it, and is counted as "outside CI's tree" otherwise (its count is printed).
The program is the record's command name: ngspice, vvp (Icarus, the logic's simulator), tb_top (the
logic's simulator as Verilator builds it: the trainings of benches model and train), iverilog,
verilator with the C++ compiler, assembler and linker of its build, python, openroad, yosys, sta,
and "other" (make, shells, git, pip). ngspice run
as a shared library inside a Python process (the lane's data run, the offset trials of bench
slicer_offset) counts as Python there.

Process accounting is the machine's one switch: two CI runs on one machine at once take it from
each other, and a machine that refuses it (no CAP_SYS_PACCT) gets no table, said plainly.
"""

import collections
import ctypes
import os
import pathlib
import re
import struct
import sys
import time

RECORD = struct.Struct("<BBHIIIIIIf8H16s")    # struct acct_v3 (linux/acct.h), 64 bytes
AHZ = 100                                      # comp_t times are in 1/AHZ s
SAMPLE_S = 1.0
PROGRAMS = (("ngspice", re.compile(r"^ngspice")), ("logic simulator (vvp)", re.compile(r"^vvp$")),
            ("logic simulator (Verilator's tb_top)", re.compile(r"^tb_top$")),
            ("iverilog", re.compile(r"^(iverilog|ivl)")),
            ("verilator (with its C++ build)", re.compile(r"^(verilator|V|cc1plus$|as$|ld$|g\+\+$|c\+\+$)")),
            ("python", re.compile(r"^python")), ("openroad", re.compile(r"^openroad")),
            ("yosys", re.compile(r"^yosys")), ("sta", re.compile(r"^sta$")))
BENCH_DIR = re.compile(r"/(?:faults/(?P<fault>[^/]+)/run/)?spec/(?P<bench>[^/]+)/(?P<corner>[^/]+)/?$")


def comp_t(value):
    """A comp_t (13-bit mantissa, 3-bit base-8 exponent) in seconds."""
    return ((value & 0x1FFF) << (3 * ((value >> 13) & 7))) / AHZ


def turn_on(folder):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "pacct"
    path.write_bytes(b"")
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.acct(str(path).encode()) != 0:
        error = os.strerror(ctypes.get_errno())
        (folder / "refused.txt").write_text(error + "\n")
        print(f"cost: the kernel refused process accounting ({error}): CI's cost table will not be made", file=sys.stderr)
        return 1
    return 0


def boot_time_s():
    for line in pathlib.Path("/proc/stat").read_text().splitlines():
        if line.startswith("btime "):
            return int(line.split()[1])
    raise RuntimeError("/proc/stat has no btime line")


def sample(folder):
    """Note each new process with $SRX_CI_PHASE: pid, start (epoch s), phase, SIGNOFF_DIR."""
    ticks = os.sysconf("SC_CLK_TCK")
    boot = boot_time_s()
    seen = set()
    out = open(pathlib.Path(folder) / "labels.tsv", "a", buffering=1)
    while True:
        for entry in os.scandir("/proc"):
            if not entry.name.isdigit():
                continue
            try:
                stat = pathlib.Path(entry.path, "stat").read_text()
                start_ticks = int(stat.rsplit(")", 1)[1].split()[19])
                key = (int(entry.name), start_ticks)
                if key in seen:
                    continue
                env = pathlib.Path(entry.path, "environ").read_bytes().split(b"\0")
            except (OSError, ValueError, IndexError):
                continue
            seen.add(key)
            values = dict(item.split(b"=", 1) for item in env if b"=" in item)
            phase = values.get(b"SRX_CI_PHASE")
            if phase is None:
                continue
            where = values.get(b"SIGNOFF_DIR", b"").decode(errors="replace")
            out.write(f"{key[0]}\t{boot + start_ticks / ticks:.2f}\t{phase.decode(errors='replace')}\t{where}\n")
        time.sleep(SAMPLE_S)


def records(path):
    data = pathlib.Path(path).read_bytes()
    if len(data) % RECORD.size:
        raise ValueError(f"{path}: {len(data)} bytes is not a whole number of {RECORD.size}-byte records")
    out = []
    for offset in range(0, len(data), RECORD.size):
        (_flag, version, _tty, _exit, _uid, _gid, pid, ppid, btime, _etime, utime, stime,
         *_rest, comm) = RECORD.unpack_from(data, offset)
        if version != 3:
            raise ValueError(f"{path}: a record of version {version}, not 3 (acct_v3)")
        out.append({"pid": pid, "ppid": ppid, "start": btime, "user": comp_t(utime), "sys": comp_t(stime),
                    "comm": comm.rstrip(b"\0").decode(errors="replace"), "children": []})
    return out


def program(comm):
    for name, pattern in PROGRAMS:
        if pattern.search(comm):
            return name
    return "other"


def label_of(phase, where):
    match = BENCH_DIR.search(where) if where else None
    if match:
        group = f"fault {match['fault']}" if match["fault"] else "spec"
        return f"{group}: {match['bench']} {match['corner']}"
    return f"CI {phase}" + (" (signoff's own steps)" if phase == "signoff" else "")


def report(folder, root_pid, start_s):
    folder = pathlib.Path(folder)
    wall_min = (time.time() - start_s) / 60.0
    if (folder / "refused.txt").is_file() or not (folder / "pacct").is_file():
        why = (folder / "refused.txt").read_text().strip() if (folder / "refused.txt").is_file() else "no pacct file"
        print(f"== cost: wall {wall_min:.1f} min; no table: the kernel's process accounting was not on ({why})")
        return 0
    nodes = [node for node in records(folder / "pacct") if node["start"] >= start_s - 2]
    labels = {}
    labels_path = folder / "labels.tsv"
    if labels_path.is_file():
        for line in labels_path.read_text().splitlines():
            pid, start, phase, where = (line.split("\t") + [""])[:4]
            labels.setdefault(int(pid), []).append((float(start), label_of(phase, where)))

    def own_label(node):
        for start, label in labels.get(node["pid"], []):
            if abs(start - node["start"]) <= 1.5:
                return label
        return None

    pending = collections.defaultdict(list)
    for node in nodes:
        node["children"] = pending.pop(node["pid"], [])
        pending[node["ppid"]].append(node)
    tops = list(pending.pop(root_pid, []))
    outside = 0
    for orphans in pending.values():
        for node in orphans:
            if own_label(node) is not None:
                tops.append(node)
            else:
                outside += 1
    table = collections.defaultdict(lambda: collections.defaultdict(float))
    stack = [(node, "CI (its own shell)") for node in tops]
    counted = 0
    while stack:
        node, inherited = stack.pop()
        label = own_label(node) or inherited
        table[label][program(node["comm"])] += node["user"] + node["sys"]
        table[label]["(user)"] += node["user"]
        counted += 1
        stack.extend((child, label) for child in node["children"])
    columns = [name for name, _ in PROGRAMS] + ["other"]
    used = [c for c in columns if any(row[c] > 0 for row in table.values())]
    total_s = sum(sum(row[c] for c in columns) for row in table.values())
    user_s = sum(row["(user)"] for row in table.values())
    lines = [f"CI's cost (kernel process accounting, {counted} processes of CI's tree; {outside} records outside it, "
             f"not counted): wall {wall_min:.1f} min, CPU {total_s / 60:.1f} min (user {user_s / 60:.1f}, system "
             f"{(total_s - user_s) / 60:.1f})", "",
             "| run | CPU min | " + " | ".join(used) + " |", "|---|---:|" + "---:|" * len(used)]
    for label in sorted(table, key=lambda name: -sum(table[name][c] for c in columns)):
        row = table[label]
        lines.append(f"| {label} | {sum(row[c] for c in columns) / 60:.1f} | "
                     + " | ".join(f"{row[c] / 60:.1f}" for c in used) + " |")
    lines.append("| all | {:.1f} | ".format(total_s / 60)
                 + " | ".join(f"{sum(row[c] for row in table.values()) / 60:.1f}" for c in used) + " |")
    text = "\n".join(lines) + "\n"
    (folder / "cost.md").write_text(text)
    print("== cost\n" + text)
    return 0


def main(argv):
    if len(argv) >= 2 and argv[0] == "on":
        return turn_on(argv[1])
    if len(argv) >= 2 and argv[0] == "sample":
        sample(argv[1])
        return 0
    if len(argv) >= 4 and argv[0] == "report":
        ctypes.CDLL(None, use_errno=True).acct(None)      # the accounting off, then the table
        return report(argv[1], int(argv[2]), float(argv[3]))
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
