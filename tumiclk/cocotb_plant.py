"""cocotb side of tumiclk.cosim: model.Plant, the duty detector and an APB master around tumiclk_ctrl."""

import heapq
import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import Lock, RisingEdge, Timer

from .cosim import COLUMNS, CONFIG_VARIABLE, params_from_json
from .model import Plant

RESET_PS = 1000
READ_PS = 1
LATCH_PS = 30
PCLK_PS = 7300
DUTY_SETTLE = 8
DIVIDE = {0: 14, 1: 15, 2: 16}

# event kinds
REF, DIV, LATCH = range(3)


class Loop:
    def __init__(self, dut, config):
        self.dut = dut
        self.config = config
        self.params = params_from_json(config["params"])
        start = config["start"]
        self.plant = Plant(self.params, start["error"], start["count"], start["fall"])
        self.now = 0
        self.pending = []
        self.sequence = 0
        self.columns = {name: [] for name in COLUMNS}
        self.reads = []
        self.bus = Lock()

    def push(self, time, kind, value):
        self.sequence += 1
        heapq.heappush(self.pending, (time, self.sequence, kind, value))

    async def advance(self, until):
        dut = self.dut
        while self.pending and self.pending[0][0] <= until:
            at, _, kind, value = heapq.heappop(self.pending)
            if at > self.now:
                await Timer(at - self.now, "ps")
                self.now = at
            if kind == REF:
                dut.ref_ck.value = value
            elif kind == DIV:
                dut.div_ck.value = value
            else:
                bits, dec = value
                dut.bb0.value, dut.bb1.value, dut.bb2.value = bits
                dut.dec.value = dec
        if until > self.now:
            await Timer(until - self.now, "ps")
            self.now = until

    def outputs(self):
        dut = self.dut
        return {
            "band": int(dut.cen.value).bit_count(),
            "fine": int(dut.fine.value),
            "frac": int(dut.frac.value),
            "inj_en": int(dut.inj_en.value),
            "fall": int(dut.fall.value),
            "dly": int(dut.dly.value),
            "nsel": int(dut.nsel.value),
            "lock": int(dut.lock.value),
            "lol": int(dut.lol.value),
            "err": int(dut.err.value),
            "lost": int(dut.lost.value),
            "cal_done": int(dut.cal_done.value),
            "cal_end": int(dut.cal_end.value),
            "ctrl_state": int(dut.ctrl_state.value),
            "count": int(dut.count.value),
            "chop": int(dut.chop.value),
            "up": int(dut.up.value),
            "dn": int(dut.dn.value),
            "duty_done": int(dut.duty_done.value),
            "duty_err": int(dut.duty_err.value),
        }

    # APB master, one access at a time

    async def apb_write(self, address, data):
        dut = self.dut
        async with self.bus:
            await RisingEdge(dut.pclk)
            await Timer(1, "ps")
            dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 1
            dut.paddr.value, dut.pwdata.value = address, data
            await RisingEdge(dut.pclk)
            await Timer(1, "ps")
            dut.penable.value = 1
            await RisingEdge(dut.pclk)
            await Timer(1, "ps")
            dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0

    async def apb_read(self, cycle, address):
        dut = self.dut
        async with self.bus:
            await RisingEdge(dut.pclk)
            await Timer(1, "ps")
            dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 0
            dut.paddr.value = address
            # prdata is registered at the setup phase's edge
            await RisingEdge(dut.pclk)
            await Timer(1, "ps")
            self.reads.append((cycle, address, int(dut.prdata.value)))
            dut.penable.value = 1
            await RisingEdge(dut.pclk)
            await Timer(1, "ps")
            dut.psel.value, dut.penable.value = 0, 0

    async def reset(self):
        dut = self.dut
        start = self.config["start"]
        dut.rst_n.value = 0
        dut.presetn.value = 0
        for name in ("ref_ck", "div_ck", "bb0", "bb1", "bb2", "dec", "psel", "penable", "pwrite",
                     "paddr", "pwdata"):
            getattr(dut, name).value = 0
        dut.ovr_en.value = int(start["override"])
        dut.ovr_locked.value = int(start["locked"])
        dut.ovr_hold.value = int(start["hold"])
        dut.ovr_band.value = start["band"]
        dut.ovr_fine.value = start["fine"]
        dut.ovr_frac.value = start["frac"]
        dut.ovr_dly.value = start["dly"]
        dut.ovr_fall.value = int(start["fall"])
        Clock(dut.pclk, PCLK_PS, "ps").start()
        await Timer(RESET_PS, "ps")
        dut.rst_n.value = 1
        dut.presetn.value = 1
        await Timer(READ_PS, "ps")
        self.now = RESET_PS + READ_PS

    async def run(self):
        config = self.config
        params = self.params
        plant = self.plant
        columns = self.columns
        t_ref = 1e12 / params.f_ref
        half = round(t_ref / 2)
        first = RESET_PS + half
        neutral = params.neutral * 1e12 + config["divider_delay"] * 1e12

        stopped = set()
        for begin, length in config["gaps"]:
            stopped.update(range(begin, begin + length))
        writes = {}
        for cycle, address, data in config["writes"]:
            writes.setdefault(cycle, []).append(("write", address, data))
        for cycle, address in config["reads"]:
            writes.setdefault(cycle, []).append(("read", address, None))
        steps = sorted(config["reference_steps"])
        duty = config["duty"]
        noise = np.random.default_rng(config["seed"]).normal(0.0, config["noise"], config["cycles"])
        until = config["until"]
        stop_at = None

        await self.reset()
        held = self.outputs()

        # The ring runs before the first edge, and the counter takes the divider edges from reset
        # on, so its first window would be short by one without the edges before cycle 0.
        period = params.ring.period(held["band"], held["fine"]) * 1e12
        n = DIVIDE[held["nsel"]]
        back = plant.error * 1e12 - (plant.count + 1) * period
        while first + neutral + back > self.now:
            at = round(first + neutral + back)
            self.push(at, DIV, 1)
            self.push(at + round(n * period / 2), DIV, 0)
            back -= n * period
        trim = (held["up"], held["dn"], held["chop"])
        trim_since = -DUTY_SETTLE
        reference = 0.0
        dec = 0

        for cycle in range(config["cycles"]):
            edge = first + cycle * t_ref
            running = cycle not in stopped
            await self.advance(round(edge))
            if running:
                self.dut.ref_ck.value = 1
                self.push(round(edge) + half, REF, 0)
            await self.advance(round(edge) + READ_PS)
            now = self.outputs()

            for kind, address, data in writes.get(cycle, ()):
                if kind == "write":
                    cocotb.start_soon(self.apb_write(address, data))
                else:
                    cocotb.start_soon(self.apb_read(cycle, address))
            while steps and steps[0][0] <= cycle:
                reference = steps.pop(0)[1]

            n = DIVIDE.get(now["nsel"])
            if n is None:
                raise ValueError(f"nsel {now['nsel']} selects no division ratio")
            step = plant.cycle(now["band"], now["fine"], bool(held["inj_en"]) and running, held["dly"], n,
                               reference, float(noise[cycle]))

            # latches and the duty detector, which reads the trim held before this edge
            if running:
                if duty is not None:
                    if cycle - trim_since >= DUTY_SETTLE:
                        dec = int(duty_reading(duty, *trim))
                    else:
                        dec = int(not duty_reading(duty, *trim))
                self.push(round(edge) + LATCH_PS, LATCH, (step.bits, dec))
                if (now["up"], now["dn"], now["chop"]) != trim:
                    trim = (now["up"], now["dn"], now["chop"])
                    trim_since = cycle

            # A divider edge that the plant places before the read would land in the past, so it
            # moves to just after the read. Only slow bands far from lock reach that far back.
            period = params.ring.period(now["band"], now["fine"]) * 1e12
            last = float("nan")
            for rise in step.divider:
                place = edge + neutral + rise * 1e12
                at = max(round(place), self.now + 1)
                self.push(at, DIV, 1)
                self.push(at + round(n * period / 2), DIV, 0)
                last = (place - edge) * 1e-12

            row = dict(now, cycle=cycle, ref=int(running), error=step.error, n=n, bb0=step.bits[0],
                       bb1=step.bits[1], bb2=step.bits[2], dec=dec, divider=last)
            for name in COLUMNS:
                columns[name].append(row[name])
            held = now

            if stop_at is None and until is not None and cycle >= config["watch_from"] and row[until]:
                stop_at = cycle + config["extra"]
            if stop_at is not None and cycle >= stop_at:
                break

        Path(config["trace"]).write_text(json.dumps({"columns": columns, "reads": self.reads}))


def duty_reading(duty, up, dn, chop):
    """dec from the comparator: inp carries out with chop low and outb with chop high."""
    error, offset = duty
    duty_error = error + up - dn
    return (-duty_error if chop else duty_error) + offset > 0


@cocotb.test()
async def closed_loop(dut):
    config = json.loads(Path(os.environ[CONFIG_VARIABLE]).read_text())
    await Loop(dut, config).run()
