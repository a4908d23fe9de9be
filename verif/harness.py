"""Closes davquad_logic's control outputs and divider inputs around the loop model in cocotb."""

import heapq

from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time
import cocotb

from edges import edges_between, phase_in_period
from loop_model import LoopModel, default_parameters

PORTS = {"ref": "ref_clk", "c600": "c600", "c300": "c300", "fb": "fb", "clk75": "clk75",
         "quad_flag": "quad_flag", "rotation": "rotation"}
CONTROLS = ("band", "trim", "vco_en", "loop_open")
WATCHED = ("band", "trim", "vco_en", "loop_open", "out_en", "locked", "ref_lost", "slip_flag",
           "cal_fail", "quad_fail")
REFERENCE_PERIOD_S = 1 / 150e6
PCLK_PERIOD_NS = 20

# APB register addresses
CONTROL, TRIM_TARGET, STEP_MIN, COMMAND, STATUS, FLAGS, COUNTS, SEARCH = range(0, 0x20, 4)

# sequencer steps
WAIT, TRIM, BAND, CLOSE, LOCKED, PRESET, HOLD, FAIL = range(1, 9)

def typical_parameters():
    """The model's defaults; the model bench fits its own parameters at each corner and shares none."""
    return default_parameters()


def picoseconds(seconds):
    return int(round(seconds * 1e12))


class Harness:
    """One case: the model, the logic's reset and the records that the checks read."""

    def __init__(self, dut, scenario=None, parameters=None, reference_delay_s=0.0, step_s=5e-9):
        settings = dict(parameters if parameters is not None else typical_parameters())
        settings.update(scenario or {})
        self.dut = dut
        self.model = LoopModel(settings)
        self.step_s = step_s
        self.delays = {name: 0 for name in PORTS}
        self.delays["ref"] = picoseconds(reference_delay_s)
        self.origin = 0
        self.pending = []
        self.sequence = 0
        self.sent = None
        self.events = []
        self.steps = []
        self.windows = []
        self.c600_rises = []
        self.marks = []
        self.reference_rises = []
        self.closings = []
        self.release_s = None

    # time

    def now_s(self):
        return (get_sim_time("ps") - self.origin) * 1e-12

    # start and drive

    async def start(self, reset_s=0.3e-6):
        dut = self.dut
        for port in PORTS.values():
            getattr(dut, port).value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.rst_n.value = 1
        dut.presetn.value = 1
        await Timer(1, "ns")
        dut.rst_n.value = 0
        dut.presetn.value = 0
        await Timer(1, "ns")
        self.origin = get_sim_time("ps")
        self.tasks = [cocotb.start_soon(Clock(dut.pclk, PCLK_PERIOD_NS, "ns").start()),
                      cocotb.start_soon(self.drive())]
        for name in WATCHED:
            self.tasks.append(cocotb.start_soon(self.watch(name, getattr(dut, name))))
        self.tasks.append(cocotb.start_soon(self.watch("step", dut.control.state, self.steps)))
        self.tasks.append(cocotb.start_soon(self.watch_marks()))
        self.tasks.append(cocotb.start_soon(self.watch_windows()))
        await Timer(picoseconds(reset_s), "ps")
        dut.rst_n.value = 1
        dut.presetn.value = 1
        self.release_s = self.now_s()

    def stop(self):
        for task in self.tasks:
            task.cancel()

    def send_controls(self, time_s):
        levels = tuple(int(getattr(self.dut, name).value) for name in CONTROLS)
        if levels != self.sent:
            self.model.control(time_s, *levels)
            self.sent = levels

    async def drive(self):
        """Model edges applied at their times, logic outputs handed back every step."""
        dut = self.dut
        handles = {name: getattr(dut, port) for name, port in PORTS.items()}
        time_s = 0.0
        while True:
            self.send_controls(time_s)
            time_s += self.step_s
            for when, name, level in self.model.run_until(time_s):
                self.sequence += 1
                heapq.heappush(self.pending, (self.origin + picoseconds(when) + self.delays[name],
                                              self.sequence, name, level))
            end = self.origin + picoseconds(time_s)
            while self.pending and self.pending[0][0] <= end:
                when = self.pending[0][0]
                now = get_sim_time("ps")
                if when > now:
                    await Timer(when - now, "ps")
                while self.pending and self.pending[0][0] == when:
                    _, _, name, level = heapq.heappop(self.pending)
                    handles[name].value = level
                    if level and name == "c600":
                        self.c600_rises.append(when)
                    elif level and name == "ref":
                        self.reference_rises.append(when)
            now = get_sim_time("ps")
            if end > now:
                await Timer(end - now, "ps")

    # records

    async def watch(self, name, handle, record=None):
        record = self.events if record is None else record
        previous = None
        while True:
            value = int(handle.value) if handle.value.is_resolvable else None
            if value != previous:
                record.append((self.now_s(), name, value))
                if name == "loop_open" and value == 0:
                    self.closings.append(get_sim_time("ps"))
                previous = value
            await handle.value_change

    async def watch_marks(self):
        mark = self.dut.prescaler.mark
        while True:
            await mark.value_change
            self.marks.append(get_sim_time("ps"))

    async def watch_windows(self):
        """Every window count against the 600 MHz rising edges between its two boundaries."""
        capture = self.dut.capture
        while True:
            await RisingEdge(capture.count_valid)
            # the count sits on a gated clock, whose flops take their values later in the same time step
            await ReadOnly()
            count = int(capture.count.value)
            end_stamp = int(capture.last_stamp.value)
            if len(self.marks) < 2:
                self.windows.append((self.now_s(), count, None, None, None))
                continue
            start, end = self.marks[-2], self.marks[-1]
            truth = edges_between(self.c600_rises, start, end)
            self.windows.append((self.now_s(), count, truth, (end_stamp - count) & 7, end_stamp & 7))

    # queries

    def value(self, name):
        return int(getattr(self.dut, name).value)

    def step(self):
        return int(self.dut.control.state.value)

    def first(self, name, value, after_s=0.0):
        """Time of the first record where name takes value, at or after after_s, else None."""
        for time_s, event, level in self.events + self.steps:
            if event == name and level == value and time_s >= after_s:
                return time_s
        return None

    def visited(self, step, after_s=0.0):
        return [time_s for time_s, _, level in self.steps if level == step and time_s >= after_s]

    def count_errors(self):
        """Windows whose count differs from the edge count by more than one."""
        return [window for window in self.windows if window[2] is None or abs(window[1] - window[2]) > 1]

    def closing_phases(self):
        """Phase of each closing within the reference period, as a fraction of the period."""
        period = picoseconds(REFERENCE_PERIOD_S)
        return [phase_in_period(closing, self.reference_rises, period) for closing in self.closings]

    async def wait_for(self, condition, timeout_s, poll_s=50e-9):
        """Polls condition until it holds or timeout_s has passed; returns whether it held."""
        deadline = self.now_s() + timeout_s
        while not condition():
            if self.now_s() >= deadline:
                return False
            await Timer(picoseconds(poll_s), "ps")
        return True

    async def run(self, duration_s):
        await Timer(picoseconds(duration_s), "ps")

    # APB

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await FallingEdge(dut.pclk)
        error = int(dut.pslverr.value)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return error

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await FallingEdge(dut.pclk)
        data = int(dut.prdata.value)
        dut.psel.value = 0
        dut.penable.value = 0
        return data
