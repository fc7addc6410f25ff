# Logic bench driver

import time
from collections import deque

import numpy as np
from cocotb.triggers import Timer

from kerla import rtlloop

HALF_FS = 2_000_000
WAKE_FS = 1_000_000
DEPOSIT = 0
LINE_BITS = (1 << 36) - 1


def read_bits(handle):
    """A signal's value as an integer, or None where a bit is unknown."""
    try:
        return int(handle.get_signal_val_binstr(), 2)
    except ValueError:
        return None


class Request:
    def __init__(self, address, write, value):
        self.address = address
        self.write = write
        self.value = value
        self.read = None
        self.error = None
        self.done = False


class Harness:
    """Clock timing, samples and APB of one case, one ck250 cycle per step.

    Every step reads the interpolator lines that the logic set on this cycle's rising edge,
    checks them, samples the model lane at the codes they carry and drives the load of the cycle
    before, which deser8 presents at this edge. The bench top makes the clocks; the next rising
    edge lands after 4 ns of CKD time plus the phase step of the data code.
    """

    def __init__(self, dut, source, cycles, pairs=True):
        self.dut = dut
        self.pairs = pairs
        self.source = source
        self.clock = rtlloop.Clock(source)
        self.monitor = rtlloop.Monitor()
        self.cycle = 0
        self.data = (0, 0)
        self.edge = (16, 16)
        self.lines = None
        self.unknown_cycles = 0
        self.bad_codes = 0
        self.locked = 0
        self.walking = 0
        self.state = 0
        self.python_s = 0.0
        self.queue = deque()
        self.apb_state = "idle"
        self.request = None
        self.codes = np.zeros(cycles, dtype=np.int64)
        self.edge_codes = np.zeros(cycles, dtype=np.int64)
        self.lock_trace = np.zeros(cycles, dtype=np.int8)
        self.state_trace = np.zeros(cycles, dtype=np.int8)
        self.sampling = True

        # data words read while recording, one a ck125 cycle, as (cycle, value)
        self.recording = False
        self.words = []

        # hold each load back one cycle, as deser8's load register does
        self.presented = "0" * rtlloop.SAMPLE_BITS

        # the raw handle reads the lines in a few microseconds, against about 60 through .value
        self.line_handle = dut.lines._handle
        self.samples_handle = dut.samples._handle
        self.next_handle = dut.samples_next._handle
        self.low_next_handle = dut.low_next._handle
        self.twice_handle = dut.twice._handle
        self.before_handle = dut.lines_before._handle
        self.decode_handle = dut.decode._handle
        self.low_handle = dut.low_fs._handle
        self.word_handle = dut.data_word._handle
        self.ck125_handle = dut.ck125._handle
        self.last_value = None
        self.rise = 0
        self.timers = {}

    # clocks and samples

    async def start(self, reset_cycles=8):
        dut = self.dut
        dut.rst_n.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        dut.samples.value = 0
        start = int(round(self.clock.start * 1e15))
        await Timer(start, "fs")
        dut.go.value = 1
        self.rise = start
        await Timer(WAKE_FS, "fs")
        await self.run(reset_cycles)
        dut.rst_n.value = 1

    def take(self, cycle, value):
        """Follow the lines the logic set on the rising edge of a cycle."""
        if value is None:
            self.unknown_cycles += 1
        elif value == self.last_value:
            self.data = (self.data[1], self.data[1])
            self.edge = (self.edge[1], self.edge[1])
        else:
            self.follow(cycle, value)
        self.last_value = value
        self.codes[cycle] = self.data[1]
        self.edge_codes[cycle] = self.edge[1]
        self.lock_trace[cycle] = self.locked
        self.state_trace[cycle] = self.state | self.walking << 2

    def wait(self, period):
        # reuse one trigger a period, as the data code takes few steps
        timer = self.timers.get(period)
        if timer is None:
            timer = self.timers[period] = Timer(period, "fs")
        return timer

    async def step(self):
        """One ck250 cycle, entered a nanosecond after its rising edge."""
        k = self.cycle
        if k >= self.codes.size:
            raise RuntimeError(f"case ran past its {self.codes.size} cycles")
        begun = time.process_time()
        self.take(k, read_bits(self.line_handle))

        # ck125 rose on this edge where it reads high, and data_word took a new word
        if self.recording and read_bits(self.ck125_handle) == 1:
            self.words.append((k, read_bits(self.word_handle)))
        await self.drive(k, begun)

    async def drive(self, k, begun):
        """Drive the load that deser8 presents at this edge and the low time that ends cycle k,
        then wait for the next edge."""
        if self.sampling:
            text, = self.source.texts(k, self.data, self.edge)
            self.samples_handle.set_signal_val_binstr(DEPOSIT, self.presented)
            self.presented = text
        if self.queue or self.apb_state != "idle":
            self.apb(k)
        rise = self.clock.rise_fs(k, self.data[1])
        self.low_handle.set_signal_val_int(DEPOSIT, rise - self.rise - HALF_FS)
        self.python_s += time.process_time() - begun

        await self.wait(rise - self.rise)
        self.rise = rise
        self.cycle += 1

    async def pair(self):
        """Two ck250 cycles on one wake-up, with the lines of the second predicted from the decode
        registers; the prediction is checked against the lines the logic then set."""
        k = self.cycle
        if k + 1 >= self.codes.size:
            raise RuntimeError(f"case ran past its {self.codes.size} cycles")
        begun = time.process_time()
        value = read_bits(self.line_handle)
        self.take(k, value)
        decode = read_bits(self.decode_handle)
        try:
            if value is None or decode is None:
                raise ValueError("unknown lines")

            # the lines of the next edge, as both decoders will set them
            data_code, loop_code, edge_code, edge_target = ((decode >> shift) & 63 for shift in (0, 6, 12, 18))
            data_lines = rtlloop.next_lines((value & 0xFFFF, (value >> 16) & 1, (value >> 17) & 1), data_code,
                                            loop_code)
            edge_lines = rtlloop.next_lines(((value >> 18) & 0xFFFF, (value >> 34) & 1, (value >> 35) & 1),
                                            edge_code, edge_target)
            data_next = rtlloop.unwrap(self.data[1], rtlloop.code_of(data_lines))
            edge_next = rtlloop.unwrap(data_next + 16, rtlloop.code_of(edge_lines))
        except ValueError:
            await self.drive(k, begun)
            await self.step()
            return
        predicted = data_lines[0] | data_lines[1] << 16 | data_lines[2] << 17 | edge_lines[0] << 18 \
            | edge_lines[1] << 34 | edge_lines[2] << 35

        # drive the held load and this cycle's, keep the next one back, and set both low times
        first, second = self.source.texts(k, self.data + (data_next,), self.edge + (edge_next,))
        middle = self.clock.rise_fs(k, self.data[1])
        rise = self.clock.rise_fs(k + 1, data_next)
        self.samples_handle.set_signal_val_binstr(DEPOSIT, self.presented)
        self.low_handle.set_signal_val_int(DEPOSIT, middle - self.rise - HALF_FS)
        self.next_handle.set_signal_val_binstr(DEPOSIT, first)
        self.presented = second
        self.low_next_handle.set_signal_val_int(DEPOSIT, rise - middle - HALF_FS)
        self.twice_handle.set_signal_val_int(DEPOSIT, 1)
        self.python_s += time.process_time() - begun

        await self.wait(rise - self.rise)
        begun = time.process_time()
        before = read_bits(self.before_handle)

        # count a line move that the decode does not make as a line fault, and watch every cycle from then on
        if before is None or before & LINE_BITS != predicted:
            self.monitor.faults += 1
            if len(self.monitor.messages) < self.monitor.keep:
                self.monitor.messages.append(f"cycle {k + 1}: the lines were {before}, not the predicted {predicted}")
            self.pairs = False
        self.take(k + 1, before)
        self.rise = rise
        self.cycle += 2
        self.python_s += time.process_time() - begun

    def follow(self, cycle, value):
        data_lines = (value & 0xFFFF, (value >> 16) & 1, (value >> 17) & 1)
        edge_lines = ((value >> 18) & 0xFFFF, (value >> 34) & 1, (value >> 35) & 1)
        self.locked = (value >> 36) & 1
        self.walking = (value >> 37) & 1
        self.state = (value >> 38) & 3
        self.lines = data_lines + edge_lines
        self.monitor.check(cycle, {"data": data_lines, "edge": edge_lines})
        try:
            data_code = rtlloop.code_of(data_lines)
            edge_code = rtlloop.code_of(edge_lines)
        except ValueError as error:
            self.bad_codes += 1
            if len(self.monitor.messages) < self.monitor.keep:
                self.monitor.messages.append(f"cycle {cycle}: {error}")
            return
        data = rtlloop.unwrap(self.data[1], data_code)
        edge = rtlloop.unwrap(data + 16, edge_code)
        self.data = (self.data[1], data)
        self.edge = (self.edge[1], edge)

    async def run(self, cycles):
        """Steps through the given cycles, two a wake-up where the APB is idle."""
        left = int(cycles)
        while left:
            if (left >= 2 and self.pairs and self.sampling and not self.recording and not self.queue
                    and self.apb_state == "idle"):
                await self.pair()
                left -= 2
            else:
                await self.step()
                left -= 1

    async def until(self, condition, limit):
        """Steps until condition() holds; the cycles taken, or None at the limit."""
        for count in range(int(limit)):
            if condition():
                return count
            await self.step()
        return count + 1 if condition() else None

    # APB on ck125, which rises on even cycles; signals move in the high phase of odd ck250 cycles

    def apb(self, cycle):
        dut = self.dut
        if cycle & 1:
            if self.apb_state == "setup":
                dut.penable.value = 1
                self.apb_state = "access"
            elif self.apb_state in ("idle", "done"):
                if self.queue:
                    self.request = self.queue.popleft()
                    dut.psel.value = 1
                    dut.penable.value = 0
                    dut.pwrite.value = int(self.request.write)
                    dut.paddr.value = self.request.address
                    dut.pwdata.value = self.request.value if self.request.write else 0
                    self.apb_state = "setup"
                elif self.apb_state == "done":
                    dut.psel.value = 0
                    dut.penable.value = 0
                    dut.pwrite.value = 0
                    self.apb_state = "idle"
        elif self.apb_state == "access":
            request = self.request
            value = dut.prdata.value
            request.read = value.to_unsigned() if value.is_resolvable else None
            error = dut.pslverr.value
            request.error = int(error) if error.is_resolvable else None
            request.done = True
            self.apb_state = "done"

    async def transfer(self, address, write, value=0):
        request = Request(address, write, value)
        self.queue.append(request)
        while not request.done:
            await self.step()
        return request

    async def write(self, address, value):
        request = await self.transfer(address, True, value)
        if request.error:
            raise RuntimeError(f"APB write to 0x{address:02x} answered with pslverr")

    async def read(self, address):
        request = await self.transfer(address, False)
        if request.error:
            raise RuntimeError(f"APB read of 0x{address:02x} answered with pslverr")
        if request.read is None:
            raise RuntimeError(f"APB read of 0x{address:02x} returned unknown bits")
        return request.read
