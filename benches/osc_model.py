import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rudder import osc, oscbench, spice  # noqa: E402

RECORD = "build/osc/relax_osc.json"


def main():
    told, header, text, record, corner = oscbench.start(RECORD, osc.LIMITS)
    predicted = osc.prediction(record, corner.name)
    res = corner.res
    code = predicted["code"]
    simulated = oscbench.simulate(Path(told["dir"]) / "model", header, oscbench.held_netlist(text, res, told["temp"]),
                                  [(code, oscbench.stop_us({code: predicted["fclk_hz"]}))], told["vdd"], told["vph"],
                                  record["clk_load_f"] * 1e15, f"relax_osc at code {code} against the tool",
                                  oscbench.SETTLED_US)[code]
    errors = oscbench.errors(predicted, simulated)
    print(f"code = {predicted['code']}")
    print(f"tool_mhz = {predicted['fclk_hz'] / 1e6:.5g}")
    print(f"sim_mhz = {simulated['fclk_hz'] / 1e6:.5g}")
    print(f"tool_power_uw = {predicted['power_w'] * 1e6:.5g}")
    print(f"sim_power_uw = {simulated['power_w'] * 1e6:.5g}")
    print(f"err_freq_pct = {errors['fclk_hz']:.4f}")
    print(f"err_power_pct = {errors['power_w']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (oscbench.BenchError, osc.OscError, spice.SimulationError, ValueError, OSError) as problem:
        print(f"osc_model: {problem}", file=sys.stderr)
        sys.exit(1)
