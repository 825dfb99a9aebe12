# ==============================================================================
# benches/sequence.py  access sequences on the macro's pins
# ==============================================================================
"""Builds pin waveforms for writes, reads, idles and tamper edges.

Inputs change at the falling clock edge, half a period before the rising
edge that samples them. Read data is sampled on Q just before the next
rising edge.
"""

from benches.macro_pins import code_levels

PERIOD = 5e-9


class Sequence:
    def __init__(self, start=5e-9, period=PERIOD, code=15):
        self.period = period
        self.time = start
        self.waves = {}
        self.initial = {"CLK": 0, "CEN": 1, "WEN": 1, "TAMPER": 0}
        self.initial.update(code_levels(code))
        self.reads = []          # (sample time, address, expected byte)
        self.edges = []          # rising clock edges

    def _set(self, pin, time, level):
        self.waves.setdefault(pin, []).append((time, level))

    def _cycle(self, cen, wen, address=0, data=0):
        setup = self.time - self.period / 2
        self._set("CEN", setup, cen)
        self._set("WEN", setup, wen)
        for k in range(5):
            self._set("A{}".format(k), setup, (address >> k) & 1)
        for k in range(8):
            self._set("D{}".format(k), setup, (data >> k) & 1)
        self._set("CLK", self.time, 1)
        self._set("CLK", self.time + self.period / 2, 0)
        self.edges.append(self.time)
        self.time += self.period

    def write(self, address, data):
        self._cycle(0, 0, address, data)

    def read(self, address, expected=None):
        self._cycle(0, 1, address)
        self.reads.append((self.time - 0.15e-9, address, expected))

    def idle(self, cycles=1):
        for _ in range(cycles):
            self._cycle(1, 1)

    def wait(self, seconds):
        """Clock stopped, CEN high."""
        setup = self.time - self.period / 2
        self._set("CEN", setup, 1)
        self.time += seconds

    def tamper(self, at, width=3e-9):
        self._set("TAMPER", at, 1)
        self._set("TAMPER", at + width, 0)


def checker_byte(address, inverse=False):
    """Word of the checkerboard: row = A[4:1], column pair = A[0]; cell (r, c) holds (r + c) mod 2."""
    bit = ((address >> 1) + (address & 1)) % 2
    if inverse:
        bit = 1 - bit
    return 0xFF if bit else 0x00
