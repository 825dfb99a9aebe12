# ==============================================================================
# benches/macro_pins.py  pin drivers and loads of the whole-macro benches
# ==============================================================================
"""SPICE text for the macro instance, its pin drivers and its output loads.

Every input pin is a PWL source through benches/pindrv.inc; each Q pin is
loaded with 10 fF. Waveforms are lists of (seconds, level 0 or 1).
"""

INPUTS = (["CLK", "CEN", "WEN"] + ["A{}".format(k) for k in range(5)]
          + ["D{}".format(k) for k in range(8)] + ["TAMPER"]
          + ["TRIM{}".format(k) for k in range(4)])
EDGE = 100e-12


def pwl(events, initial):
    """PWL text from (time, level) events; levels in units of vdd."""
    points = ["0 {}".format("{vdd}" if initial else "0")]
    level = initial
    for time, new in sorted(events):
        if new == level:
            continue
        points.append("{:.4g} {}".format(time, "{vdd}" if level else "0"))
        points.append("{:.4g} {}".format(time + EDGE, "{vdd}" if new else "0"))
        level = new
    return "pwl({})".format(" ".join(points))


def macro(waves, initial, ramp=None):
    """The macro and its bench: waves maps pin to events, initial to the level at 0.

    With ramp (seconds), VDD rises from 0 V over that time: a power-up.
    """
    supply = "pwl(0 0 {:.4g} {{vdd}})".format(ramp) if ramp else "{vdd}"
    lines = [
        ".include {root}/benches/pindrv.inc",
        "vdd vdd 0 " + supply,
        "vdrv vdrv 0 {vdd}",
    ]
    for pin in INPUTS:
        lines.append("v{p} s{p} 0 {w}".format(p=pin.lower(), w=pwl(waves.get(pin, []), initial.get(pin, 0))))
        lines.append("xd{p} s{p} {p} vdrv 0 pindrv".format(p=pin.lower()))
    lines.append("xtop vdd 0 clk cen wen a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7"
                 " q0 q1 q2 q3 q4 q5 q6 q7 tamper trim0 trim1 trim2 trim3 busy gopzero")
    for k in range(8):
        lines.append("cq{k} q{k} 0 10f".format(k=k))
    lines.append("cbusy busy 0 10f")
    return "\n".join(lines)


def pin_ic(initial, pins=INPUTS):
    """.ic lines that start each pin, its driver's gate node and inner node at
    the levels of its source, for runs that start with uic from a powered part.

    Left at 0 V, the pins charge through their drivers in the first
    picoseconds of the run, and with 20 fF on each pin that start moved the
    kick block enough to lose the erase at ff_hot (design notes, section 24).
    """
    lines = []
    for pin in pins:
        high = initial.get(pin, 0)
        level, inverse = ("{vdd}", "0") if high else ("0", "{vdd}")
        lines.append(".ic v({p})={l} v(xd{p}.g)={l} v(xd{p}.m)={i}".format(p=pin.lower(), l=level, i=inverse))
    return "\n".join(lines)


def code_levels(code):
    return {"TRIM{}".format(k): (code >> k) & 1 for k in range(4)}


def simulate(waves, initial, vectors, stop, name, pattern="zeros", step="0.05n", largest="0.1n",
             minutes=60, temp=None, vdd=None, ramp=None, method=None, other=True):
    """Runs the macro with its bench and returns (time, {vector: values}).

    method (gear or trap) overrides the header's integration method; other
    (spicerun.run) says whether a stopped run tries the other method before
    its moved time points and the half step.

    Vectors are node names, or i(source) for a bench source's current. With
    ramp, the run is a power-up from 0 V: no stored cells, no settled kick block.
    """
    import os
    from benches import settle, spicerun
    from meas import crossing

    code = sum(initial.get("TRIM{}".format(k), 0) << k for k in range(4))
    settled = "" if ramp else settle.kick_ic("xtop.xkick", code, temp, vdd, name=name + "_settle")
    if not ramp:
        settled += "\n" + pin_ic(initial)
    probes = " ".join(v if v.startswith("i(") else "v({})".format(v) for v in vectors)
    text = "\n".join([
        "* {}".format(name),
        spicerun.header(temp, vdd),
        ".option method={}".format(method) if method else "",
        # A pin held at 0 V by its driver failed Newton's 1 uV test at the kick
        # under gear (erase at tt and ss_cold); 0.1 mV runs through and moves
        # the erase figures by 10 ps and under 0.1 mV (design notes, section 25).
        ".option vntol=1e-4",
        spicerun.macro_includes(),
        "" if ramp else ".include {}/benches/ic/top_{}.inc".format(spicerun.ROOT, pattern),
        settled,
        macro(waves, initial, ramp).replace("{root}", spicerun.ROOT),
        ".control",
        "set num_threads=1",
        "save " + probes,
        "tran {} {:g} 0 {} uic".format(step, stop, largest),
        "wrdata {}.txt ".format(name) + probes,
        ".endc",
        ".end",
    ])
    spicerun.run(text, name, minutes=minutes, other=other)
    return crossing.read_wrdata(os.path.join(spicerun.folder(), name + ".txt"), vectors)
