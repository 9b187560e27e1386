import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rudder import benches, vamodel  # noqa: E402


def main():
    told = benches.environment()
    header = benches.read(told["header"], "header")
    benches.read(told["netlist"], "netlist")
    folder = Path(told["dir"])
    model = vamodel.run_model("build/va/tree_pump.osdi", "build/va/tree_pump.spice", told["corner"], vamodel.POINTS,
                              folder / "model")
    transistors = vamodel.run_transistors(header, told["netlist"], vamodel.POINTS, folder)
    found = vamodel.errors(model, transistors, vamodel.POINTS)
    for name, vph, vo, fclk in vamodel.POINTS:
        print(f"{name}: V_ph {vph:g} V, V_o {vo:g} V, F_clk {fclk / 1e6:g} MHz")
        for figure in vamodel.FIGURES:
            print(f"tr_{name}_{figure} = {transistors[name][figure]:.5g}")
            print(f"va_{name}_{figure} = {model[name][figure]:.5g}")
    for figure in vamodel.FIGURES:
        print(f"err_{figure.split('_')[0]}_pct = {found['nominal'][figure]:.4f}")
    for figure, (error, where) in vamodel.worst(found).items():
        print(f"worst_{figure.split('_')[0]}_pct = {error:.4f}")
        print(f"worst {figure.split('_')[0]} at {where}")
    backward = vamodel.POINTS[-1][0]
    print(f"reverse_va_ua = {-model[backward]['iout_ua']:.5g}")
    print(f"reverse_tr_ua = {-transistors[backward]['iout_ua']:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (benches.BenchError, vamodel.ModelError, vamodel.spice.SimulationError, ValueError, OSError) as problem:
        print(f"vamodel: {problem}", file=sys.stderr)
        sys.exit(1)
