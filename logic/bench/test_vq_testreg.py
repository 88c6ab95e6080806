# ============================================================================
# test_vq_testreg.py  cocotb bench of the test register
# ============================================================================
import json
import os
import random

import cocotb
from cocotb.triggers import Timer

from register_model import OUTPUTS, TAPS, RegisterModel, serial, word

HALF_NS = 50
SETTLE_NS = 1
SEED = 1


# ----------------------------------------------------------------------------
# Bench with its model
# ----------------------------------------------------------------------------

class Bench:
    """Drives the tester pins one at a time and checks every output against the model."""

    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.model = RegisterModel()
        self.levels = {"TCK": 0, "TDI": 0, "TLD": 0, "TRSTN": 1}
        self.checks = 0
        self.failures = 0

    def check(self, label):
        self.checks += 1
        expected = self.model.outputs()
        wrong = []
        for port in OUTPUTS:
            seen = str(getattr(self.dut, port).value)
            if seen != str(expected[port]):
                wrong.append(f"{port} {seen} against {expected[port]}")
        if wrong:
            self.failures += 1
            self.dut._log.error("%s, %s: %s", self.name, label, ", ".join(wrong))

    async def drive(self, pin, level, label=None):
        """Set one pin, step the model on its edge, then check after a short settle."""
        before = self.levels[pin]
        self.levels[pin] = level
        getattr(self.dut, pin).value = level
        if pin == "TCK" and (before, level) == (0, 1):
            self.model.clock(self.levels["TDI"])
        elif pin == "TLD" and (before, level) == (0, 1):
            self.model.load()
        elif pin == "TRSTN":
            self.model.set_reset(level == 0)
        await Timer(SETTLE_NS, unit="ns")
        self.check(label or f"{pin} to {level}")

    async def wait(self, ns=HALF_NS - SETTLE_NS):
        await Timer(ns, unit="ns")

    async def start(self):
        """Known levels on every pin and a TRSTN pulse, so each test begins in normal mode."""
        for pin in ("TCK", "TDI", "TLD"):
            self.levels[pin] = 0
            getattr(self.dut, pin).value = 0
        await self.drive("TRSTN", 0, "reset at start")
        await self.wait()
        await self.drive("TRSTN", 1, "reset released at start")
        await self.wait()

    async def clock(self, tdi):
        """One TCK period: TDI set half a period ahead of the rising edge."""
        await self.drive("TDI", tdi)
        await self.wait()
        await self.drive("TCK", 1)
        await self.wait()
        await self.drive("TCK", 0)

    async def strobe(self):
        """One TLD pulse, half a TCK period wide."""
        await self.wait()
        await self.drive("TLD", 1)
        await self.wait()
        await self.drive("TLD", 0)
        await self.wait()

    async def shift_in(self, value):
        for bit in serial(value):
            await self.clock(bit)

    async def load(self, value):
        await self.shift_in(value)
        await self.strobe()

    def finish(self):
        """Record the counts for vigquotient.logic, then fail the test on any miss."""
        path = os.environ.get("TESTREG_RECORDS")
        if path:
            with open(path, "a") as records:
                records.write(json.dumps({"test": self.name, "checks": self.checks,
                                          "failures": self.failures}) + "\n")
        assert self.checks > 0, f"{self.name}: no check was made"
        assert self.failures == 0, f"{self.name}: {self.failures} of {self.checks} checks failed"


# ----------------------------------------------------------------------------
# Shift stage and update stage
# ----------------------------------------------------------------------------

@cocotb.test()
async def shift_and_tdo(dut):
    bench = Bench(dut, "shift_and_tdo")
    await bench.start()
    for bit in (1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 0, 1):
        await bench.clock(bit)
    for value in range(16):
        await bench.shift_in(value)
    bench.finish()


@cocotb.test()
async def update_on_tld(dut):
    bench = Bench(dut, "update_on_tld")
    await bench.start()
    await bench.load(word(1, 5))

    # Shifting alone must leave the outputs alone
    await bench.shift_in(word(0, 2))
    await bench.shift_in(word(1, 7))
    await bench.strobe()

    # Falling TLD and a second strobe with the same word
    await bench.strobe()
    await bench.shift_in(word(0, 0))
    await bench.strobe()
    bench.finish()


