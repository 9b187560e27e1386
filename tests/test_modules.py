import ast
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_sizing_netlist_and_benches_load_no_layout_code():
    code = ("import sys\n"
            "import rudder.area, rudder.benches, rudder.circuits, rudder.energy, rudder.fit, rudder.fringe, rudder.kit, rudder.loss, rudder.netlist, rudder.optimise, rudder.record, rudder.report, rudder.resistance, rudder.settle, rudder.spec, rudder.spice, rudder.topology, rudder.wiring\n"
            "print(' '.join(sorted(name for name in sys.modules if name.startswith(('rudder.layout', 'laygo2')))))\n")
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert done.stdout.split() == []


def test_no_module_of_the_tool_imports_one_that_imports_it():
    # imports inside functions count too
    found = {}
    for path in sorted((ROOT / "rudder").glob("*.py")):
        names = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom) and node.level == 1:
                names |= {node.module.split(".")[0]} if node.module else {alias.name for alias in node.names}
        found[path.stem] = names - {path.stem, "layout"}
    order = []

    def visit(name, trail):
        assert name not in trail, " imports ".join(trail + [name])
        if name not in order:
            for other in sorted(found.get(name, ())):
                visit(other, trail + [name])
            order.append(name)

    for name in found:
        visit(name, [])
