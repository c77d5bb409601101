#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_transfer.py -- writes the transfer, floating and settling benches
# ----------------------------------------------------------------------------
import pathlib

ROWS = 16
LEVELS = 17
START_NS = 1000.0
OPERATION_NS = 1000.0
EDGE_NS = 0.1

# ---------------------------------------------------------------- phase instants
RESET_OPEN_NS = 62.5
N_SAMPLE_NS = 125.0
INPUT_FALL_NS = 187.5
P_SAMPLE_NS = 375.0
INPUT_RETURN_NS = 500.0
HOLD_NS = 500.0


def pwl(edges, level=0):
    points = [f"0 {'{vdd}' if level else 0}"]
    for time_ns, value in edges:
        points.append(f"{time_ns:.1f}n {'{vdd}' if level else 0}")
        points.append(f"{time_ns + EDGE_NS:.1f}n {'{vdd}' if value else 0}")
        level = value
    return " ".join(points)


def bus(name):
    return " ".join(f"{name}{row}" for row in range(ROWS))


def core(inputs, weights, return_ns=INPUT_RETURN_NS):
    """Controls, column core and weights for one operation per entry of inputs."""
    reset_edges = []
    select_edges = {row: [] for row in range(ROWS)}
    for index, word in enumerate(inputs):
        begin = START_NS + index * OPERATION_NS
        reset_edges += [(begin + RESET_OPEN_NS, 0), (begin + OPERATION_NS, 1)]
        for row in range(ROWS):
            if word >> row & 1:
                select_edges[row] += [(begin + INPUT_FALL_NS, 1),
                                      (begin + return_ns, 0)]

    lines = [
        "* ---------------------------------------------------------------- supplies",
        "vdd     vdd     0    {vdd}",
        "vrefsrc vref_in 0    {vref}",
        "rref    vref_in vref 100",
        "",
        "* ---------------------------------------------------------------- controls",
        f"vrst    rst_in  0 pwl({pwl(reset_edges, level=1)})",
        "rrst    rst_in  rst_s 100",
        "xbrst   rst rst_s vdd 0 sg13g2_buf_1",
    ]
    for row in range(ROWS):
        lines += [f"vsel{row:<3d} sel_in{row} 0 pwl({pwl(select_edges[row])})",
                  f"rsel{row:<3d} sel_in{row} sel_s{row} 100",
                  f"xbsel{row:<2d} sel{row} sel_s{row} vdd 0 sg13g2_buf_1"]
    lines += [
        "",
        "* ---------------------------------------------------------------- column core",
        "xbias   0 vcm vcmp ibias vdd 0 vbn vcn vcp vfold vref revmac_bias",
        "xota    line out vcm rst 0 ibias vdd 0 vbn vcn vcp vfold revmac_ota",
        f"xarray  {bus('il')}",
        f"+       {bus('wl')} bl blb line out vref vdd 0 revmac_array",
        f"xrow    {bus('sel')}",
        f"+       {' '.join(['0'] * ROWS)} 0 0 0 0 bl blb",
        f"+       {bus('il')} {bus('wl')} rdata vref vbn vdd 0 revmac_rowdrv",
        "xcdac   out vtp vtn vdd 0 0 0 0 0 vdd vcmp vref vdd 0 revmac_cdac",
        "",
        "* ---------------------------------------------------------------- weights",
    ]
    for row in range(ROWS):
        if weights >> row & 1:
            lines.append(f".ic v(xarray.xc{row}.q)={{vdd}} v(xarray.xc{row}.qb)=0")
        else:
            lines.append(f".ic v(xarray.xc{row}.q)=0 v(xarray.xc{row}.qb)={{vdd}}")
    return lines


def swings(count):
    """Control lines that fill vector swing with OUT at the P sample less OUT at the N sample.
    A meas that fails keeps the old value, so each starts from a value far off the rails."""
    return [
        f"let swing = vector({count})",
        "let index = 0",
        f"repeat {count}",
        f"  let begin = {START_NS * 1e-9:g} + index*{OPERATION_NS * 1e-9:g}",
        f"  let t_ref = begin + {N_SAMPLE_NS:g}n",
        f"  let t_sig = begin + {P_SAMPLE_NS:g}n",
        "  let v_ref = 10",
        "  let v_sig = -10",
        "  meas tran v_ref find v(out) at=$&t_ref",
        "  meas tran v_sig find v(out) at=$&t_sig",
        "  let swing[index] = v_sig - v_ref",
        "  let index = index + 1",
        "end",
    ]


