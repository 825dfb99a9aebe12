# ==============================================================================
# benches/settle.py    settled standby state of the kick block
# ==============================================================================
"""Operating point of the kick block alone, as .ic lines for the macro runs.

The plate reference runs on nanoamperes and settles in milliseconds after
power-up, and the whole macro's operating point does not converge in a
usable time. Macro runs therefore start with uic from stored cells and
this settled standby state of the kick block at the run's corner.
"""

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

# The operating point finds the ready latch at its metastable point and the
# power-up timer below VDD (rshunt against a leaker of a few pA), while the
# settled state has V_K ready and the timer run out.
READY = {"xready.q": "{vdd}", "xready.qb": "0", "xready.tm": "{vdd}"}


def kick_ic(prefix, code, temp=None, vdd=None, name="settle"):
    """.ic lines for every node of the kick block under `prefix` (e.g. xtop.xkick)."""
    trims = "\n".join("vt{b} t{b} 0 {l}".format(b=b, l="{vdd}" if (code >> b) & 1 else "0") for b in range(4))
    deck = DECK.format(header=spicerun.header(temp, vdd), netlist=spicerun.netlist(),
                       root=spicerun.ROOT, trims=trims)
    output = spicerun.run(deck, name)
    lines = []
    for match in re.finditer(r"(?m)^(xkick\.\S+)\s*=\s*(\S+)$", output):
        node, value = match.groups()
        if "#" in node or "[" in node:
            continue
        node = node[len("xkick."):]
        lines.append(".ic v({}.{})={}".format(prefix, node, READY.get(node, value)))
    if not any(line.lower().startswith(".ic v({}.xvref.vk".format(prefix).lower()) or ".vk)" in line.lower()
               for line in lines):
        raise spicerun.SimulationError("the kick block's operating point has no VK")
    return "\n".join(lines)
