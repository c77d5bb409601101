#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plate_sweep.py -- bit-cell plate devices at the VREF level
# ----------------------------------------------------------------------------
"""Sizes the bit cell's two compute transistors at VREF and writes tables/plate_sweep.csv.

    python3 tools/plate_sweep.py              # both sweeps, every corner they need
    python3 tools/plate_sweep.py --print      # the table already written
"""
import argparse
import csv
import pathlib
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from revmac import spice  # noqa: E402

TABLE = ROOT / "tables" / "plate_sweep.csv"
MODELS = spice.PDK / "libs.tech/ngspice/models"

CORNERS = {
    "tt_1p20V_27C":  ("tt", 1.20, 27),
    "ss_1p08V_m40C": ("ss", 1.08, -40),
    "ff_1p32V_85C":  ("ff", 1.32, 85),
    "sf_1p08V_m40C": ("sf", 1.08, -40),
    "fs_1p08V_85C":  ("fs", 1.08, 85),
}
VREF = 0.55

# ---------------------------------------------------------------- plate and input line
# The plate is Cu plus the extracted wiring of bp0, about 21 fF, as a plain capacitor
# because only its size matters here.
PLATE_F    = 38e-15
COUPLING_F = 0.146e-15
SOURCE_OHM = 100
EDGE_NS    = 1.0
RISE_AT_NS = 10.0
FALL_AT_NS = 10.0
RAMP_NS    = 60.0
P_SAMPLE_NS = 187.5
SETTLE_MV  = 1.0

# ---------------------------------------------------------------- sweeps
PASS_CORNERS  = ["ss_1p08V_m40C", "sf_1p08V_m40C"]
PASS_WIDTHS   = [0.15, 0.3, 0.5]
PASS_LENGTHS  = [0.13, 0.2, 0.3, 0.5, 1.0]
HOLD_CORNERS  = list(CORNERS)
HOLD_DEVICES  = [("nmos", 0.15, 0.13), ("nmos", 0.15, 0.3), ("nmos", 0.15, 0.5),
                 ("pmos", 0.15, 0.13), ("pmos", 0.15, 0.3), ("pmos", 0.15, 0.5)]
HOLD_PASS     = (0.15, 0.3)
LEAK_CORNERS  = ["ff_1p32V_85C", "fs_1p08V_85C"]
FIELDS = ["sweep", "corner", "device", "w_um", "l_um", "i_na", "g_us", "settle_ns",
          "kick_mv", "error_mv", "off_pa"]


def header(corner):
    process, vdd, temp = CORNERS[corner]
    return [
        f"plate devices at {corner}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".temp {temp}",
        f"vdd vdd 0 {vdd}",
        f"vref vref 0 {VREF}",
        f"vnear near 0 {VREF - 0.01}",
    ]