def transfer():
    inputs = [(1 << level) - 1 for level in range(LEVELS)]
    stop = START_NS + LEVELS * OPERATION_NS
    top = START_NS + (LEVELS - 1) * OPERATION_NS
    lines = [
        "revmac transfer: charge amplifier output over 17 popcount levels",
        "* ----------------------------------------------------------------------------",
        "* transfer.sp -- charge-amplifier transfer, INL, full scale, rails",
        "* ----------------------------------------------------------------------------",
        "* Written by benches/make_transfer.py. One operation of 1 us a level, every",
        "* weight 1, rows 0 to n-1 selected for level n, CDAC P tracking OUT as its load.",
        "",
    ] + core(inputs, (1 << ROWS) - 1) + [
        "",
        ".option method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        "save v(out) v(line)",
        f"tran 1n {stop:.0f}n 0 2n uic",
    ] + swings(LEVELS) + [
        "",
        "* linearity and full scale",
        f"let step = (swing[{LEVELS - 1}] - swing[0])/{LEVELS - 1}",
        f"let inl = abs((swing - swing[0] - step*vector({LEVELS}))/step)",
        "let inl_steps = vecmax(inl)",
        f"let full_scale_v = swing[{LEVELS - 1}] - swing[0]",
        "let step_mv = 1000*step",
        "let offset_mv = 1000*swing[0]",
        "",
        "* rails at level 16",
        f"meas tran line_low min v(line) from={top + RESET_OPEN_NS:.1f}n to={stop:.0f}n",
        f"meas tran out_high max v(out) from={top + RESET_OPEN_NS:.1f}n to={stop:.0f}n",
        f"meas tran out_low min v(out) from={top + RESET_OPEN_NS:.1f}n to={stop:.0f}n",
        "let line_min_v = line_low",
        "let out_max_v = out_high",
        "let out_min_v = out_low",
        'echo "inl_steps = $&inl_steps"',
        'echo "full_scale_v = $&full_scale_v"',
        'echo "step_mv = $&step_mv"',
        'echo "zero_level_mv = $&offset_mv"',
        'echo "line_min_v = $&line_min_v"',
        'echo "out_max_v = $&out_max_v"',
        'echo "out_min_v = $&out_min_v"',
        ".endc",
        ".end",
        "",
    ]
    return lines


def plate_offsets(name, checks):
    """Control lines that fill vector name with |plate - VREF| in mV at each (row, instant)."""
    lines = [f"let {name} = vector({len(checks)})"]
    for index, (row, time_ns) in enumerate(checks):
        lines += [
            "let v_plate = 10",
            "let v_rail = -10",
            f"meas tran v_plate find v(xarray.bp{row}) at={time_ns:.1f}n",
            f"meas tran v_rail find v(vref) at={time_ns:.1f}n",
            f"let {name}[{index}] = 1000*abs(v_plate - v_rail)",
        ]
    return lines


