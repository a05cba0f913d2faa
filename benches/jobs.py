"""A bench's side processes: one job a process, in a folder of its own below the bench's run.

Bench lane runs the lanes on mismatched dies (benches/mismatch_lane.py), the noisy lane and the
lanes on host channels (benches/lane.py), and bench model the trainings on host channels, each in
a process of its own beside its own steps. Every such job has the same shape:

  start(run, folder_name, script, flag, payload, out_name) -> (process, out path)
      makes run.folder/folder_name with copies of the run's blocks.json and blocks_detail.json,
      writes job.json = payload + {"run": run_record(the sub-run), "out": out path}, and starts
      `python script flag job.json` with its output in process.log, in one core of the
      project's budget (benches/cores.py) that it holds to its end;
  the job (the script's entry for flag) reads job.json, rebuilds its run (run_from_record) and
      writes the out file: {"figures": {...}} or {"error": "..."} (nothing is lost: the parent
      raises it);
  finish(started, what) -> {<key>_<figure>: value} waits for every (key, process, out) and raises
      spice_run.BenchError naming every job that failed, after all of them have ended;
  stop(started) ends the jobs that still run (the bench failed before collecting them).
"""

import json
import pathlib
import subprocess
import sys

from benches import cores
from benches import spice_run as sr


def run_record(run):
    """A run as JSON (for a job file)."""
    return {"corner": run.corner, "folder": str(run.folder), "header": str(run.header), "netlist": str(run.netlist),
            "vdd": run.vdd, "temp": run.temp, "params": run.params}


def run_from_record(record):
    """The run of a job file's record; ValueError naming a missing key."""
    for key in ("corner", "folder", "header", "netlist", "vdd", "temp", "params"):
        if key not in record:
            raise ValueError(f"the job's run record lacks {key!r}")
    return sr.Run(record["corner"], record["folder"], record["header"], record["netlist"], float(record["vdd"]),
                  float(record["temp"]), dict(record["params"]))


def start(run, folder_name, script, flag, payload, out_name):
    """Start one job (see the module docstring); returns (process, out path)."""
    folder = pathlib.Path(run.folder) / folder_name
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("blocks.json", "blocks_detail.json"):
        source = pathlib.Path(run.folder) / name
        if source.is_file():
            (folder / name).write_text(source.read_text())
    sub = sr.Run(run.corner, folder, run.header, run.netlist, run.vdd, run.temp, dict(run.params))
    out = folder / out_name
    if out.exists():
        out.unlink()
    job = folder / "job.json"
    job.write_text(json.dumps(dict(payload, run=run_record(sub), out=str(out)), indent=1))
    log = open(folder / "process.log", "w")
    # the job computes from its start to its end (ngspice's shared library, the plant, the logic's
    # simulator): it runs in one core of the budget, taken here and handed to it (the lock stays
    # with the child's copy of the descriptor), and its own simulators run inside it
    held = cores.take(long=True) if not cores.inherited() else []      # a long hold (benches/cores.py)
    try:
        process = subprocess.Popen([sys.executable, str(pathlib.Path(script).resolve()), flag, str(job)],
                                   stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   env=cores.child_env({cores.HELD_ENV: "1"}), pass_fds=[h.fileno() for h in held])
    finally:
        for handle in held:
            handle.close()
    return process, out


def finish(started, what):
    """Wait for every (key, process, out) of started; {<key>_<figure>: value}. Jobs that failed raise
    BenchError together ("<what> failed: ..."), once every job has ended."""
    figures, failed = {}, []
    for key, process, out in started:
        process.wait()
        record = json.loads(out.read_text()) if out.is_file() else {"error": f"it wrote no {out.name}"}
        if process.returncode != 0 or "error" in record:
            failed.append(f"{key}: {record.get('error', f'exit code {process.returncode}')} (see {out.parent / 'process.log'})")
            continue
        figures.update({f"{key}_{name}": value for name, value in record["figures"].items()})
    if failed:
        raise sr.BenchError(f"{what} failed: " + "; ".join(failed))
    return figures


def stop(started):
    """End the jobs of started that still run."""
    for _, process, _ in started:
        if process.poll() is None:
            process.terminate()
            process.wait()


def write_error(out, error):
    """The job's out file for an exception (the parent reads and raises it)."""
    pathlib.Path(out).write_text(json.dumps({"error": f"{type(error).__name__}: {error}"}))
