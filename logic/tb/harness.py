import csv
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, RisingEdge, Timer
from cocotb.types import LogicArray

from handrail.bringup import CAUSE_NAMES, LEVEL_NAMES, STEP_NAMES, UI_PS
from handrail.lanemodel import LINE_HIGH, LINE_LOW, Codes, LaneModel

CTRL = 0x00
STATUS = 0x01
ERRORS = 0x02
BITS = 0x03
TRAIN_CYCLES = 0x06
LEVELS = dict(zip(LEVEL_NAMES, (0x14, 0x15, 0x16, 0x17)))
BRING_UP_LIMIT = 40000

# reg_rdata is registered and carries, from each clk rise, the register addressed before that rise, so
# the STATUS monitor sees each step one cycle after it starts
READ_LATENCY = 1

# rx_des4to16 starts changing rx_word 30 ps after rx_word_clk rises and its last bits settle by 110 ps at
# ss; the word is driven unknown in between, so a capture inside that window takes unknown bits
WORD_CHANGE_PS = 30
WORD_SETTLE_PS = 110


def signed(value, bits):
    magnitude = value & ((1 << (bits - 1)) - 1)
    return -magnitude if value >> (bits - 1) else magnitude


def unsigned(handle):
    value = handle.value
    if not value.is_resolvable:
        raise AssertionError(f"{handle._name} is unknown: {value}")
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


