import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rudder import benches  # noqa: E402


def main():
    told = benches.environment()
    record = json.loads(benches.read("build/size/tree_pump.json", "sizing record"))
    predicted, simulated, errors, power = benches.model(told, record, "build/netlist/tree_pump.spice", "build/fit")
    print(f"capacitance on driven nets: {power['wiring']:.4f} uW at this corner, added to the predicted driver power")
    print(f"bootstrap bottom plates: {power['plates']:.4f} uW, taken out of the prediction, since the netlist holds them")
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
