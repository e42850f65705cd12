"""Source lines for the converter fixture: clock, START, STOP, EN and trim code.

The fixture drives every input through a kit inverter, so each source here is
written inverted (high while the pin is to be low).
"""

TS = 20e-9
EDGE = 200e-12
CLK0 = 5e-9
START_DELAY = 10e-9
PULSE = 4e-9


def clk_edge(k):
    return CLK0 + k * TS


def inverted_pwl(name, node, rises, width, level="{vddd}"):
    """A PWL source that falls (pin rises) at each time in rises, for width."""
    points = ["0 " + level]
    last = 0.0
    for t in sorted(rises):
        if t < last + EDGE:
            raise ValueError(f"{name}: edges at {t:.4g} s overlap the previous pulse")
        points.append(f"{t:.6e} {level}")
        points.append(f"{t + EDGE:.6e} 0")
        points.append(f"{t + EDGE + width:.6e} 0")
        points.append(f"{t + 2 * EDGE + width:.6e} {level}")
        last = t + 2 * EDGE + width
    body = "\n+ ".join(points)
    return f"{name} {node} 0 pwl(\n+ {body})"


def clock(node="clk_src"):
    width = TS / 2 - EDGE
    return (f"vclk {node} 0 pulse({{vddd}} 0 {CLK0:.6e} {EDGE:.1e} {EDGE:.1e} "
            f"{width:.6e} {TS:.6e})")


def start(node="start_src", delay=START_DELAY):
    return (f"vstart {node} 0 pulse({{vddd}} 0 {CLK0 + delay:.6e} {EDGE:.1e} {EDGE:.1e} "
            f"{PULSE:.6e} {TS:.6e})")


def stop_steady(tin, node="stop_src", delay=START_DELAY):
    t0 = CLK0 + delay + tin
    if t0 <= 0:
        raise ValueError("STOP would fall before time zero")
    return (f"vstop {node} 0 pulse({{vddd}} 0 {t0:.6e} {EDGE:.1e} {EDGE:.1e} "
            f"{PULSE:.6e} {TS:.6e})")


def stop_edges(times, node="stop_src"):
    return inverted_pwl("vstop", node, times, PULSE)


def enable(t_rise, node="en_src"):
    pts = ["0 {vddd}", f"{t_rise:.6e} {{vddd}}", f"{t_rise + EDGE:.6e} 0"]
    return f"ven {node} 0 pwl(" + " ".join(pts) + ")"


def enable_cycle(t_rise, t_fall, t_rise2, node="en_src"):
    pts = ["0 {vddd}", f"{t_rise:.6e} {{vddd}}", f"{t_rise + EDGE:.6e} 0",
           f"{t_fall:.6e} 0", f"{t_fall + EDGE:.6e} {{vddd}}",
           f"{t_rise2:.6e} {{vddd}}", f"{t_rise2 + EDGE:.6e} 0"]
    return f"ven {node} 0 pwl(" + " ".join(pts) + ")"


def trim(code, prefix="tb"):
    if not 0 <= code <= 31:
        raise ValueError(f"trim code {code} outside 0..31")
    lines = []
    for bit in range(5):
        level = "0" if code >> bit & 1 else "{vddd}"
        lines.append(f"vtrim{bit} {prefix}{bit} 0 {level}")
    return "\n".join(lines)


def supplies():
    return "\n".join(["vdda vdda 0 {vdd}", "vddd vddd 0 {vddd}", "vbench vbench 0 {vddd}"])


FIXTURE_CALL = ("xfix vdda vddd vbench clk_src en_src start_src stop_src tb0 tb1 tb2 tb3 tb4\n"
                "+ d0 d1 d2 d3 d4 d5 d6 d7 d8 ovl fixture")
IREF = 10e-6


def fixture_call(iref=IREF):
    """The fixture's instance, with the current that it feeds into IREF (A)."""
    if not 0 < iref < 100e-6:
        raise ValueError(f"reference current {iref:.4g} A is outside 0 to 100 uA")
    if iref == IREF:
        return FIXTURE_CALL
    return f"{FIXTURE_CALL} iref_pin={iref:.6g}"


PROBES = ["clk=v(xfix.clk)", "run=v(xfix.xtdc.run)", "ckp=v(xfix.xtdc.ckp)",
          "ckn=v(xfix.xtdc.ckn)", "ovl=v(ovl)", "en=v(xfix.en)"]
PROBES += [f"ph{i}=v(xfix.xtdc.ph{i})" for i in range(9)]
PROBES += [f"d{i}=v(d{i})" for i in range(9)]
PROBES += ["ivdda=i(vdda)", "ivddd=i(vddd)"]


def probe_lines(probes):
    """The .save list, the let lines and the wave-file columns of name=vector probes."""
    pairs = [p.split("=", 1) for p in probes]
    saves = " ".join(vector for _, vector in pairs)
    lets = "\n".join(f"let {name} = {vector}" for name, vector in pairs)
    names = " ".join(name for name, _ in pairs)
    return saves, lets, names


def probe_control(path, probes=PROBES):
    """.save and .control lines that write the probes to a wave file."""
    saves, lets, names = probe_lines(probes)
    return (f".save {saves}\n.control\nset wr_singlescale\nset wr_vecnames\nrun\n{lets}\n"
            f"wrdata {path} {names}\n.endc")