@cocotb.test()
async def every_tap(dut):
    bench = Bench(dut, "every_tap")
    await bench.start()
    for force in (0, 1):
        for tap in range(TAPS + 1):
            await bench.load(word(force, tap))
    for tap in reversed(range(TAPS + 1)):
        await bench.load(word(tap & 1, tap))
    bench.finish()


# ----------------------------------------------------------------------------
# Asynchronous reset
# ----------------------------------------------------------------------------

@cocotb.test()
async def reset_during_shift(dut):
    bench = Bench(dut, "reset_during_shift")
    await bench.start()
    await bench.load(word(1, 3))
    for length in range(1, 4):
        for bit in serial(word(1, 6))[:length]:
            await bench.clock(bit)
        await bench.drive("TRSTN", 0, f"reset after {length} bits")

        # Edges while reset is held change nothing
        await bench.clock(1)
        await bench.strobe()
        await bench.drive("TRSTN", 1)
        await bench.wait()
        await bench.load(word(1, 3 + length))
    bench.finish()


@cocotb.test()
async def reset_before_load(dut):
    bench = Bench(dut, "reset_before_load")
    await bench.start()
    await bench.load(word(0, 7))
    await bench.shift_in(word(1, 1))
    await bench.drive("TRSTN", 0, "reset between shift and TLD")
    await bench.wait()
    await bench.drive("TRSTN", 1)

    # The strobe now loads the cleared shift stage
    await bench.strobe()
    await bench.load(word(1, 1))
    bench.finish()


@cocotb.test()
async def reset_with_strobes_high(dut):
    bench = Bench(dut, "reset_with_strobes_high")
    await bench.start()

    # TCK high through reset and release
    await bench.load(word(1, 2))
    await bench.drive("TDI", 1)
    await bench.wait()
    await bench.drive("TCK", 1)
    await bench.drive("TRSTN", 0, "reset with TCK high")
    await bench.wait()
    await bench.drive("TRSTN", 1, "release with TCK high")
    await bench.wait()
    await bench.drive("TCK", 0)
    await bench.load(word(0, 6))

    # TLD high through reset and release
    await bench.shift_in(word(1, 4))
    await bench.drive("TLD", 1)
    await bench.drive("TRSTN", 0, "reset with TLD high")
    await bench.wait()
    await bench.drive("TRSTN", 1, "release with TLD high")
    await bench.wait()
    await bench.drive("TLD", 0)
    await bench.strobe()

    # Both high through reset
    await bench.shift_in(word(1, 7))
    await bench.drive("TCK", 1)
    await bench.drive("TLD", 1)
    await bench.drive("TRSTN", 0, "reset with TCK and TLD high")
    await bench.drive("TCK", 0)
    await bench.drive("TLD", 0)
    await bench.drive("TRSTN", 1)
    await bench.wait()
    await bench.load(word(1, 7))
    bench.finish()


@cocotb.test()
async def reload_after_reset(dut):
    bench = Bench(dut, "reload_after_reset")
    await bench.start()
    for force, tap in ((1, 1), (0, 4), (1, 7), (0, 0), (1, 5)):
        await bench.load(word(force, tap))
        await bench.drive("TRSTN", 0)
        await bench.wait()
        await bench.drive("TRSTN", 1)
        await bench.wait()
        await bench.load(word(1 - force, TAPS - tap))
    bench.finish()


# ----------------------------------------------------------------------------
# Random sequences
# ----------------------------------------------------------------------------

@cocotb.test()
async def random_words(dut):
    bench = Bench(dut, "random_words")
    rng = random.Random(SEED)
    await bench.start()
    for _ in range(500):
        value = rng.randrange(16)
        cut = rng.randrange(12)
        for position, bit in enumerate(serial(value)):
            await bench.clock(bit)
            if position == cut:
                await bench.drive("TRSTN", 0)
                await bench.wait()
                await bench.drive("TRSTN", 1)
        if rng.random() < 0.8:
            await bench.strobe()
    bench.finish()


@cocotb.test()
async def random_pins(dut):
    """A walk that toggles one tester pin at a time, so reset falls at every point."""
    bench = Bench(dut, "random_pins")
    rng = random.Random(SEED + 1)
    pins = ("TCK", "TDI", "TLD", "TRSTN")
    weights = (4, 3, 2, 1)
    await bench.start()
    for _ in range(10000):
        pin = rng.choices(pins, weights)[0]
        await bench.drive(pin, 1 - bench.levels[pin])
        await bench.wait(rng.randrange(1, 30))
    bench.finish()
