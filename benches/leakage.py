#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# leakage.py -- power-down current of the whole column
# ----------------------------------------------------------------------------
"""The whole column with the logic as kit cells on its gated rail, held in
power-down with CLK stopped and the weights set. pd_current_ua is the mean
of the VDD and VREF source currents over the last microsecond, taken from a
transient, because an operating point can leave the latches metastable."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from revmac import column, spice  # noqa: E402

WEIGHTS = 0xA5C3
STOP_NS = 2000.0


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])

    stim = column.Stimulus()
    stim.set("pd", 0, 1)
    stim.set("rst_n", 0, 1)
    stim.set_word("trim", 4, 0, 8)
    saves = ["i(vdd)", "i(vrefsrc)"]
    control = "set wr_singlescale\nset wr_vecnames\n" f"wrdata supply.txt {' '.join(saves)}"
    text = column.deck("leakage: power-down, CLK stopped, logic as kit cells", header, netlist,
                       stim, STOP_NS, weights=WEIGHTS, logic="cells",
                       clock_gaps=[(0, STOP_NS)], saves=saves, control=control)
    spice.run(text, workdir / "leakage", "leakage")
    waves = column.read_columns(workdir / "leakage" / "supply.txt")

    time = waves["time"]
    window = time >= (STOP_NS - 1000.0) * 1e-9
    vdd_ua = -column.mean(waves, "i(vdd)", window) * 1e6
    vref_ua = -column.mean(waves, "i(vrefsrc)", window) * 1e6
    print(f"vdd_current_ua = {vdd_ua:.4f}")
    print(f"vref_current_ua = {vref_ua:.4f}")
    print(f"pd_current_ua = {vdd_ua + max(vref_ua, 0.0):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, RuntimeError, KeyError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        sys.exit(1)
