# ==============================================================================
# benches/spicerun.py  ngspice runs for the command benches
# ==============================================================================
"""Deck assembly and ngspice runs around signoff's header and cells.

A command bench runs in $SIGNOFF_DIR with SIGNOFF_HEADER (models, corner,
seed, temperature, vdd) and SIGNOFF_NETLIST (the listed cells).
"""

import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
LEVELS = ["array", "decoder", "ctrl", "tamper", "kick", "gopzero"]


class SimulationError(RuntimeError):
    pass


def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise SimulationError("SIGNOFF_DIR is not set")
    return path


def corner_vdd():
    return float(os.environ["SIGNOFF_VDD"])


def corner_temp():
    return float(os.environ["SIGNOFF_TEMP"])


def header(temp=None, vdd=None):
    """signoff's header, with the temperature and supply replaced where asked."""
    text = open(os.environ["SIGNOFF_HEADER"]).read()
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", ".temp {:g}".format(temp), text)
        if count != 1:
            raise SimulationError("no .temp line in the header")
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param vdd=\S+", ".param vdd={:g}".format(vdd), text)
        if count != 1:
            raise SimulationError("no vdd parameter in the header")
    return text


def netlist():
    """.include lines for every leaf cell.

    signoff's netlist holds the bench's own cell (as simulated: schematic or
    extracted); the other leaf cells come from their netlists in build/spice.
    """
    given = os.environ["SIGNOFF_NETLIST"]
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", open(given).read()))
    lines = [".include {}".format(given)]
    spice = os.path.join(ROOT, "build", "spice")
    for name in sorted(os.listdir(spice)):
        if name.endswith(".spice") and name[:-len(".spice")] not in {d.lower() for d in defined} | defined:
            lines.append(".include {}".format(os.path.join(spice, name)))
    return "\n".join(lines)


def macro_includes():
    lines = [netlist()]
    lines += [".include {}/spice/{}.spice".format(ROOT, name) for name in LEVELS]
    return "\n".join(lines)


def run(deck, name, minutes=20, swap=True, other=True):
    """Runs one deck in the bench's folder; returns ngspice's output.

    A transient run that stops on 'timestep too small' is run once more with
    the other integration method (gear for trapezoidal, trapezoidal for gear):
    the whole macro stopped so under gear at a few corners as cells flip in
    the kick (design notes, sections 3 and 22). Both logs are kept. An .op
    alone is not run again: its transient fallback stopping on a too small
    timestep is not a matter of integration method (a seeded kick block's
    .op spent 7 minutes each way). Where both methods stop, the deck runs
    again with its first method and a print step of 0.8 times its own, which
    moves the time points, and last with half its largest step: erase decks
    at tt and ss_cold, 1.32 V stopped at the kick under both methods and ran
    through either way (design notes, section 25). With other=False the
    other method is left out: the whole-macro bench's runs stop at the kick
    more than half way through. With swap=False a stopped run raises at
    once, for a caller with a fallback of its own.
    """
    output = _run_once(deck, name, minutes)
    transient = re.search(r"(?im)^\s*\.?tran\s", deck)
    if output is None and transient and swap:
        swapped = other_method(deck) if other else None
        if swapped is not None:
            method, text = swapped
            output = _run_once(text, "{}_{}".format(name, method), minutes)
        shifted = shifted_step(deck)
        if output is None and shifted is not None:
            output = _run_once(shifted, "{}_shift".format(name), minutes)
        finer = finer_step(deck)
        if output is None and finer is not None:
            output = _run_once(finer, "{}_fine".format(name), minutes)
    if output is None:
        raise SimulationError("{}: ngspice failed, see {}.log".format(name, name))
    return output


def other_method(deck):
    """(method, deck) with the integration method in force swapped, or None.

    The method in force is the last .option line's method= (a deck's own line
    after signoff's header overrides it).
    """
    found = list(re.finditer(r"(?im)^\.options?\b.*?\bmethod=(gear|trap)\b", deck))
    if not found:
        return None
    last = found[-1]
    method = "trap" if last.group(1).lower() == "gear" else "gear"
    start, end = last.span(1)
    return method, deck[:start] + method + deck[end:]


def shifted_step(deck):
    """The deck with its tran line's print step (first value) times 0.8, or None."""
    found = re.search(r"(?im)^(\s*\.?tran\s+)([0-9.]+)([a-z]*)\s", deck)
    if not found:
        return None
    start, end = found.span(2)
    return deck[:start] + "{:g}".format(float(found.group(2)) * 0.8) + deck[end:]


