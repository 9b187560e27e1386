import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rudder import benches  # noqa: E402


def main():
    told = benches.environment()
    record = json.loads(benches.read("build/size/tree_pump.json", "sizing record"))
    results, gap = benches.wsweep(told, record, "build/fit", "signoff/pump.limits.toml")
    for variant, (iout, eff) in results.items():
        label = "sized pump" if variant == "sized" else f"uniform {variant:g} um"
        print(f"{label}: {iout:.3f} uA, {eff:.2f} %")
    if gap is None:
        print("no uniform pump meets the current row, so the gap has no figure", file=sys.stderr)
        return 1
    print(f"gap_pts = {gap:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (benches.BenchError, benches.spice.SimulationError, ValueError, OSError) as problem:
        print(f"wsweep: {problem}", file=sys.stderr)
        sys.exit(1)
