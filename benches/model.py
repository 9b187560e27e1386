import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rudder import benches  # noqa: E402


def main():
    told = benches.environment()
    record = json.loads(benches.read("build/size/tree_pump.json", "sizing record"))
    predicted, simulated, errors, power = benches.model(told, record, "build/netlist/tree_pump.spice")
    print(f"driven nets of this netlist: {power['wiring']:.4f} uW in place of the record's {power['record_wiring']:.4f} uW")
    print(f"flying nodes of this netlist: {power['nodes']:.4f} uW in place of the record's {power['record_nodes']:.4f} uW")
    for name in ("iout", "psw", "pdrv"):
        print(f"{name}: predicted {predicted[name]:.4f}, simulated {simulated[name]:.4f}")
    for name in ("iout", "psw", "pdrv"):
        print(f"err_{name}_pct = {errors[name]:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (benches.BenchError, benches.spice.SimulationError, ValueError, OSError) as problem:
        print(f"model: {problem}", file=sys.stderr)
        sys.exit(1)