def finer_step(deck):
    """The deck with its tran line's largest step (fourth value) halved, or None."""
    found = re.search(r"(?im)^(\s*\.?tran\s+\S+\s+\S+\s+\S+\s+)([0-9.]+)([a-z]*)", deck)
    if not found:
        return None
    value = float(found.group(2)) / 2
    start, end = found.span(2)
    return deck[:start] + "{:g}".format(value) + deck[end:]


def _run_once(deck, name, minutes):
    """ngspice's output, or None when the run stopped on a too small timestep."""
    work = folder()
    init = os.path.join(work, ".spiceinit")
    if not os.path.exists(init):
        shutil.copy(os.path.join(KIT, "libs.tech/ngspice/.spiceinit"), init)
    path = os.path.join(work, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=work, env=env, capture_output=True,
                                text=True, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError("{}: ngspice ran out of time".format(name))
    output = result.stdout + result.stderr
    with open(os.path.join(work, name + ".log"), "w") as handle:
        handle.write(output)
    if re.search(r"(?i)timestep too small", output):
        return None
    if result.returncode != 0 or re.search(r"(?im)^\s*error|simulation\(s\) aborted", output):
        raise SimulationError("{}: ngspice failed, see {}.log".format(name, name))
    return output


def corner(name):
    """A corner of the locked limits: (process, vdd, temp, res, cap, dio)."""
    import tomllib

    with open(os.path.join(ROOT, "signoff", "gopzero.limits.toml"), "rb") as handle:
        limits = tomllib.load(handle)
    for entry in limits["corner"]:
        if entry["name"] == name:
            dio = {"ss": "dio_ss", "ff": "dio_ff"}.get(entry["process"], "dio_tt")
            return (entry["process"], float(entry["vdd"]), float(entry["temp"]),
                    "res_" + entry.get("res", "typ"), "cap_" + entry.get("cap", "typ"), dio)
    raise SimulationError("no corner {} in the limits".format(name))


def kit_header(process, vdd, temp, res="res_typ", cap="cap_typ", dio="dio_tt"):
    """Model, option, temperature and supply lines of a run outside signoff."""
    models = os.path.join(KIT, "libs.tech/ngspice/models")
    return "\n".join([
        "* {} {:g} V {:g} C".format(process, vdd, temp),
        ".lib {}/cornerMOSlv.lib mos_{}".format(models, process),
        ".lib {}/cornerCAP.lib {}".format(models, cap),
        ".lib {}/cornerRES.lib {}".format(models, res),
        ".lib {}/cornerDIO.lib {}".format(models, dio),
        ".option method=gear reltol=1e-3 rshunt=1e12",
        ".temp {:g}".format(temp),
        ".param vdd={:g}".format(vdd),
    ])


def standalone(work, process="tt", vdd=1.2, temp=27.0, corner_name=None):
    """Sets up a run folder outside signoff (project tests): kit models, cells.

    With corner_name, the process, supply, temperature and passives are those
    of that corner of the locked limits.
    """
    res, cap, dio = "res_typ", "cap_typ", "dio_tt"
    if corner_name:
        process, vdd, temp, res, cap, dio = corner(corner_name)
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(work, "header.spice"), "w") as handle:
        handle.write(kit_header(process, vdd, temp, res, cap, dio) + "\n")
    cells = []
    spice = os.path.join(ROOT, "build", "spice")
    for name in sorted(os.listdir(spice)):
        if name.endswith(".spice"):
            cells.append(open(os.path.join(spice, name)).read())
    with open(os.path.join(work, "cells.spice"), "w") as handle:
        handle.write("\n".join(cells))
    os.environ.update({
        "SIGNOFF_DIR": work,
        "SIGNOFF_HEADER": os.path.join(work, "header.spice"),
        "SIGNOFF_NETLIST": os.path.join(work, "cells.spice"),
        "SIGNOFF_VDD": "{:g}".format(vdd),
        "SIGNOFF_TEMP": "{:g}".format(temp),
        "SIGNOFF_PROCESS": process,
    })
    return vdd


def bench_main(main, name):
    """Runs a command bench's main; a failed simulation or measurement exits 1."""
    from meas import crossing

    try:
        main()
    except (SimulationError, crossing.WaveformError) as error:
        print("{} bench failed: {}".format(name, error), file=sys.stderr)
        sys.exit(1)
