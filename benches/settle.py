# ==============================================================================
# benches/settle.py    settled standby state of the kick block
# ==============================================================================
"""Settled standby state of the kick block alone, for the macro runs.

The plate reference runs on nanoamperes and settles in milliseconds after
power-up, and the whole macro's operating point does not converge in a
usable time. Macro runs therefore start with uic from stored cells and
this settled standby state of the kick block at the run's corner.

The reference's core has more than one operating point: at some codes and
corners the .op lands on a state with VREF near 0.37 V, which a transient
leaves. A state is taken only when VREF is above 0.5 V and VK within 2 % of
it; otherwise the kick block is powered up from 0 V and its state 3 ms later
is taken.
"""

import os
import re

from benches import spicerun

DECK = """* kick block standby operating point
{header}
{netlist}
.include {root}/spice/kick.spice
vdd vdd 0 {{vdd}}
vkick kick 0 0
vhold holdoff 0 0
{trims}
xkick kick holdoff t0 t1 t2 t3 rail rdy vdd 0 kick
.control
set num_threads=1
op
print all
.endc
.end
"""

# abstol and reltol as in the start-up bench: the core runs on a few nA
POWERUP = """* kick block power-up for its settled state
{header}
{netlist}
.include {root}/spice/kick.spice
.option reltol=1e-4 abstol=1e-13 chgtol=1e-16
vsup sup 0 pwl(0 0 1u 0 {ramp_end} {{vdd}})
rsup sup vdd 10
csup vdd 0 100p
rkick kick 0 200
rhold holdoff 0 200
{trims}
xkick kick holdoff t0 t1 t2 t3 rail rdy vdd 0 kick
.control
set num_threads=1
set filetype=ascii
tran 100n 3m 2.998m 2u
write {raw}
.endc
.end
"""

# The operating point finds the ready latch at its metastable point and the
# power-up timer below VDD (rshunt against a leaker of a few pA), while the
# settled state has V_K ready and the timer run out.
READY = {"xready.q": "{vdd}", "xready.qb": "0", "xready.tm": "{vdd}"}

LOWEST_VREF = 0.5
RAMPS = (100e-6, 30e-6, 300e-6)
VK_TOLERANCE = 0.02


def _trims(code):
    return "\n".join("vt{b} t{b} 0 {l}".format(b=b, l="{vdd}" if (code >> b) & 1 else "0") for b in range(4))


def _operating_point(code, temp, vdd, name):
    """Node voltages of the kick block (names under xkick.) from one .op."""
    deck = DECK.format(header=spicerun.header(temp, vdd), netlist=spicerun.netlist(),
                       root=spicerun.ROOT, trims=_trims(code))
    output = spicerun.run(deck, name)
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


def _powered_up(code, temp, vdd, name):
    # trim pins follow the ramping supply through 200 ohm
    trims = "\n".join("rt{b} t{b} {n} 200".format(b=b, n="vdd" if (code >> b) & 1 else "0") for b in range(4))
    # the core runs on nA, and where a ramp stops on a too small timestep moves
    # with the ramp's length: a stopped ramp is run again with another length
    for ramp in RAMPS:
        tag = "{}_{}us".format(name, int(ramp * 1e6))
        raw = tag + ".raw"
        deck = POWERUP.format(header=spicerun.header(temp, vdd), netlist=spicerun.netlist(),
                              root=spicerun.ROOT, trims=trims, raw=raw, ramp_end="{:g}".format(1e-6 + ramp))
        try:
            spicerun.run(deck, tag)
        except spicerun.SimulationError:
            continue
        return last_point(os.path.join(spicerun.folder(), raw))
    raise spicerun.SimulationError("{}: every power-up ramp stopped".format(name))


def settled(nodes):
    vref, vk = nodes.get("vref"), nodes.get("vk")
    if vref is None or vk is None:
        raise spicerun.SimulationError("the kick block's state has no VREF or VK")
    return vref > LOWEST_VREF and abs(vk - vref) < VK_TOLERANCE * vref


def kick_state(code, temp=None, vdd=None, name="settle"):
    """Node voltages of the settled kick block, names under xkick."""
    nodes = _operating_point(code, temp, vdd, name)
    if settled(nodes):
        return nodes
    # a .op led by nodesets from the power-up's end state still found the second state
    # (erase bench, tt, code 15), so that end state is taken as it is
    nodes = _powered_up(code, temp, vdd, name + "_powerup")
    if not settled(nodes):
        raise spicerun.SimulationError("the kick block did not settle: VREF {:.4f} V, VK {:.4f} V".format(
            nodes["vref"], nodes["vk"]))
    return nodes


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
