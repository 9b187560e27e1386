import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from rudder import osc, oscbench, spice  # noqa: E402

RECORD = "build/osc/relax_osc.json"


def main():
    told, header, text, record, corner = oscbench.start(RECORD, osc.LIMITS)
    predicted = osc.prediction(record, corner.name)
    folder = Path(told["dir"])
    load = record["clk_load_f"] * 1e15

    found = oscbench.search(folder / "search", header, text, corner.res, told["vdd"], told["vph"], load,
                            predicted["search_fclk_hz"], shared=folder.parent / "shared")
    code, nearest = osc.nearest_code(found)
    for one, value in sorted(found.items()):
        print(f"search code {one}: {value / 1e6:.4f} MHz")
    low, high = osc.window()
    print(f"search_code = {code}")
    print(f"search_mhz = {nearest / 1e6:.5g}")
    if not osc.inside(nearest, low, high):
        print(f"osc_tran: no code gives {low / 1e6:g} to {high / 1e6:g} MHz at 27 C; the nearest is code {code} "
              f"at {nearest / 1e6:.4f} MHz", file=sys.stderr)
        return 1

    held_text = oscbench.held_netlist(text, corner.res, told["temp"])
    nominal = record["nominal_code"]
    runs = [(code, oscbench.stop_us({code: predicted["fclk_hz"]}))]
    if nominal != code:
        runs.append((nominal, oscbench.stop_us({nominal: predicted["untrimmed_fclk_hz"]})))
    found = oscbench.simulate(folder / "held", header, held_text, runs, told["vdd"], told["vph"], load,
                              f"relax_osc at code {code} held at {told['temp']:g} C, and at the nominal code",
                              oscbench.SETTLED_US)
    held, untrimmed = found[code], found[nominal]
    print(f"code = {code}")
    print(f"freq_mhz = {held['fclk_hz'] / 1e6:.5g}")
    print(f"untrimmed_mhz = {untrimmed['fclk_hz'] / 1e6:.5g}")
    print(f"duty_pct = {held['duty_pct']:.4g}")
    print(f"power_uw = {held['power_w'] * 1e6:.5g}")
    print(f"ivph_ua = {held['ivph_a'] * 1e6:.5g}")
    print(f"predicted_mhz = {predicted['fclk_hz'] / 1e6:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (oscbench.BenchError, osc.OscError, spice.SimulationError, ValueError, OSError) as problem:
        print(f"osc_tran: {problem}", file=sys.stderr)
        sys.exit(1)
