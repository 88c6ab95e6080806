# ============================================================================
# register_model.py  reference model of the serial test register
# ============================================================================

WIDTH = 4
TAPS = 7
OUTPUTS = ("TDO", "FORCE") + tuple(f"SEL{k}" for k in range(1, TAPS + 1))


def word(force, tap):
    """The update word for a FORCE bit and a tap code."""
    return (tap << 1) | force


def serial(value):
    """The bits of a word in the order they are written on TDI."""
    return [(value >> bit) & 1 for bit in range(WIDTH)]


class RegisterModel:
    """Shift and update stages of vq_testreg, with TRSTN held as a level."""

    def __init__(self):
        self.shift = 0
        self.update = 0
        self.in_reset = False

    def set_reset(self, asserted):
        self.in_reset = asserted
        if asserted:
            self.shift = 0
            self.update = 0

    def clock(self, tdi):
        """A rising edge of TCK."""
        if not self.in_reset:
            self.shift = (self.shift >> 1) | ((tdi & 1) << (WIDTH - 1))

    def load(self):
        """A rising edge of TLD."""
        if not self.in_reset:
            self.update = self.shift

    @property
    def tdo(self):
        return self.shift & 1

    @property
    def force(self):
        return self.update & 1

    @property
    def tap(self):
        return self.update >> 1

    def outputs(self):
        """Expected level of every output, by port name."""
        levels = {"TDO": self.tdo, "FORCE": self.force}
        for k in range(1, TAPS + 1):
            levels[f"SEL{k}"] = int(self.tap == k)
        return levels