def floating():
    # Row 0 alone holds a 1. Operations 0 and 1 select it with and without the fifteen
    # weight-0 rows, so the error of those rows is the difference of equal levels.
    inputs = [0x0000, 0x0001, 0xFFFE, 0xFFFF]
    stop = START_NS + len(inputs) * OPERATION_NS + N_SAMPLE_NS + 25
    selected = [START_NS + index * OPERATION_NS for index, word in enumerate(inputs)]
    # the weight-1 plate at the N sample after each return of IL, and the weight-0
    # plates at the P sample after each fall of IL beside them
    returned = [(0, begin + OPERATION_NS + N_SAMPLE_NS)
                for begin, word in zip(selected, inputs) if word & 1]
    coupled = [(row, begin + P_SAMPLE_NS)
               for begin, word in zip(selected, inputs) for row in range(1, ROWS)
               if word >> row & 1]
    plates = " ".join(f"v(xarray.bp{row})" for row in range(ROWS))
    lines = [
        "revmac weight-0 plates: fifteen weight-0 rows selected beside one weight 1",
        "* ----------------------------------------------------------------------------",
        "* floating.sp -- error of OUT from weight-0 rows, plate levels",
        "* ----------------------------------------------------------------------------",
        "* Written by benches/make_transfer.py. W = 0001 with X = 0000, 0001, FFFE and",
        "* FFFF, one operation of 1 us each.",
        "",
    ] + core(inputs, 0x0001) + [
        "",
        ".option method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        f"save v(out) v(line) v(vref) {plates}",
        f"tran 1n {stop:.0f}n 0 2n uic",
    ] + swings(len(inputs)) + [
        "",
        "* error against the ideal step VREF/16",
        "meas tran vref_mean avg v(vref) from=1u to=2u",
        "let lsb = vref_mean/16",
        "let error_zero = (swing[2] - swing[0])/lsb",
        "let error_one = (swing[3] - swing[1])/lsb",
        "let errors = vector(2)",
        "let errors[0] = abs(error_zero)",
        "let errors[1] = abs(error_one)",
        "let float_error_lsb = vecmax(errors)",
        "let clean_step_lsb = (swing[1] - swing[0])/lsb",
        "",
        "* plates against VREF",
    ] + plate_offsets("returned", returned) + plate_offsets("coupled", coupled) + [
        "let w1_return_mv = vecmax(returned)",
        "let w0_coupled_mv = vecmax(coupled)",
        "let both = vector(2)",
        "let both[0] = w1_return_mv",
        "let both[1] = w0_coupled_mv",
        "let plate_hold_mv = vecmax(both)",
        'echo "float_error_lsb = $&float_error_lsb"',
        'echo "error_level0_lsb = $&error_zero"',
        'echo "error_level1_lsb = $&error_one"',
        'echo "clean_step_lsb = $&clean_step_lsb"',
        'echo "w1_return_mv = $&w1_return_mv"',
        'echo "w0_coupled_mv = $&w0_coupled_mv"',
        'echo "plate_hold_mv = $&plate_hold_mv"',
        ".endc",
        ".end",
        "",
    ]
    return lines


def settling():
    # The inputs stay selected past the P sample, so OUT there is the value that
    # the sample aims at. Runs through the same core as the transfer bench.
    sample = START_NS + P_SAMPLE_NS
    held = sample + HOLD_NS
    stop = held + 25.0
    fall = START_NS + INPUT_FALL_NS
    lines = [
        "revmac settling: OUT at the P sample against OUT with the inputs held longer",
        "* ----------------------------------------------------------------------------",
        "* settling.sp -- compute-phase settling of OUT at level 16",
        "* ----------------------------------------------------------------------------",
        "* Written by benches/make_transfer.py. One operation at level 16 with every",
        f"* weight 1, the inputs held {HOLD_NS:g} ns past the P sample.",
        "",
    ] + core([(1 << ROWS) - 1], (1 << ROWS) - 1, return_ns=P_SAMPLE_NS + HOLD_NS + 25.0) + [
        "",
        ".option method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        f"save v(out) v(vref) {' '.join(f'v(il{row})' for row in range(ROWS))}",
        f"tran 1n {stop:.0f}n 0 2n uic",
        "",
        "* OUT at the P sample and after the hold",
        f"meas tran vref_mean avg v(vref) from={START_NS:.0f}n to={START_NS + 100:.0f}n",
        f"meas tran out_sample find v(out) at={sample:.0f}n",
        f"meas tran out_before find v(out) at={sample - 10:.0f}n",
        f"meas tran out_held find v(out) at={held:.0f}n",
        "let lsb = vref_mean/16",
        "let settle_error_lsb = (out_held - out_sample)/lsb",
        "let late_rise_mv = 1000*(out_sample - out_before)",
        "",
        "* input-line ramps, selection to 50 mV",
        f"let ramp_ns = vector({ROWS})",
    ]
    for row in range(ROWS):
        lines += [f"meas tran fall{row} when v(il{row})=0.05 fall=1 from={fall:g}n",
                  f"let ramp_ns[{row}] = 1e9*fall{row} - {fall:g}"]
    lines += [
        "let slowest_ramp_ns = vecmax(ramp_ns)",
        "let fastest_ramp_ns = vecmin(ramp_ns)",
        'echo "settle_error_lsb = $&settle_error_lsb"',
        'echo "late_rise_mv = $&late_rise_mv"',
        'echo "slowest_ramp_ns = $&slowest_ramp_ns"',
        'echo "fastest_ramp_ns = $&fastest_ramp_ns"',
        ".endc",
        ".end",
        "",
    ]
    return lines


def main():
    here = pathlib.Path(__file__).parent
    (here / "transfer.sp").write_text("\n".join(transfer()))
    (here / "floating.sp").write_text("\n".join(floating()))
    (here / "settling.sp").write_text("\n".join(settling()))


if __name__ == "__main__":
    main()
