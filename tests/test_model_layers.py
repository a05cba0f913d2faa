"""The model reads top-down: pulse -> loop -> budget -> cdr -> report, no module importing one
after it (the past failure: model/budget.py and model/cdr.py imported each other, cdr.py's
import of the budget hidden inside a function)."""

import ast
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
ORDER = ("blocks", "pulse", "loop", "budget", "cdr", "plant", "report")


def model_imports(name):
    """The model modules that model/<name>.py imports, anywhere in the file (inside functions too)."""
    tree = ast.parse((ROOT / "model" / f"{name}.py").read_text())
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.module:
            if node.module == "model":
                found.update(alias.name for alias in node.names)
            elif node.module.startswith("model."):
                found.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            found.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("model."))
    return found


def test_no_module_imports_a_later_one():
    """Guards the layering: each model module imports only modules before it in ORDER."""
    for k, name in enumerate(ORDER):
        later = model_imports(name) & set(ORDER[k:])
        assert not later, f"model/{name}.py imports {sorted(later)}, which come after it"


def test_budget_reads_nothing_of_cdr():
    """Guards the shared home: the gains, lock point, PLL matrices and rotator linearity that the
    budget needs are model/loop.py's, and cdr.py takes the timing window from the budget."""
    assert "cdr" not in model_imports("budget")
    assert {"loop", "budget"} <= model_imports("cdr")
