# ----------------------------------------------------------------------------
# ports.py -- revmac_ctrl port list shared by the netlist writers
# ----------------------------------------------------------------------------
INPUTS = [("clk", 1), ("rst_n", 1), ("start", 1), ("x", 16), ("waddr", 4), ("wdata", 1),
          ("we", 1), ("re", 1), ("dec", 1), ("sense", 1), ("ibits", 3)]
OUTPUTS = [("rst", 1), ("smpn", 1), ("smpp", 1), ("cmpen", 1), ("dac", 5), ("sel", 16),
           ("wle", 16), ("wen", 1), ("wbit", 1), ("pchb", 1), ("sae", 1), ("rdata", 1),
           ("code", 5), ("done", 1), ("ready", 1), ("sum", 13), ("xnext", 1)]


def bits(ports, msb_first=False):
    """Scalar net names, a vector's bits numbered (x0, x1, ...)."""
    names = []
    for name, width in ports:
        if width == 1:
            names.append(name)
        else:
            order = range(width - 1, -1, -1) if msb_first else range(width)
            names += [f"{name}{index}" for index in order]
    return names

# the column bench's host, in the order of column_top's ports after OUTPUTS
HOST_OUTPUTS = [("host_start", 1), ("host_x", 16), ("host_trim", 4), ("host_waddr", 4),
                ("host_wdata", 1), ("host_we", 1), ("host_re", 1), ("host_ibits", 3),
                ("host_finished", 1)]
