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
