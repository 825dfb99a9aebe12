# ==============================================================================
# benches/settle.py    settled standby state of the kick block
# ==============================================================================
"""Settled standby state of the kick block alone, for the macro runs.

The plate reference runs on nanoamperes and settles in milliseconds after
power-up, and the whole macro's operating point does not converge in a
usable time. Macro runs therefore start with uic from stored cells and
this settled standby state of the kick block at the run's corner.

The .op of the reference's core lands, at some codes and corners, on a
point with VREF near 0.37-0.49 V and the start-up node Z half way, which a
transient leaves (design notes, sections 18 and 20). A state is taken only
when VREF is above 0.5 V and VK within 4 % of it; otherwise the kick block
runs 3 ms from that point at its supply, and an .op led by nodesets from
the end of that run (VK's net set to VREF, see led()) gives the settled
state (6 ms where that .op falls back to the false point, and the run's own
end where it does so again). Each state is worked out once a process for
its code, temperature and supply.
"""

import os
import re
import threading

from benches import spicerun

DECK = """* kick block in standby: {title}
{header}
{netlist}
.include {root}/spice/kick.spice
{options}
vdd vdd 0 {{vdd}}
vkick kick 0 0
vhold holdoff 0 0
{trims}
{nodeset}
xkick kick holdoff t0 t1 t2 t3 rail rdy vdd 0 kick
.control
set num_threads=1
{analysis}
.endc
.end
"""

# abstol and reltol as in the start-up bench, since the core runs on a few nA
TIGHT = ".option reltol=1e-4 abstol=1e-13 chgtol=1e-16"

OP = "op\nprint all"
# the same block run on from its .op at full supply
RELAX = "set filetype=ascii\ntran 1u {stop} {start} 2u\nwrite {raw}"

# The operating point finds the ready latch at its metastable point and the
# power-up timer below VDD (rshunt against a leaker of a few pA), while the
# settled state has V_K ready and the timer run out.
READY = {"xready.q": "{vdd}", "xready.qb": "0", "xready.tm": "{vdd}"}

# The settled VREF lies on a line in temperature: 0.758 V at -40 C and
# 0.615 V at 125 C (the reference's own .op, nominal, 1.08 V; 0.70-0.72 V at
# 27 C), and 686 seeded driver runs of the margin bench started within -4 %
# and +6 % of it. False points sit 16 % or more off it, below and above
# (VREF 0.626 V at -40 C, 0.843 V at 27 C, design notes section 22).
VREF_AT_MINUS40, VREF_SLOPE = 0.758, -0.000867
VREF_BAND = 0.08
# the core rings with about 1.5 ms period as it leaves the false point; 3 ms
# brought all but one case tried within Newton's reach of the settled state
RELAX_STOPS = (3e-3, 6e-3)
# the regulator leaves VK up to 2.1 % under VREF at ff, 125 C (code 11: the
# bank's leakage through the pass); the false points sit 30 % or more low
VK_TOLERANCE = 0.04
# the regulator's OTA output and the nodes it couples to (CZ, JZ's copy)
REGULATOR_FREE = ("xvref.y", "xvref.yc", "xvref.yz", "xvref.xcz.1")
# nodes within 0.1 mV of VK at the end of a run-on sit on VK's net
VK_NET = 1e-4


def _trims(code):
    return "\n".join("vt{b} t{b} 0 {l}".format(b=b, l="{vdd}" if (code >> b) & 1 else "0") for b in range(4))


def _deck(code, temp, vdd, title, analysis, nodeset=None, tight=False):
    lines = "\n".join(".nodeset v(xkick.{})={}".format(node, value) for node, value in (nodeset or {}).items())
    return DECK.format(title=title, header=spicerun.header(temp, vdd), netlist=spicerun.netlist(),
                       root=spicerun.ROOT, options=TIGHT if tight else "", trims=_trims(code),
                       nodeset=lines, analysis=analysis)


def _operating_point(code, temp, vdd, name, nodeset=None, tight=False):
    """Node voltages of the kick block (names under xkick.) from one .op."""
    output = spicerun.run(_deck(code, temp, vdd, "operating point", OP, nodeset, tight), name)
    nodes = {}
    for match in re.finditer(r"(?m)^xkick\.(\S+)\s*=\s*(\S+)$", output):
        node, value = match.groups()
        if "#" not in node and "[" not in node:
            nodes[node.lower()] = float(value)
    return nodes


def last_point(path):
    """Node voltages under xkick. at the last point of an ascii raw file."""
    text = open(path).read()
    head, found, values = text.partition("Values:")
    if not found:
        raise spicerun.SimulationError("{}: no values in the raw file".format(path))
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+\s*$", head.split("Variables:", 1)[-1])
    numbers = values.split()
    width = len(names) + 1
    if not names or len(numbers) < width or len(numbers) % width:
        raise spicerun.SimulationError("{}: garbled raw file".format(path))
    last = numbers[-width:]
    nodes = {}
    for name, value in zip(names, last[1:]):
        found = re.match(r"(?i)^v\(xkick\.([^)#]+)\)$", name) or re.match(r"(?i)^xkick\.([^#]+)$", name)
        if found:
            nodes[found.group(1).lower()] = float(value)
    return nodes


