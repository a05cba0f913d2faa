"""The import graph of the project's Python modules: no circle, and no bench script imported.

Guards the circle that the bench scripts once formed: benches/lane.py imported
benches/mismatch_lane.py, which imported lane.py's lane_steps and train_handover and
benches/slicer_offset.py's draws and trim, while slicer_offset.py imported lane.py's
train_handover (and benches/blocks/ctle.py, benches/die_screen.py and docs/make_results.py
imported those scripts for their draws and constants). Each bench script is now a page of its
steps; what they share lives in modules below them (benches/mismatch.py, offset_decks.py,
offset_spice.py, trim.py, offset_figures.py, lane_deck.py, lane_training.py, host_channels.py,
seed_lanes.py, channel_decks.py).

The graph: every import statement (a function's own imports included) of every .py file in the
project's packages (pyproject.toml: benches, benches.blocks, benches.parts, design, docs, model,
stimulus, tb), read with ast (nothing is imported). A module is named by its package (benches.lane_deck,
model.pulse, tb.train), as every import names it: no module edits the interpreter's module search
path, and none imports another by its bare file name (test_imports_name_packages guards both, over
tests/ too). A bench script is a file that signoff/shortreach_pam4_rx.toml names as a bench's
command under benches/, and benches/die_screen.py and benches/mismatch_lane.py, which run as
scripts (a design run, and the seed lanes' side processes).

It also guards the circle that model/budget.py and model/cdr.py once formed (cdr's budget
figures imported budget, budget imported cdr's loop): what both use now lives in model/loop.py.

And it guards the one import of bench logic's command that was left: tb/train.py took its
simulation build from tb/run_logic.py; both now take it from tb/logic_build.py.
Run as a script (`.venv/bin/python tests/test_import_graph.py`) it prints the graph's circles and
every import of a bench script.
"""

import ast
import pathlib
import subprocess
import sys
import tomllib


ROOT = pathlib.Path(__file__).resolve().parents[1]
PACKAGES = ("benches", "benches/blocks", "benches/parts", "design", "docs", "model", "stimulus", "tb")
EXTRA_SCRIPTS = ("benches/die_screen.py", "benches/mismatch_lane.py")
LOGIC_SCRIPT = "tb/run_logic.py"


def modules():
    """{module name (benches.lane_deck, model): path relative to the root}; ValueError when two
    packages hold one file name (a bare name would then be ambiguous)."""
    found, stems = {}, {}
    for folder in PACKAGES:
        package = folder.replace("/", ".")
        for path in sorted((ROOT / folder).glob("*.py")):
            if path.stem == "__init__":
                found[package] = str(path.relative_to(ROOT))
                continue
            if path.stem in stems:
                raise ValueError(f"two modules named {path.stem}: {stems[path.stem]} and {path.relative_to(ROOT)}")
            stems[path.stem] = str(path.relative_to(ROOT))
            found[f"{package}.{path.stem}"] = str(path.relative_to(ROOT))
    return found


def imported(tree, names):
    """The project's modules that one file's import statements name (names: modules())."""
    out = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                if alias.name in names:
                    out.add(alias.name)
        elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            if node.module in names:
                out.add(node.module)
            for alias in node.names:          # from model import pulse: the module model.pulse
                if f"{node.module}.{alias.name}" in names:
                    out.add(f"{node.module}.{alias.name}")
    return out


def graph():
    """{module: set of the project's modules it imports}."""
    names = modules()
    return {name: imported(ast.parse((ROOT / path).read_text()), names) - {name} for name, path in names.items()}


def circles(edges):
    """The strongly connected components of more than one module (Tarjan), each a frozenset."""
    index, low, stack, on_stack, out, counter = {}, {}, [], set(), [], [0]

    def visit(v):
        index[v] = low[v] = counter[0]
        counter[0] += 1
        stack.append(v)
        on_stack.add(v)
        for w in sorted(edges.get(v, ())):
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on_stack:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            part = set()
            while True:
                w = stack.pop()
                on_stack.discard(w)
                part.add(w)
                if w == v:
                    break
            if len(part) > 1:
                out.append(frozenset(part))
    for v in sorted(edges):
        if v not in index:
            visit(v)
    return out


def bench_scripts():
    """The bench scripts' paths: the configuration's commands under benches/, and EXTRA_SCRIPTS."""
    config = tomllib.loads((ROOT / "signoff" / "shortreach_pam4_rx.toml").read_text())
    scripts = set(EXTRA_SCRIPTS)
    for bench in config["bench"]:
        words = bench["command"].split()
        paths = [word for word in words if word.endswith(".py")]
        if len(paths) != 1:
            raise ValueError(f"bench {bench['name']}: its command {bench['command']!r} names no one script")
        scripts.add(paths[0])
    return scripts


