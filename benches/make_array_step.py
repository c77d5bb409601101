# ----------------------------------------------------------------------------
# make_array_step.py -- writes the array charge-step deck
# ----------------------------------------------------------------------------
import pathlib

ROWS     = 16
FIRST_NS = 450
STEP_NS  = 30
OUT_NS   = FIRST_NS + ROWS * STEP_NS + 10
WINDOW   = (2, 26)
DECK     = pathlib.Path(__file__).with_name("array_step.sp")


def deck():
    lines = []
    add = lines.append
    add("revmac array charge step of each row and of the feedback capacitor")
    add("* ----------------------------------------------------------------------------")
    add("* array_step.sp -- row charge steps against Cf/16")
    add("* ----------------------------------------------------------------------------")
    add("* Written by benches/make_array_step.py.")
    add("")
    add("* ---------------------------------------------------------------- supplies")
    add("vdd     vdd     0      {vdd}")
    add("vrefsrc vref_in 0      {vref}")
    add("rref    vref_in vref   100")
    add("")
    add("* ---------------------------------------------------------------- weights")
    add("* Every cell is written to 1 in the first 30 ns. The plates then charge to VREF through")
    add("* the link NMOS, well before the first row falls.")
    add("vwl     wl_in   0      pwl(0 0 5n 0 6n {vdd} 25n {vdd} 26n 0)")
    for row in range(ROWS):
        add("rwl%-3d  wl_in   wl%-3d  100" % (row, row))
    add("vbl     bl_in   0      {vdd}")
    add("rbl     bl_in   bl     100")
    add("vblb    blb_in  0      0")
    add("rblb    blb_in  blb    100")
    add("")
    add("* ---------------------------------------------------------------- input lines")
    add("* Row k falls from VREF to ground at %d ns + k * %d ns, as in the compute phase."
        % (FIRST_NS, STEP_NS))
    for row in range(ROWS):
        start = FIRST_NS + STEP_NS * row
        add("vil%-3d  il_in%-3d 0 pwl(0 {vref} %dn {vref} %dn 0)" % (row, row, start, start + 1))
        add("ril%-3d  il_in%-3d il%-3d 100" % (row, row, row))
    add("")
    add("* ---------------------------------------------------------------- line and output")
    add("* The line sits at VCM. OUT rises by VREF at %d ns to give the charge of Cf." % OUT_NS)
    add("vline   line_in 0      0.26")
    add("rline   line_in line   100")
    add("vout    out_in  0      pwl(0 0.26 %dn 0.26 %dn {0.26 + vref})" % (OUT_NS, OUT_NS + 1))
    add("rout    out_in  out    100")
    add("")
    add("xarray  il0 il1 il2 il3 il4 il5 il6 il7 il8 il9 il10 il11 il12 il13 il14 il15")
    add("+       wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15")
    add("+       bl blb line out vref vdd 0 revmac_array")
    add("")
    add("* ---------------------------------------------------------------- run")
    add(".control")
    add("set num_threads=1")
    add("save i(vline) v(out) v(il0)")
    # a step above 0.025 ns left integration error of up to 0.004 step in the charges
    add("tran 0.05n %dn 0 0.025n" % (OUT_NS + 35))
    add("")
    add("* charge into the line for each step")
    before, after = WINDOW
    for row in range(ROWS):
        start = FIRST_NS + STEP_NS * row
        add("meas tran q%d integ i(vline) from=%dn to=%dn" % (row, start - before, start + after))
    add("meas tran qf integ i(vline) from=%dn to=%dn" % (OUT_NS - before, OUT_NS + 30))
    add("meas tran il_high find v(il0) at=%dn" % (FIRST_NS - 1))
    add("meas tran out_low find v(out) at=%dn" % (OUT_NS - 1))
    add("meas tran out_high find v(out) at=%dn" % (OUT_NS + 30))
    add("")
    add("* Rows fall and OUT rises, so a row's charge has the sign opposite to that of Cf.")
    add("let errors = vector(%d)" % ROWS)
    for row in range(ROWS):
        add("let errors[%d] = abs(-16 * (q%d / il_high) / (qf / (out_high - out_low)) - 1)"
            % (row, row))
    add("let max_row_error_steps = vecmax(errors)")
    add("let cf_ff = qf / (out_high - out_low) * 1e15")
    add("print max_row_error_steps cf_ff")
    add(".endc")
    add("")
    add(".end")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    DECK.write_text(deck())