class Lane:
    """dq_logic with the bit-level lane model closing its loops."""

    def __init__(self, dut, params, rotation, seed, phase_ps, tx_transform=None):
        self.dut = dut
        self.width = len(dut.tx_word)
        self.period_ps = round(self.width * UI_PS)
        self.unsettled = LogicArray("X" * self.width)
        self.model = LaneModel(params, width=self.width, rotation=rotation, seed=seed)
        self.phase_ps = phase_ps
        self.tx_transform = tx_transform or (lambda word: word)
        self.cycle = 0
        self.step_started = {}
        self.step = 0
        self.encoding_faults = []
        self.line_faults = []
        self.override = False
        self.trace = []
        self.sent = []
        self.delivered = []
        self.watch_status = True
        self.failed_cycle = None
        self.ended_cycle = None

    # pins to model

    def codes(self):
        trim_bus = unsigned(self.dut.trim)
        return Codes(trim=[(trim_bus >> (6 * s)) & 0x3F for s in range(8)], duty=unsigned(self.dut.duty),
                     code_p=unsigned(self.dut.code_p), code_n=unsigned(self.dut.code_n),
                     force=unsigned(self.dut.dfe_force), cal=unsigned(self.dut.cal),
                     odt_en=unsigned(self.dut.odt_en))

    async def start(self, reset_cycles=4):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_write.value = 0
        dut.reg_addr.value = STATUS
        dut.reg_wdata.value = 0
        dut.tx_data.value = 0
        dut.rx_word.value = 0
        dut.up.value = 0
        dut.rx_word_clk.value = 0
        self.clock = Clock(dut.clk, self.period_ps, unit="ps")
        self.clock.start()
        self.rx_clock = Clock(dut.rx_word_clk, self.period_ps, unit="ps")
        self.tasks = [cocotb.start_soon(self._rx_clock())]

        # the model joins once reset has set every output
        await ClockCycles(dut.clk, 2)
        self.tasks += [cocotb.start_soon(self._tx_side()), cocotb.start_soon(self._rx_side())]
        await ClockCycles(dut.clk, reset_cycles)
        await FallingEdge(dut.clk)
        dut.rst_n.value = 1
        self.cycle = 0

    async def _rx_clock(self):
        if self.phase_ps > 0:
            await Timer(self.phase_ps, unit="ps")
        self.rx_clock.start()

    def stop_rx_clock(self):
        self.rx_clock.stop()

    def close(self):
        for task in self.tasks:
            task.cancel()
        self.clock.stop()
        if self.rx_clock._task is not None:
            self.rx_clock.stop()

    async def _tx_side(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk)
            self.cycle += 1
            word = unsigned(dut.tx_word)
            self.sent.append(word)
            self.model.push_tx(self.tx_transform(word))
            codes = self.codes()
            chop = unsigned(dut.chop)
            dut.up.value = self.model.up(codes, chop)
            self._watch(codes)

    async def _rx_side(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.rx_word_clk)
            await Timer(WORD_CHANGE_PS, unit="ps")
            word = self.model.step(self.codes())
            dut.rx_word.value = self.unsettled
            await Timer(WORD_SETTLE_PS - WORD_CHANGE_PS, unit="ps")
            dut.rx_word.value = word
            if unsigned(dut.rx_valid):
                self.delivered.append(unsigned(dut.rx_data))

    # monitors

    def _watch(self, codes):
        if self.failed_cycle is None and unsigned(self.dut.failed):
            self.failed_cycle = self.cycle
        if self.watch_status:
            status = unsigned(self.dut.reg_rdata)
            step = (status >> 8) & 0xF
            if step != self.step:
                self.step_started[step] = self.cycle - READ_LATENCY
                self.step = step
        trims = [signed(value, 6) for value in codes.trim]
        duty = signed(codes.duty, 5)

        # negative zeros
        for slicer, value in enumerate(codes.trim):
            if value == 0b100000:
                self.encoding_faults.append(f"cycle {self.cycle}: slicer {slicer} trim pins 100000 (negative zero)")
        if codes.duty == 0b10000:
            self.encoding_faults.append(f"cycle {self.cycle}: duty pins 10000 (negative zero)")

        # lines within the training bounds
        if not self.override:
            for name, code in (("code_p", codes.code_p), ("code_n", codes.code_n)):
                if not LINE_LOW <= code <= LINE_HIGH:
                    self.line_faults.append(f"cycle {self.cycle}: {name} {code} outside {LINE_LOW} to {LINE_HIGH}")

        # one code a step; override values are the writer's, so only the loops' own moves are checked
        if self.trace and not self.override and not self.trace[-1]["override"]:
            last = self.trace[-1]
            if self.step in (2, 6):
                for slicer, (before, after) in enumerate(zip(last["trims"], trims)):
                    if abs(after - before) > 1:
                        self.encoding_faults.append(
                            f"cycle {self.cycle}: slicer {slicer} trim jumped from {before} to {after}")
            if self.step == 1 and abs(duty - last["duty"]) > 1:
                self.encoding_faults.append(f"cycle {self.cycle}: duty jumped from {last['duty']} to {duty}")

        self.trace.append({"cycle": self.cycle, "step": self.step, "code_p": codes.code_p, "code_n": codes.code_n,
                           "duty": duty, "trims": trims, "override": self.override})

    # registers

    async def read(self, address):
        dut = self.dut
        self.watch_status = False
        await FallingEdge(dut.clk)
        dut.reg_addr.value = address
        await RisingEdge(dut.clk)
        await FallingEdge(dut.clk)
        value = unsigned(dut.reg_rdata)
        dut.reg_addr.value = STATUS
        await RisingEdge(dut.clk)
        self.watch_status = True
        return value

    async def write(self, address, value):
        dut = self.dut
        self.watch_status = False
        # the pins carry the override values from the second edge after the write, and the trained
        # codes again from the second edge after it is cleared
        if address == CTRL and value & 0x8:
            self.override = True
        await FallingEdge(dut.clk)
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_write.value = 1
        await FallingEdge(dut.clk)
        dut.reg_write.value = 0
        dut.reg_addr.value = STATUS
        await RisingEdge(dut.clk)
        if address == CTRL and not value & 0x8:
            self.override = False
        self.watch_status = True

    def pin_faults(self):
        """Negative zeros, jumps in calibration and lines outside the training bounds, so far."""
        return self.encoding_faults + self.line_faults

    async def bring_up(self, limit_cycles):
        """Wait for trained or failed; returns the status fields."""
        dut = self.dut
        for _ in range(limit_cycles):
            await RisingEdge(dut.clk)
            if unsigned(dut.trained) or unsigned(dut.failed):
                break
        else:
            raise AssertionError(f"bring-up neither trained nor failed after {limit_cycles} cycles "
                                 f"(step {STEP_NAMES[self.step]})")
        self.ended_cycle = self.cycle
        status = await self.read(STATUS)
        cycles = await self.read(TRAIN_CYCLES)
        return {"trained": status >> 1 & 1, "failed": status >> 2 & 1, "locked": status >> 3 & 1,
                "step": status >> 8 & 0xF, "cause": status >> 12 & 0xF, "cycles": cycles,
                "ui": cycles * self.width}

    async def levels(self):
        return {name: await self.read(address) for name, address in LEVELS.items()}

    def failure_text(self, status):
        step = STEP_NAMES[status["step"]] if status["step"] < len(STEP_NAMES) else str(status["step"])
        cause = CAUSE_NAMES[status["cause"]] if status["cause"] < len(CAUSE_NAMES) else str(status["cause"])
        return f"failed in step {step}, cause {cause}"

    # delivered words against sent words

    async def collect(self, words):
        start = len(self.delivered)
        for _ in range(4 * words):
            if len(self.delivered) >= start + words:
                break
            await RisingEdge(self.dut.clk)
        return self.delivered[start:start + words]

    def delivered_match(self, delivered):
        """Offset into the sent words at which the delivered run appears, or None."""
        count = len(delivered)
        if count == 0:
            return None
        for first in range(len(self.sent) - count, -1, -1):
            if self.sent[first:first + count] == delivered:
                return first
        return None

    def write_trace(self, path):
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["ui", "step", "code_p", "code_n", "duty"] + [f"trim{s}" for s in range(8)])
            for row in self.trace:
                writer.writerow([row["cycle"] * self.width, row["step"], row["code_p"], row["code_n"], row["duty"]]
                                + row["trims"])


def out_folder():
    folder = os.environ.get("LOGIC_OUT", ".")
    os.makedirs(folder, exist_ok=True)
    return folder