def script_imports(edges, scripts):
    """[(importer, bench script's path)] for every import of a bench script."""
    names = modules()
    by_path = {path: name for name, path in names.items()}
    missing = sorted(path for path in scripts if path.startswith("benches/") and path not in by_path)
    if missing:
        raise ValueError(f"bench scripts not found: {missing}")
    wanted = {by_path[path] for path in scripts if path in by_path}
    return sorted((importer, names[target]) for importer, targets in edges.items() for target in targets
                  if target in wanted)


def test_graph_reads_every_folder():
    """The graph holds the modules that the checks below name (a folder not read would pass them all)."""
    names = modules()
    for name in ("benches.lane", "benches.slicer_offset", "benches.mismatch_lane", "benches.trim", "benches.mismatch",
                 "benches.lane_deck", "benches.blocks.ctle", "docs.make_results", "tb.train", "model.budget", "model.cdr",
                 "benches.parts.channel_fit"):
        assert name in names, name
    edges = graph()
    assert "benches.trim" in edges["benches.mismatch_lane"] and "benches.lane_deck" in edges["benches.lane"]


def test_no_circle_among_the_projects_modules():
    """No circle of imports among the project's modules; the old circles lane -> mismatch_lane ->
    slicer_offset -> lane and model.budget <-> model.cdr were such."""
    found = circles(graph())
    assert not found, f"import circles: {[sorted(part) for part in found]}"


def python_files():
    """Every .py file that git tracks (tests/ and .ci/ too)."""
    out = subprocess.run(["git", "ls-files", "-z", "--", "*.py"], cwd=ROOT, capture_output=True, text=True, check=True)
    files = [f for f in out.stdout.split("\0") if f]
    assert files, "git lists no .py file"
    return files


def path_edits_and_bare_imports(path, tree, stems):
    """[(line, what)]: every use of the interpreter's module search path (sys's attribute path) and
    every import of a project module by its bare file name (`import spice_run`, `from common import x`)."""
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Attribute) and node.attr == "path" and isinstance(node.value, ast.Name) \
                and node.value.id == "sys":
            found.append((node.lineno, "the module search path edited or read"))
        elif isinstance(node, ast.Import):
            found += [(node.lineno, f"import {a.name}") for a in node.names if a.name.split(".")[0] in stems]
        elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0 and node.module.split(".")[0] in stems:
            found.append((node.lineno, f"from {node.module} import ..."))
    return found


def test_imports_name_packages():
    """The project's code is packages (pyproject.toml, installed editable by make setup): no .py file
    edits the module search path and none imports a project module by its bare file name, which only
    such an edit made work (a module imported by both names would be two copies). A file name that
    is also a standard-library module's (wave) is left to the standard library's own."""
    stems = {pathlib.Path(path).stem for path in modules().values()} - {"__init__"} - set(sys.stdlib_module_names)
    assert {"spice_run", "common", "plant", "train"} <= stems
    found = []
    for path in python_files():
        tree = ast.parse((ROOT / path).read_text(), path)
        found += [f"{path}:{line}: {what}" for line, what in path_edits_and_bare_imports(path, tree, stems)]
    assert not found, "\n".join(found)


def test_no_module_imports_a_bench_script():
    """No module imports a bench script (benches/ and the two scripts): a script is a page of its
    steps, run by signoff or as a side process, never a library of another."""
    scripts = {path for path in bench_scripts() if path.startswith("benches/")}
    assert {"benches/lane.py", "benches/slicer_offset.py", "benches/channel.py", "benches/ring_bench.py",
            "benches/rotator_bench.py", "benches/flow_bench.py", "benches/die_screen.py",
            "benches/mismatch_lane.py"} <= scripts
    found = script_imports(graph(), scripts)
    assert not found, f"bench scripts imported: {found}"


def test_model_and_stimulus_import_nothing_from_benches():
    """The model and the stimulus it shares with the benches (stimulus/: the transmitter's PRBS, the
    noisy lane's stated noise) import nothing from benches/: the model once reached up into
    benches/parts for both."""
    edges = graph()
    assert "model.cdr" in edges and "stimulus.tx_pam4" in modules()
    found = sorted((importer, target) for importer, targets in edges.items()
                   if importer.split(".")[0] in ("model", "stimulus") for target in targets
                   if target.split(".")[0] == "benches")
    assert not found, f"the model imports benches: {found}"


def test_no_module_imports_the_logic_bench_script():
    """No module imports tb/run_logic.py, bench logic's command."""
    assert LOGIC_SCRIPT in bench_scripts()
    assert not script_imports(graph(), {LOGIC_SCRIPT})


if __name__ == "__main__":
    edges = graph()
    print(f"{len(edges)} modules, {sum(len(t) for t in edges.values())} imports among them")
    for part in circles(edges):
        print("circle:", " <-> ".join(sorted(part)))
    for importer, script in script_imports(edges, bench_scripts()):
        print(f"bench script imported: {importer} imports {script}")