def pass_deck(corner):
    """IL steps from ground to VREF into a plate through an NMOS with its gate at VDD
    and its bulk at ground. A twin of each device with its drain at VREF and its
    source 10 mV below gives the current and conductance at VSB = VREF, and a third,
    off with its drain at VREF and its source on the grounded IL, the leakage that a
    weight-0 plate draws through it."""
    lines = header(corner)
    lines.append(f"vil il_in 0 pwl(0 0 {RISE_AT_NS}n 0 {RISE_AT_NS + EDGE_NS}n {VREF})")
    names = []
    for width in PASS_WIDTHS:
        for length in PASS_LENGTHS:
            name = f"w{int(width * 100)}l{int(length * 100)}"
            names.append((name, width, length))
            lines += [
                f"r{name} il_in il_{name} {SOURCE_OHM}",
                f"xm{name} il_{name} vdd bp_{name} 0 sg13_lv_nmos w={width}u l={length}u",
                f"c{name} bp_{name} 0 {PLATE_F}",
                f"vi{name} vref d_{name} 0",
                f"xd{name} d_{name} vdd near 0 sg13_lv_nmos w={width}u l={length}u",
                f"vo{name} vref o_{name} 0",
                f"xo{name} o_{name} 0 0 0 sg13_lv_nmos w={width}u l={length}u",
            ]
    target = VREF - SETTLE_MV / 1000
    lines += [".control", "set num_threads=1", "op"]
    for name, _, _ in names:
        lines.append(f"echo OP {name} $&i(vi{name}) $&i(vo{name})")
    lines += ["tran 0.2n 1000n 0 1n"]
    for name, _, _ in names:
        lines += [f"meas tran t_{name} when v(bp_{name})={target} rise=1",
                  f"echo ROW {name} $&t_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def hold_deck(corner):
    """A weight-0 plate held at VREF by the hold device while IL falls as a 60 ns ramp
    beside it, through the 0.146 fF of coupling and the off pass NMOS. A twin of each
    hold device, turned off with its drain at ground, gives the leakage that a
    weight-1 plate draws from VREF while it sits at ground."""
    _, vdd, _ = CORNERS[corner]
    lines = header(corner)
    fall_end = FALL_AT_NS + RAMP_NS
    lines.append(f"vil il_in 0 pwl(0 {VREF} {FALL_AT_NS}n {VREF} {fall_end}n 0)")
    pass_w, pass_l = HOLD_PASS
    names = []
    for device, width, length in HOLD_DEVICES:
        name = f"{device[0]}w{int(width * 100)}l{int(length * 100)}"
        names.append((name, device, width, length))
        # nmos gated by qb (VDD), pmos gated by q (ground) with its well on VREF
        on_gate, off_gate, bulk = ("vdd", "0", "0") if device == "nmos" else ("0", "vdd", "vref")
        lines += [
            f"r{name} il_in il_{name} {SOURCE_OHM}",
            f"xp{name} il_{name} 0 bp_{name} 0 sg13_lv_nmos w={pass_w}u l={pass_l}u",
            f"cc{name} il_{name} bp_{name} {COUPLING_F}",
            f"c{name} bp_{name} 0 {PLATE_F}",
            f"xh{name} vref {on_gate} bp_{name} {bulk} sg13_lv_{device} w={width}u l={length}u",
            f"vi{name} vref dn_{name} 0",
            f"xn{name} dn_{name} {on_gate} near {bulk} sg13_lv_{device} w={width}u l={length}u",
            f"vo{name} vref do_{name} 0",
            f"xo{name} do_{name} {off_gate} 0 {bulk} sg13_lv_{device} w={width}u l={length}u",
        ]
    sample = FALL_AT_NS + P_SAMPLE_NS
    lines += [".control", "set num_threads=1", "op"]
    for name, *_ in names:
        lines.append(f"echo OP {name} $&i(vi{name}) $&i(vo{name})")
    lines += [f"tran 0.2n {sample + 10}n 0 1n"]
    for name, *_ in names:
        lines += [f"meas tran low_{name} min v(bp_{name}) from={FALL_AT_NS}n to={sample}n",
                  f"meas tran end_{name} find v(bp_{name}) at={sample}n",
                  f"echo ROW {name} $&low_{name} $&end_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def run(text):
    with tempfile.TemporaryDirectory() as work:
        log = spice.run(text, work, "plate", timeout=900)
    # the operating point's values first, then the transient's, each a row a device
    rows = {}
    for line in log.splitlines():
        if line.startswith(("OP ", "ROW ")):
            fields = line.split()
            rows.setdefault(fields[1], []).extend(float(value) for value in fields[2:])
    if not rows:
        raise RuntimeError("ngspice gave no rows:\n" + log[-2000:])
    return rows


def pass_rows(corner):
    text, names = pass_deck(corner)
    measured = run(text)
    rows = []
    for name, width, length in names:
        if name not in measured:
            raise RuntimeError(f"no row for {name} at {corner}")
        current, off, settle = measured[name]
        current = abs(current)
        rows.append({"sweep": "pass", "corner": corner, "device": "nmos", "w_um": width,
                     "l_um": length, "i_na": current * 1e9, "g_us": current / 0.01 * 1e6,
                     "settle_ns": settle * 1e9 - RISE_AT_NS, "off_pa": abs(off) * 1e12})
    return rows


def hold_rows(corner):
    text, names = hold_deck(corner)
    measured = run(text)
    rows = []
    for name, device, width, length in names:
        if name not in measured:
            raise RuntimeError(f"no row for {name} at {corner}")
        current, off, low, end = measured[name]
        rows.append({"sweep": "hold", "corner": corner, "device": device, "w_um": width,
                     "l_um": length, "i_na": abs(current) * 1e9,
                     "g_us": abs(current) / 0.01 * 1e6,
                     "kick_mv": (VREF - low) * 1e3, "error_mv": abs(VREF - end) * 1e3,
                     "off_pa": abs(off) * 1e12})
    return rows


def write(rows):
    TABLE.parent.mkdir(exist_ok=True)
    with TABLE.open("w", newline="") as handle:
        handle.write("# generated by tools/plate_sweep.py: sg13_lv plate devices at VREF = "
                     f"{VREF} V, plate {PLATE_F * 1e15:.0f} fF\n")
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{row[key]:.4g}" if isinstance(row.get(key), float)
                                   else row.get(key, "")) for key in FIELDS})


def show(rows):
    print(f"{'sweep':6s}{'corner':16s}{'dev':6s}{'W':>6s}{'L':>6s}{'I nA':>9s}{'g uS':>8s}"
          f"{'settle':>9s}{'kick mV':>9s}{'err mV':>9s}{'off pA':>9s}")
    for row in rows:
        cells = [f"{row['sweep']:6s}{row['corner']:16s}{row['device']:6s}",
                 f"{float(row['w_um']):6.2f}{float(row['l_um']):6.2f}",
                 f"{float(row['i_na']):9.2f}{float(row['g_us']):8.3f}"]
        for key, width in (("settle_ns", 9), ("kick_mv", 9), ("error_mv", 9), ("off_pa", 9)):
            value = row.get(key, "")
            cells.append(f"{float(value):{width}.3f}" if value not in ("", None) else " " * width)
        print("".join(cells))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--print", action="store_true", help="show the table already written")
    args = parser.parse_args(argv)
    if args.print:
        with TABLE.open() as handle:
            show(list(csv.DictReader(line for line in handle if not line.startswith("#"))))
        return 0
    rows = []
    for corner in PASS_CORNERS + LEAK_CORNERS:
        rows += pass_rows(corner)
    for corner in HOLD_CORNERS:
        rows += hold_rows(corner)
    write(rows)
    show(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
