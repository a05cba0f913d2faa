"""The import graph of the project's Python modules: no circle, and no bench script imported.

Guards the circle that the bench scripts once formed: benches/lane.py imported
benches/mismatch_lane.py, which imported lane.py's lane_steps and train_handover and
benches/slicer_offset.py's draws and trim, while slicer_offset.py imported lane.py's
train_handover (and benches/blocks/ctle.py, benches/die_screen.py and docs/make_results.py
imported those scripts for their draws and constants). Each bench script is now a page of its
steps; what they share lives in modules below them (benches/mismatch.py, offset_decks.py,
offset_spice.py, trim.py, offset_figures.py, lane_deck.py, lane_training.py, host_channels.py,
seed_lanes.py, channel_decks.py).

The graph: every import statement (a function's own imports included) of every .py file in
benches/, benches/blocks/, benches/parts/, docs/, model/ and tb/, read with ast (nothing is
imported). A flat name (`import lane_deck`) is the file of that stem in one of those folders (the
benches put them all on sys.path); model's modules are model.<name>. A bench script is a file that
signoff/shortreach_pam4_rx.toml names as a bench's command under benches/, and
benches/die_screen.py and benches/mismatch_lane.py, which run as scripts (a design run, and the
seed lanes' side processes).

It also guards the circle that model/budget.py and model/cdr.py once formed (cdr's budget
figures imported budget, budget imported cdr's loop): what both use now lives in model/loop.py.

And it guards the one import of bench logic's command that was left: tb/train.py took its
simulation build from tb/run_logic.py; both now take it from tb/logic_build.py.
Run as a script (`.venv/bin/python tests/test_import_graph.py`) it prints the graph's circles and
every import of a bench script.
"""

import ast
import pathlib
import tomllib


ROOT = pathlib.Path(__file__).resolve().parents[1]
FLAT_DIRS = ("benches", "benches/blocks", "benches/parts", "docs", "tb")
PACKAGES = ("model",)
EXTRA_SCRIPTS = ("benches/die_screen.py", "benches/mismatch_lane.py")
LOGIC_SCRIPT = "tb/run_logic.py"


def modules():
    """{module name: path relative to the root}; ValueError when two folders hold one flat stem."""
    found = {}
    for folder in FLAT_DIRS:
        for path in sorted((ROOT / folder).glob("*.py")):
            if path.stem in found:
                raise ValueError(f"two modules named {path.stem}: {found[path.stem]} and {path.relative_to(ROOT)}")
            found[path.stem] = str(path.relative_to(ROOT))
    for package in PACKAGES:
        for path in sorted((ROOT / package).glob("*.py")):
            name = package if path.stem == "__init__" else f"{package}.{path.stem}"
            found[name] = str(path.relative_to(ROOT))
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
    for name in ("lane", "slicer_offset", "mismatch_lane", "trim", "mismatch", "lane_deck", "ctle", "make_results",
                 "train", "model.budget", "model.cdr", "channel_fit"):
        assert name in names, name
    edges = graph()
    assert "trim" in edges["mismatch_lane"] and "lane_deck" in edges["lane"]


def test_no_circle_among_the_projects_modules():
    """No circle of imports among the project's modules; the old circles lane -> mismatch_lane ->
    slicer_offset -> lane and model.budget <-> model.cdr were such."""
    found = circles(graph())
    assert not found, f"import circles: {[sorted(part) for part in found]}"


def test_no_module_imports_a_bench_script():
    """No module imports a bench script (benches/ and the two scripts): a script is a page of its
    steps, run by signoff or as a side process, never a library of another."""
    scripts = {path for path in bench_scripts() if path.startswith("benches/")}
    assert {"benches/lane.py", "benches/slicer_offset.py", "benches/channel.py", "benches/ring_bench.py",
            "benches/rotator_bench.py", "benches/flow_bench.py", "benches/die_screen.py",
            "benches/mismatch_lane.py"} <= scripts
    found = script_imports(graph(), scripts)
    assert not found, f"bench scripts imported: {found}"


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