def _relaxed(code, temp, vdd, name, stop):
    """Node voltages under xkick. `stop` seconds on from the block's own .op."""
    raw = name + ".raw"
    analysis = RELAX.format(stop="{:g}".format(stop), start="{:g}".format(stop - 2e-6), raw=raw)
    spicerun.run(_deck(code, temp, vdd, "run on from its operating point", analysis, tight=True), name)
    return last_point(os.path.join(spicerun.folder(), raw))


def led(ended):
    """Nodesets for the .op that follows a run-on: the run's end, with the
    regulator's output where its loop drives it.

    After 3 ms the reference has settled but the regulator is still slewing
    (tt, code 15: VK 7.6 mV above VREF and the OTA's output Y at 1.12 V
    against 0.99 V settled), and an .op led from there fell back to the false
    point. VK and every node that sits on it (the plates, the bank, the ready
    detector's replica) are set to VREF, and the OTA's output and the nodes
    coupled to it are left to Newton.
    """
    if "vk" not in ended or "vref" not in ended:
        raise spicerun.SimulationError("the run-on's end has no VREF or VK")
    vk, vref = ended["vk"], ended["vref"]
    nodes = {}
    for node, value in ended.items():
        if node in REGULATOR_FREE:
            continue
        nodes[node] = vref if abs(value - vk) < VK_NET else value
    return nodes


def expected_vref(temp):
    """The settled plate reference at a temperature (C), from the line above."""
    return VREF_AT_MINUS40 + VREF_SLOPE * (temp + 40.0)


def settled(nodes, temp):
    """True when VREF lies within the band about its line and VK follows it."""
    vref, vk = nodes.get("vref"), nodes.get("vk")
    if vref is None or vk is None:
        raise spicerun.SimulationError("the kick block's state has no VREF or VK")
    expected = expected_vref(temp)
    return abs(vref - expected) < VREF_BAND * expected and abs(vk - vref) < VK_TOLERANCE * vref


# states worked out in this process, and a lock for each, so that runs of a
# bench side by side at one code, temperature and supply share one
_STATES = {}
_LOCKS = {}
_LOCK = threading.Lock()


def kick_state(code, temp=None, vdd=None, name="settle"):
    """Node voltages of the settled kick block, names under xkick."""
    key = (code, temp, vdd)
    with _LOCK:
        lock = _LOCKS.setdefault(key, threading.Lock())
    with lock:
        if key not in _STATES:
            _STATES[key] = _settle(code, temp, vdd, name)
        return dict(_STATES[key])


def _settle(code, temp, vdd, name):
    celsius = spicerun.corner_temp() if temp is None else temp
    try:
        nodes = _operating_point(code, temp, vdd, name)
    except spicerun.SimulationError:
        # one seeded .op in twelve stopped on a too small timestep in its
        # transient fallback (ff, -40 C, 1.32 V); with the tight tolerances it ran
        nodes = _operating_point(code, temp, vdd, name + "_tight", tight=True)
    if settled(nodes, celsius):
        return nodes
    # an .op led from 3 ms on still fell back to the false point once in six
    # seeded runs (ff, -40 C, 1.08 V): the block then runs twice as long, and
    # where that .op fails too, the end of the run is taken as it is
    for stop in RELAX_STOPS:
        ended = _relaxed(code, temp, vdd, "{}_relax{:g}".format(name, stop * 1e3), stop)
        try:
            nodes = _operating_point(code, temp, vdd, "{}_led{:g}".format(name, stop * 1e3), led(ended))
        except spicerun.SimulationError:
            # the led .op itself stopped once (sf, 27 C, 1.08 V, a seeded run)
            continue
        if settled(nodes, celsius):
            return nodes
    if settled(ended, celsius):
        return ended
    raise spicerun.SimulationError("the kick block did not settle: VREF {:.4f} V, VK {:.4f} V".format(
        ended["vref"], ended["vk"]))


def kick_ic(prefix, code, temp=None, vdd=None, name="settle"):
    """.ic lines for every node of the kick block under `prefix` (e.g. xtop.xkick)."""
    nodes = kick_state(code, temp, vdd, name)
    return "\n".join(".ic v({}.{})={}".format(prefix, node, READY.get(node, value))
                     for node, value in nodes.items())


def kick_nodeset(prefix, code, temp=None, vdd=None, name="settle"):
    """.nodeset lines of the settled kick block under `prefix`, for decks that take an .op."""
    nodes = kick_state(code, temp, vdd, name)
    return "\n".join(".nodeset v({}.{})={}".format(prefix, node, READY.get(node, value))
                     for node, value in nodes.items())
