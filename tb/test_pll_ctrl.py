import os
import sys

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model.plant import Plant, PlantParameters, default_bands, vco_frequency  # noqa: E402

REF_PERIOD_NS = 16
PCLK_PERIOD_NS = 20
FB_PERIOD = 8e-9

CONTROL, BAND, TRIM, ICP, STATUS, STATE, LOCK_SETTINGS, COUNT_LOW, COUNT_HIGH, RELEASE = range(10)
LOCKED, LOST, REF_LOST, CAL_DONE, CAL_FAIL = (1 << i for i in range(5))
MANUAL_TRIM = 0x08
RESTART = 0x10
MANUAL_RELEASE = 0x20
VCO_CYCLE = 250e-12
CAL_TRIALS = 3
S_BAND_SETTLE = 3
S_BAND_COUNT = 4
S_TRIM_SETTLE = 8
S_TRIM_READ = 9
S_LOCKED = 11
S_RELOCK = 17
S_FAIL = 18
S_TRIAL_HOLD = 21
S_TRIAL_READ = 23


def bands_from(frequency_of_band8, step=42.13e6):
    return frequency_of_band8 + (np.arange(16) - 8) * step


class Bench:
    def __init__(self, dut, parameters=None, reference=True):
        self.dut = dut
        self.plant = Plant(parameters)
        self.reference = reference
        self.origin = 0
        self.misses = []
        self.hold_rises = []
        self.band_log = []
        self.watch_locked = False
        self.early_locked = 0
        # a logic without the release code port is taken as tied to code 1
        self.has_rel = hasattr(dut, "rel")

    def miss(self, text):
        self.misses.append(text)

    def check(self, condition, text):
        if not condition:
            self.miss(text)

    def now(self):
        return (get_sim_time("ps") - self.origin) * 1e-12

    async def start(self):
        dut = self.dut
        for name in ("ref_clk", "fb", "early_r", "early_f", "inwin", "dn_late", "win_lo", "win_hi",
                     "psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 0
        Clock(dut.pclk, PCLK_PERIOD_NS, unit="ns").start()
        await Timer(1, "ns")
        self.origin = get_sim_time("ps")
        if self.reference:
            cocotb.start_soon(self.drive())
        cocotb.start_soon(self.watch_hold())
        await Timer(100, "ns")
        dut.rst_n.value = 1

    def controls(self):
        dut = self.dut
        return dict(en=int(dut.en.value), hold=int(dut.hold.value), preset=int(dut.preset.value),
                    wake=int(dut.wake.value), band=int(dut.band.value), duty=int(dut.duty.value),
                    win_en=int(dut.win_en.value), rel=self.code())

    def code(self):
        return int(self.dut.rel.value) if self.has_rel else 1

    async def drive(self):
        plant = self.plant
        while True:
            if plant.next_time() == float("inf"):
                # nothing moves until the logic changes a control
                await Timer(REF_PERIOD_NS, "ns")
                plant.t = self.now()
                for name, value in plant.apply_controls(self.controls()).items():
                    getattr(self.dut, name).value = value
                continue
            delay = round(plant.next_time() * 1e12) - (get_sim_time("ps") - self.origin)
            if delay > 0:
                await Timer(delay, "ps")
            controls = self.controls()
            if not self.band_log or self.band_log[-1][1:] != (controls["band"], controls["preset"]):
                self.band_log.append((plant.t, controls["band"], controls["preset"]))
            for name, value in plant.step(controls).items():
                getattr(self.dut, name).value = value
            if self.watch_locked and int(self.dut.locked.value) and plant.inwin_run < 64:
                self.early_locked += 1

    async def watch_hold(self):
        while True:
            await RisingEdge(self.dut.hold)
            self.hold_rises.append(self.now())

    # bus

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        await FallingEdge(dut.pclk)
        value = int(dut.prdata.value)
        await RisingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        return value

    async def write(self, address, value):
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = value
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        await RisingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def count(self):
        low = await self.read(COUNT_LOW)
        high = await self.read(COUNT_HIGH)
        return high << 8 | low

    # waits, limited by count

    async def wait_us(self, microseconds):
        await Timer(round(microseconds * 1000), "ns")

    async def wait_until(self, condition, limit_us, step_ns=160):
        for _ in range(round(limit_us * 1000 / step_ns)):
            if condition():
                return True
            await Timer(step_ns, "ns")
        return condition()

    def state(self):
        return int(self.dut.seq.state.value)

    async def cold_lock(self, limit_us=60):
        locked = await self.wait_until(lambda: int(self.dut.locked.value) == 1, limit_us)
        self.check(locked, f"not locked {limit_us} us after reset (state {self.state()})")
        return locked

    async def settled(self, limit_us=60):
        return await self.wait_until(lambda: self.state() in (S_LOCKED, S_FAIL), limit_us)

    def comparisons_since(self, time):
        return [error for t, _, error in self.plant.errors if t >= time]


def check_settled(bench, after):
    errors = bench.comparisons_since(bench.plant.t - 0.5e-6)
    worst = max(abs(e) for e in errors)
    bench.check(worst < bench.plant.p.window, f"largest phase error {worst * 1e12:.0f} ps after {after}")


def finish(bench):
    if bench.misses:
        raise AssertionError("; ".join(bench.misses))


# cold lock at three reference duty cycles

async def cold_lock_case(dut, duty, sign):
    bench = Bench(dut, PlantParameters(ref_duty=duty))
    await bench.start()
    if await bench.cold_lock():
        await bench.wait_us(1)
        code = int(dut.duty.value)
        status = await bench.read(STATUS)
        bench.check(status & (LOCKED | CAL_DONE) == LOCKED | CAL_DONE and not status & (LOST | REF_LOST | CAL_FAIL),
                    f"status {status:#04x}")
        if sign is None:
            bench.check(code & 0x7F <= 4, f"trim code {code:#04x} on a 50 % reference")
        else:
            bench.check(code >> 7 == sign, f"trim sign {code >> 7}, expected {sign}")
            bench.check(code & 0x7F >= 64, f"trim magnitude {code & 0x7F} too small")
        check_settled(bench, "lock")
        register = await bench.read(TRIM)
        bench.check(register == code, f"trim register {register:#04x}, port {code:#04x}")
        count = await bench.count()
        bench.check(abs(count - 128) <= 1, f"locked count {count}")
    finish(bench)


@cocotb.test()
async def cold_50(dut):
    await cold_lock_case(dut, 0.5, None)


@cocotb.test()
async def cold_40(dut):
    await cold_lock_case(dut, 0.4, 0)


@cocotb.test()
async def cold_60(dut):
    await cold_lock_case(dut, 0.6, 1)


# band search and window check

@cocotb.test()
async def window_restep(dut):
    bench = Bench(dut, PlantParameters(band_frequency=bands_from(4.002e9)))
    await bench.start()
    if await bench.cold_lock():
        closed = [band for _, band, preset in bench.band_log if not preset]
        bench.check(len(set(closed)) >= 2, f"no window re-step, closed-loop bands {sorted(set(closed))}")
        bench.check(int(dut.band.value) == 8, f"locked at band {int(dut.band.value)}, expected 8")
        vtune = bench.plant.v2 / bench.plant.p.vdd
        bench.check(0.35 < vtune < 0.65, f"vtune {vtune:.2f} VDD outside the window")
    finish(bench)


@cocotb.test()
async def window_restep_late(dut):
    # band 8 counts 256 once in the search, band 7 leaves vtune above the window, and band 8
    # then needs more than four windows for two exact counts
    bench = Bench(dut, PlantParameters(band_frequency=default_bands() + 10e6))
    await bench.start()
    if await bench.cold_lock():
        bench.check(int(dut.band.value) == 8, f"locked at band {int(dut.band.value)}, expected 8")
        vtune = bench.plant.v2 / bench.plant.p.vdd
        bench.check(0.35 < vtune < 0.65, f"vtune {vtune:.2f} VDD outside the window")
    finish(bench)


async def failure_case(dut, bands, expect_count=None):
    bench = Bench(dut, PlantParameters(band_frequency=bands))
    await bench.start()
    settled = await bench.settled()
    bench.check(settled, f"neither locked nor failed, state {bench.state()}")
    await bench.wait_us(1)
    status = await bench.read(STATUS)
    bench.check(status & CAL_FAIL, f"cal_fail not set, status {status:#04x}")
    bench.check(not status & LOCKED and int(dut.locked.value) == 0, "locked set")
    bench.check(int(dut.hold.value) == 1 and int(dut.preset.value) == 1,
                f"hold {int(dut.hold.value)} preset {int(dut.preset.value)} after failure")
    if expect_count is not None:
        count = await bench.count()
        expected = expect_count(bench)
        bench.check(abs(count - expected) <= 1, f"count {count} over the bus, plant {expected:.1f}")
    finish(bench)


@cocotb.test()
async def no_band(dut):
    await failure_case(dut, np.linspace(4.10e9, 4.73e9, 16))


@cocotb.test()
async def band15_slow(dut):
    await failure_case(dut, np.linspace(3.30e9, 3.93e9, 16))


@cocotb.test()
async def count_read(dut):
    def band15_count(bench):
        p = bench.plant.p
        return vco_frequency(p, 15, p.vdd / 2) / p.divider * 128 / p.ref_frequency

    await failure_case(dut, np.linspace(3.25e9, 3.88e9, 16), band15_count)


# reference loss

@cocotb.test()
async def ref_stop_locked(dut):
    bench = Bench(dut)
    await bench.start()
    if await bench.cold_lock():
        await bench.wait_us(1)
        plant = bench.plant
        stop = plant.t + 3e-9
        plant.stop_reference(stop)
        v1 = plant.v1
        await bench.wait_us(2)
        missing = plant.first_missing_edge
        rises = [t for t in bench.hold_rises if t >= stop - 1e-9]
        if not rises:
            bench.miss("hold never rose")
        else:
            dut._log.info("hold %.2f ns after the missed edge, C1 moved %.2f mV",
                          (rises[0] - missing) * 1e9, (plant.v1 - v1) * 1e3)
            bench.check(rises[0] - missing <= FB_PERIOD,
                        f"hold {(rises[0] - missing) * 1e9:.1f} ns after the missed ref2x edge")
        bench.check(int(dut.hold.value) == 1, "hold released")
        bench.check(int(dut.locked.value) == 0, "locked pin still 1")
        bench.check(abs(plant.v1 - v1) < 5e-3 and abs(plant.v2 - v1) < 5e-3,
                    f"vtune moved {(plant.v2 - v1) * 1e3:.1f} mV, C1 {(plant.v1 - v1) * 1e3:.1f} mV")
        bench.check(plant.running, "oscillator stopped")
        status = await bench.read(STATUS)
        bench.check(status & REF_LOST and not status & LOCKED, f"status {status:#04x}")
    finish(bench)


async def lose_reference(bench):
    """Stop the reference for 2 us in lock; the caller brings it back."""
    plant = bench.plant
    plant.stop_reference(plant.t + 3e-9)
    await bench.wait_us(2)
    status = await bench.read(STATUS)
    bench.check(status & REF_LOST and not status & LOCKED, f"status {status:#04x} with the reference stopped")
    bench.check(int(bench.dut.regs.status_locked.value) == 1, "snapshot not frozen at locked")
    return status


@cocotb.test()
async def ref_back_restart(dut):
    bench = Bench(dut)
    await bench.start()
    if await bench.cold_lock():
        await bench.wait_us(1)
        await lose_reference(bench)
        bench.check(int(dut.fb_monitor.alarm.value) == 1, "fb alarm already clear at the restart write")
        await bench.write(CONTROL, 0x11)
        bench.plant.start_reference(bench.plant.t + 5.3e-9)
        off = await bench.wait_until(lambda: bench.state() == 0, 1, step_ns=16)
        bench.check(off, f"restart not taken when the reference came back (state {bench.state()})")
        await Timer(300, "ns")
        early = await bench.read(STATUS)
        dut._log.info("status %#04x 300 ns after the restart", early)
        relocked = await bench.wait_until(lambda: int(dut.locked.value) == 1, 60)
        bench.check(relocked, f"no relock within 60 us of the restart (state {bench.state()})")
        await bench.wait_us(1)
        status = await bench.read(STATUS)
        bench.check(status & (LOCKED | LOST | REF_LOST | CAL_DONE) == LOCKED | CAL_DONE,
                    f"status {status:#04x} after the relock")
    finish(bench)


async def disable_enable(bench):
    """Turn the part off and on without a restart; off ends the fb alarm."""
    dut = bench.dut
    await bench.write(CONTROL, 0x00)
    off = await bench.wait_until(lambda: bench.state() == 0 and int(dut.fb_monitor.alarm.value) == 0, 1, step_ns=16)
    bench.check(off, f"not off with the alarm clear (state {bench.state()})")
    await bench.write(CONTROL, 0x01)
    relocked = await bench.wait_until(lambda: int(dut.locked.value) == 1, 60)
    bench.check(relocked, f"no relock within 60 us of enable (state {bench.state()})")
    await bench.wait_us(1)
    return relocked


async def clear_flag(bench, flag, name):
    """Writing zero, or one to every other status bit, leaves the flag; writing one clears it."""
    for value in (0x00, 0xFF & ~flag):
        await bench.write(STATUS, value)
        status = await bench.read(STATUS)
        bench.check(status & flag, f"{name} cleared by writing {value:#04x}, status {status:#04x}")
    await bench.write(STATUS, flag)
    status = await bench.read(STATUS)
    bench.check(not status & flag, f"{name} still set after writing one, status {status:#04x}")
    return status


@cocotb.test()
async def ref_lost_clear(dut):
    bench = Bench(dut)
    await bench.start()
    if await bench.cold_lock():
        await bench.wait_us(1)
        plant = bench.plant
        plant.stop_reference(plant.t + 3e-9)
        await bench.wait_us(2)
        bench.check(int(dut.regs.status_locked.value) == 1, "snapshot not frozen at locked")
        await bench.write(STATUS, REF_LOST | LOST)
        status = await bench.read(STATUS)
        bench.check(status & REF_LOST and not status & LOCKED, f"status {status:#04x} with the alarm live")
        plant.start_reference(plant.t + 5.3e-9)
        relocked = await bench.wait_until(lambda: int(dut.locked.value) == 1, 10)
        bench.check(relocked, f"no relock after the reference came back (state {bench.state()})")
        await bench.wait_us(1)
        status = await bench.read(STATUS)
        bench.check(status & (LOCKED | REF_LOST) == LOCKED | REF_LOST and not status & LOST,
                    f"status {status:#04x} relocked after the loss")
        status = await clear_flag(bench, REF_LOST, "ref_lost")
        bench.check(status & (LOCKED | CAL_DONE) == LOCKED | CAL_DONE, f"status {status:#04x} at the end")
        if await disable_enable(bench):
            status = await bench.read(STATUS)
            bench.check(status & (LOCKED | LOST | REF_LOST) == LOCKED, f"status {status:#04x} after enable")
    finish(bench)


@cocotb.test()
async def lock_lost_clear(dut):
    bench = Bench(dut)
    await bench.start()
    if await bench.cold_lock():
        await bench.wait_us(1)
        # an oscillator step of 10 MHz puts about 100 comparisons outside the window
        bench.plant.p.band_frequency = bench.plant.p.band_frequency - 10e6
        fell = await bench.wait_until(lambda: int(dut.locked.value) == 0, 5, step_ns=16)
        bench.check(fell, "lock not lost after the oscillator step")
        relocked = await bench.wait_until(lambda: int(dut.locked.value) == 1, 20)
        bench.check(relocked, f"no relock after the oscillator step (state {bench.state()})")
        await bench.wait_us(1)
        await bench.write(STATUS, LOST)
        status = await bench.read(STATUS)
        bench.check(status & (LOCKED | LOST | REF_LOST) == LOCKED | LOST,
                    f"status {status:#04x} while the sequencer still reports the loss")
        if await disable_enable(bench):
            status = await bench.read(STATUS)
            bench.check(status & (LOCKED | LOST) == LOCKED | LOST, f"status {status:#04x} after enable")
            bench.check(int(dut.regs.status_lost.value) == 0, "sequencer still reports the loss")
            status = await clear_flag(bench, LOST, "lost")
            bench.check(status & (LOCKED | CAL_DONE) == LOCKED | CAL_DONE and not status & REF_LOST,
                        f"status {status:#04x} at the end")
    finish(bench)


async def enter_standby(bench):
    await bench.write(CONTROL, 0x03)
    entered = await bench.wait_until(lambda: int(bench.dut.en.value) == 0, 2)
    bench.check(entered, "en still high after the standby write")


@cocotb.test()
async def ref_stop_standby(dut):
    bench = Bench(dut)
    await bench.start()
    if await bench.cold_lock():
        await enter_standby(bench)
        await bench.wait_us(5)
        bench.plant.stop_reference(bench.plant.t + 3e-9)
        await bench.wait_us(3)
        status = await bench.read(STATUS)
        bench.check(status & REF_LOST and not status & LOCKED, f"status {status:#04x}")
        bench.check(int(dut.locked.value) == 0, "locked pin set")
        band = await bench.read(BAND)
        bench.check(band == int(dut.band.value), f"band register {band} unreadable")
    finish(bench)


@cocotb.test()
async def ref_stop_wake(dut):
    bench = Bench(dut)
    await bench.start()
    if await bench.cold_lock():
        await enter_standby(bench)
        await bench.wait_us(5)
        await bench.write(CONTROL, 0x01)
        woke = await bench.wait_until(lambda: int(dut.en.value) == 1, 2, step_ns=4)
        bench.check(woke, "en never rose")
        await Timer(3 * REF_PERIOD_NS, "ns")
        bench.check(int(dut.wake.value) == 0, "wake already high when the reference stopped")
        bench.plant.stop_reference(bench.plant.t + 3e-9)
        await bench.wait_us(3)
        status = await bench.read(STATUS)
        bench.check(status & REF_LOST and not status & LOCKED, f"status {status:#04x}")
        bench.check(int(dut.locked.value) == 0, "locked pin set")
    finish(bench)


@cocotb.test()
async def no_ref_reset(dut):
    bench = Bench(dut, reference=False)
    await bench.start()
    await bench.wait_us(2)
    expected = {CONTROL: 0x01, BAND: 0x08, TRIM: 0x00, ICP: 0x02, STATUS: 0x00, STATE: 0x00,
                LOCK_SETTINGS: 0x24, COUNT_LOW: 0x00, COUNT_HIGH: 0x00, RELEASE: 0x01}
    for address, value in expected.items():
        read = await bench.read(address)
        bench.check(read == value, f"register {address} reads {read:#04x}, reset value {value:#04x}")
    pins = dict(bias_en=0, en=0, hold=1, preset=1, wake=0, locked=0, win_en=0)
    for name, value in pins.items():
        bench.check(int(getattr(dut, name).value) == value, f"{name} is not {value}")
    finish(bench)


# holdover

async def drop_and_check(bench, pulses, wait_us):
    """Drop reference pulses, then check hold within one fb period of the first missed edge."""
    dut = bench.dut
    plant = bench.plant
    state = bench.state()
    missing = plant.drop_pulses(pulses)
    await bench.wait_us(wait_us)
    rises = [t for t in bench.hold_rises if missing - 1e-9 <= t <= missing + FB_PERIOD]
    bench.check(rises, f"no hold within one fb period of the edge missed at {missing * 1e6:.3f} us (state {state})")
    if rises:
        dut._log.info("%d pulses dropped in state %d, hold %.2f ns after the missed edge",
                      pulses, state, (rises[0] - missing) * 1e9)
    return state


async def holdover_case(dut, drops, pause_us):
    bench = Bench(dut)
    await bench.start()
    if await bench.cold_lock():
        await bench.wait_us(1)
        plant = bench.plant
        states = []
        for pulses in drops:
            v1 = plant.v1
            absence_us = pulses * REF_PERIOD_NS / 1000
            if absence_us > 1:
                states.append(await drop_and_check(bench, pulses, absence_us / 2))
                bench.check(int(dut.hold.value) == 1 and int(dut.locked.value) == 0,
                            f"hold {int(dut.hold.value)} locked {int(dut.locked.value)} in the absence")
                bench.check(abs(plant.v2 - v1) < 5e-3 and plant.running,
                            f"vtune moved {(plant.v2 - v1) * 1e3:.1f} mV in the absence")
                await bench.wait_us(absence_us / 2 + pause_us)
            else:
                states.append(await drop_and_check(bench, pulses, pause_us))
        relocked = await bench.wait_until(lambda: int(dut.locked.value) == 1, 10)
        bench.check(relocked, f"no relock without the host (state {bench.state()})")
        await bench.wait_us(1)
        status = await bench.read(STATUS)
        bench.check(status & (LOCKED | REF_LOST | CAL_DONE) == LOCKED | REF_LOST | CAL_DONE
                    and not status & CAL_FAIL, f"status {status:#04x} after the return")
        status = await clear_flag(bench, REF_LOST, "ref_lost")
        bench.check(status & (LOCKED | CAL_DONE) == LOCKED | CAL_DONE, f"status {status:#04x} at the end")
        dut._log.info("states at the drops %s", states)
    finish(bench)


@cocotb.test()
async def holdover_one_pulse(dut):
    await holdover_case(dut, [1], 2)


@cocotb.test()
async def holdover_100_pulses(dut):
    await holdover_case(dut, [100], 2)


@cocotb.test()
async def holdover_10us(dut):
    await holdover_case(dut, [625], 2)


@cocotb.test()
async def holdover_repeated(dut):
    await holdover_case(dut, [1] * 7, 1.5)


@cocotb.test()
async def relock_miss(dut):
    # a pulse missed 0.1 us into the relock after wake, and again in the relock after the return
    bench = Bench(dut)
    await bench.start()
    if await bench.cold_lock():
        await enter_standby(bench)
        await bench.wait_us(5)
        await bench.write(CONTROL, 0x01)
        for path in ("wake", "return"):
            relocking = await bench.wait_until(lambda: bench.state() == S_RELOCK, 2, step_ns=16)
            bench.check(relocking, f"no relock on the {path} path (state {bench.state()})")
            if not relocking:
                break
            await bench.wait_us(0.1)
            state = await drop_and_check(bench, 1, 0.1)
            bench.check(state == S_RELOCK, f"pulse dropped in state {state} on the {path} path")
        relocked = await bench.wait_until(lambda: int(dut.locked.value) == 1, 10)
        bench.check(relocked, f"no relock without the host (state {bench.state()})")
        await bench.wait_us(1)
        status = await bench.read(STATUS)
        bench.check(status & (LOCKED | REF_LOST | CAL_DONE) == LOCKED | REF_LOST | CAL_DONE
                    and not status & CAL_FAIL, f"status {status:#04x} after the relock")
    finish(bench)


async def recalibration_case(dut, change):
    """Drop 100 pulses in lock and change the plant meanwhile so that the relock times out."""
    bench = Bench(dut)
    await bench.start()
    if await bench.cold_lock():
        await bench.wait_us(1)
        plant = bench.plant
        band, duty = int(dut.band.value), int(dut.duty.value)
        loss = plant.t
        bench.loss = loss
        plant.drop_pulses(100)
        await bench.wait_us(0.8)
        change(plant.p)
        relocked = await bench.wait_until(lambda: int(dut.locked.value) == 1, 60)
        bench.check(relocked, f"no relock within 60 us of the loss (state {bench.state()})")
        await bench.wait_us(1)
        status = await bench.read(STATUS)
        bench.check(status & (LOCKED | LOST | REF_LOST | CAL_DONE) == LOCKED | LOST | REF_LOST | CAL_DONE
                    and not status & CAL_FAIL, f"status {status:#04x} after the relock")
        searched = any(t > loss and preset for t, _, preset in bench.band_log)
        dut._log.info("band %d to %d, duty %#04x to %#04x, band search %s", band, int(dut.band.value),
                      duty, int(dut.duty.value), searched)
        return bench, band, duty, searched
    finish(bench)
    return None


async def band_shift_case(dut, shift):
    """Recalibration after a loss in which every band moves by shift, past what vtune can follow."""
    def shifted(p):
        p.band_frequency = p.band_frequency + shift

    result = await recalibration_case(dut, shifted)
    if result is not None:
        bench, band, _, searched = result
        bench.check(searched, "no band search after the relock time-out")
        bench.check(int(dut.band.value) != band, f"still at band {band}")
        vtune = bench.plant.v2 / bench.plant.p.vdd
        bench.check(0.35 < vtune < 0.65, f"vtune {vtune:.2f} VDD outside the window")
        finish(bench)


@cocotb.test()
async def relock_band(dut):
    # the oscillator falls 60 MHz
    await band_shift_case(dut, -60e6)


@cocotb.test()
async def relock_band_fast(dut):
    # the oscillator rises 60 MHz, so the relock keeps seeing dn_late as the phase runs ahead
    await band_shift_case(dut, 60e6)


@cocotb.test()
async def relock_trim(dut):
    # the reference duty falls to 40 %, so the comparisons stay out of the window
    def duty_40(p):
        p.ref_duty = 0.4

    result = await recalibration_case(dut, duty_40)
    if result is not None:
        bench, band, _, searched = result
        code = int(dut.duty.value)
        bench.check(not searched and int(dut.band.value) == band, "band search on a trim fault")
        bench.check(code >> 7 == 0 and code & 0x7F >= 64, f"trim code {code:#04x} for a 40 % reference")
        finish(bench)


def return_window_read(bench):
    """The window read that ended the relock after the return, as (time, lo, hi), or None."""
    reads = [read for read in bench.plant.window_reads if read[0] > bench.loss]
    return reads[0] if reads else None


@cocotb.test()
async def relock_duty_48(dut):
    # the reference comes back at 48 % duty, so the kept trim leaves the rising and falling
    # comparisons 160 ps either side of their mean against a 100 ps window
    def duty_48(p):
        p.ref_duty = 0.48

    result = await recalibration_case(dut, duty_48)
    if result is not None:
        bench, band, _, searched = result
        read = return_window_read(bench)
        bench.check(read is not None and not read[1] and not read[2], f"window read after the return {read}")
        if read is not None:
            relock = [(side, error) for t, side, error in bench.plant.errors
                      if read[0] - 2e-6 <= t < read[0] - 1e-6 and np.isfinite(error)]
            rise = np.array([error for side, error in relock if side == "r"])
            fall = np.array([error for side, error in relock if side == "f"])
            half = (np.mean(rise) - np.mean(fall)) / 2 if rise.size and fall.size else 0.0
            dut._log.info("relock comparisons %.0f ps either side of %.0f ps", half * 1e12,
                          (np.mean(rise) + np.mean(fall)) / 2 * 1e12 if rise.size and fall.size else 0.0)
            bench.check(abs(abs(half) - 160e-12) < 20e-12, f"comparisons {half * 1e12:.0f} ps either side in the relock")
            bench.check(all(abs(e) > bench.plant.p.window for _, e in relock), "an in-window comparison in the relock")
        code = int(dut.duty.value)
        bench.check(not searched and int(dut.band.value) == band, "band search on a trim fault")
        bench.check(code >> 7 == 0 and 10 <= code & 0x7F <= 32, f"trim code {code:#04x} for a 48 % reference")
        check_settled(bench, "the relock")
        finish(bench)


@cocotb.test()
async def relock_ref_high(dut):
    # the reference comes back 1.5 % high, which needs vtune beyond the window in the kept band
    def reference_high(p):
        p.ref_frequency = 62.5e6 * 1.015

    result = await recalibration_case(dut, reference_high)
    if result is not None:
        bench, band, _, searched = result
        read = return_window_read(bench)
        bench.check(read is not None and read[2] and not read[1], f"window read after the return {read}")
        bench.check(searched, "no band search after the relock time-out")
        bench.check(int(dut.band.value) > band, f"band {int(dut.band.value)}, was {band}")
        vtune = bench.plant.v2 / bench.plant.p.vdd
        bench.check(0.35 < vtune < 0.65, f"vtune {vtune:.2f} VDD outside the window")
        count = await bench.count()
        bench.check(abs(count - 128) <= 1, f"locked count {count}")
        finish(bench)


# oscillator drift with the reference present

async def drift(bench, total, step=0.1e6, interval_us=0.05):
    """Move every band by total in steps of step, one every interval_us; returns the drift and vtune at the loss of lock."""
    lost = None
    for k in range(round(abs(total) / step)):
        bench.plant.p.band_frequency = bench.plant.p.band_frequency + np.sign(total) * step
        await bench.wait_us(interval_us)
        if lost is None and int(bench.dut.seq.lost.value):
            lost = ((k + 1) * step, bench.plant.v2)
    return lost


async def drift_case(dut, total, step=0.1e6):
    """Lock, then move the oscillator by total until vtune rails; returns the bench and the lock band."""
    bench = Bench(dut)
    await bench.start()
    if not await bench.cold_lock():
        finish(bench)
        return None, None
    await bench.wait_us(1)
    band = int(dut.band.value)
    bench.loss = bench.plant.t
    lost = await drift(bench, total, step)
    bench.check(lost is not None, "lock not lost in the drift")
    if lost is not None:
        dut._log.info("lock lost after %.1f MHz of drift, vtune %.3f V", lost[0] / 1e6, lost[1])
    return bench, band


@cocotb.test()
async def drift_band(dut):
    # 40 MHz down needs vtune 0.95 V in band 8, past the 0.9 V rail, and 0.67 V in band 9
    bench, band = await drift_case(dut, -40e6)
    if bench is not None:
        vtune = bench.plant.v2
        dut._log.info("vtune %.3f V at the end of the drift", vtune)
        bench.check(vtune > bench.plant.p.vtune_max, f"vtune {vtune:.3f} V, not railed")
        ended = await bench.wait_until(lambda: bench.state() in (S_LOCKED, S_FAIL), 40)
        locked = ended and bench.state() == S_LOCKED
        bench.check(locked, f"not locked within 40 us of the drift (state {bench.state()})")
        dut._log.info("state %d at band %d, %.2f us after the drift began", bench.state(), int(dut.band.value),
                      (bench.plant.t - bench.loss) * 1e6)
        await bench.wait_us(1)
        status = await bench.read(STATUS)
        bench.check(status & (LOCKED | LOST | REF_LOST | CAL_DONE | CAL_FAIL) == LOCKED | LOST | CAL_DONE,
                    f"status {status:#04x} after the drift")
        bench.check(int(dut.band.value) == band + 1, f"band {int(dut.band.value)}, expected {band + 1}")
        if locked:
            searched = any(t > bench.loss and preset for t, _, preset in bench.band_log)
            bench.check(not searched, "band search after the drift")
            reads = [read for read in bench.plant.window_reads if read[0] > bench.loss]
            bench.check(reads and reads[0][2] and not reads[0][1],
                        f"first window read after the drift {reads[0] if reads else None}")
            vtune = bench.plant.v2 / bench.plant.p.vdd
            bench.check(0.35 < vtune < 0.65, f"vtune {vtune:.2f} VDD outside the window")
            check_settled(bench, "the relock")
        finish(bench)


@cocotb.test()
async def drift_past_bands(dut):
    # 150 MHz down in 15 us rails vtune in bands 8, 9 and 10, so the two re-steps are spent and the part fails
    bench, band = await drift_case(dut, -150e6, 0.5e6)
    if bench is not None:
        ended = await bench.wait_until(lambda: bench.state() in (S_LOCKED, S_FAIL), 60)
        bench.check(ended and bench.state() == S_FAIL, f"not failed within 60 us of the drift (state {bench.state()})")
        dut._log.info("state %d at band %d, %.2f us after the drift began", bench.state(), int(dut.band.value),
                      (bench.plant.t - bench.loss) * 1e6)
        await bench.wait_us(1)
        status = await bench.read(STATUS)
        dut._log.info("status %#04x", status)
        bench.check(status & (LOCKED | CAL_DONE | CAL_FAIL) == CAL_DONE | CAL_FAIL, f"status {status:#04x} after the drift")
        closed = [b for t, b, preset in bench.band_log if t > bench.loss and not preset]
        bench.check(list(dict.fromkeys(closed)) == [band + 1, band + 2],
                    f"closed-loop bands after the drift {list(dict.fromkeys(closed))}")
        bench.check(int(dut.hold.value) == 1 and int(dut.preset.value) == 1,
                    f"hold {int(dut.hold.value)} preset {int(dut.preset.value)} after failure")
        finish(bench)


# standby and wake

async def standby_case(dut, offset):
    bench = Bench(dut)
    await bench.start()
    if await bench.cold_lock():
        await bench.wait_us(1)
        band, duty = int(dut.band.value), int(dut.duty.value)
        bench.watch_locked = True
        await enter_standby(bench)
        bench.check(int(dut.locked.value) == 0, "locked through standby entry")
        await bench.wait_us(100)
        bench.check(int(dut.bias_en.value) == 1 and int(dut.hold.value) == 1, "bias or hold dropped in standby")
        bench.plant.p.wake_offset = offset
        await bench.write(CONTROL, 0x01)
        relocked = await bench.wait_until(lambda: int(dut.locked.value) == 1, 10)
        bench.check(relocked, f"no relock within 10 us (state {bench.state()})")
        if relocked:
            release = bench.plant.releases[-1]
            first = [e for e in bench.comparisons_since(release) if np.isfinite(e)][0]
            bench.check(abs(abs(first) - abs(offset)) < 0.1e-9, f"first comparison {first * 1e12:.0f} ps after wake")
            dut._log.info("relock %.2f us after release, first error %.0f ps",
                          (bench.now() - release) * 1e6, first * 1e12)
        bench.check(bench.early_locked == 0, "locked before 64 in-window comparisons after wake")
        bench.check((int(dut.band.value), int(dut.duty.value)) == (band, duty), "codes changed over standby")
        status = await bench.read(STATUS)
        bench.check(not status & LOST, f"lost set, status {status:#04x}")
        bench.check(await bench.read(BAND) == band and await bench.read(TRIM) == duty, "codes read back wrong")
    finish(bench)


@cocotb.test()
async def wake_late(dut):
    await standby_case(dut, 0.3e-9)


@cocotb.test()
async def wake_early(dut):
    await standby_case(dut, -0.3e-9)


# release calibration

def release_plant(error):
    return PlantParameters(release_error=error, phase_spread=VCO_CYCLE)


def trials_of(bench):
    """Codes of the trial releases, with the pump held and the loop closed."""
    plant = bench.plant
    return [(t, code, error) for t, code, error, held
            in zip(plant.releases, plant.release_codes, plant.release_errors, plant.release_held) if held]


async def wake_with_code(bench, expected):
    """Standby and wake; the release must use the calibrated code and relock."""
    dut = bench.dut
    releases = len(bench.plant.releases)
    await enter_standby(bench)
    await bench.wait_us(5)
    await bench.write(CONTROL, 0x01 | (await bench.read(CONTROL) & MANUAL_RELEASE))
    relocked = await bench.wait_until(lambda: int(dut.locked.value) == 1, 10)
    bench.check(relocked, f"no relock after the wake (state {bench.state()})")
    plant = bench.plant
    if len(plant.releases) <= releases:
        bench.miss("no release on the wake")
        return
    code, planted = plant.release_codes[-1], plant.release_errors[-1]
    first = [e for e in bench.comparisons_since(plant.releases[-1]) if np.isfinite(e)][0]
    dut._log.info("wake with code %d, first comparison %.0f ps", code, first * 1e12)
    bench.check(code == expected, f"wake released with code {code}, expected {expected}")
    bench.check(abs(first - planted) < 20e-12, f"first comparison {first * 1e12:.0f} ps, planted {planted * 1e12:.0f} ps")
    return first


async def calibration_time(bench, times):
    """Times of the first trial hold and of the first locked, on ref_clk edges."""
    dut = bench.dut
    while len(times) < 2:
        await RisingEdge(dut.ref_clk)
        if not times and bench.state() == S_TRIAL_HOLD:
            times.append(bench.now())
        elif times and int(dut.locked.value):
            times.append(bench.now())


async def release_calibration_case(dut, error, expected):
    bench = Bench(dut, release_plant(error))
    await bench.start()
    times = []
    cocotb.start_soon(calibration_time(bench, times))
    if await bench.cold_lock():
        await bench.wait_us(1)
        if len(times) == 2:
            dut._log.info("calibration from %.2f us to locked at %.2f us, %.2f us", times[0] * 1e6,
                          times[1] * 1e6, (times[1] - times[0]) * 1e6)
        bench.check(len(times) == 2, "no calibration before locked")
        trials = trials_of(bench)
        codes = [code for _, code, _ in trials]
        visited = list(dict.fromkeys(codes))
        for code in visited:
            mean = np.mean([e for _, c, e in trials if c == code])
            dut._log.info("code %d: %d trials, mean first-edge error %.0f ps", code, codes.count(code), mean * 1e12)
        bench.check(trials and all(codes.count(code) == CAL_TRIALS for code in visited),
                    f"trial codes {codes}, expected {CAL_TRIALS} trials a code")
        bench.check(all(abs(b - a) == 1 for a, b in zip(visited, visited[1:])), f"codes visited {visited}")
        bench.check(bench.code() == expected, f"release code {bench.code()}, expected {expected}")
        register = await bench.read(RELEASE)
        bench.check(register == expected, f"release register {register}, expected {expected}")
        status = await bench.read(STATUS)
        bench.check(status & (LOCKED | CAL_DONE) == LOCKED | CAL_DONE and not status & (LOST | CAL_FAIL),
                    f"status {status:#04x} after calibration")
        plant = bench.plant
        bench.check(plant.release_codes[-1] == expected and not plant.release_held[-1],
                    f"last release with code {plant.release_codes[-1]}, held {plant.release_held[-1]}")
        first = await wake_with_code(bench, expected)
        if first is not None:
            bench.check(abs(first) < 0.3e-9, f"first comparison {first * 1e12:.0f} ps after the wake")
        # a holdover relock uses the code too
        await bench.wait_us(1)
        await drop_and_check(bench, 1, 0.2)
        relocked = await bench.wait_until(lambda: int(dut.locked.value) == 1, 10)
        bench.check(relocked, f"no relock after a missed pulse (state {bench.state()})")
        bench.check(plant.release_codes[-1] == expected, f"holdover released with code {plant.release_codes[-1]}")
    finish(bench)


@cocotb.test()
async def release_cal_ss(dut):
    await release_calibration_case(dut, 922e-12, 5)


@cocotb.test()
async def release_cal_ff(dut):
    await release_calibration_case(dut, 209e-12, 2)


@cocotb.test()
async def release_manual(dut):
    # written code 3 on the ff-like plant, where calibration would pick 2
    bench = Bench(dut, release_plant(209e-12))
    await bench.start()
    await bench.write(RELEASE, 3)
    await bench.write(CONTROL, 0x01 | MANUAL_RELEASE | 0x10)
    if await bench.cold_lock():
        await bench.wait_us(1)
        bench.check(not trials_of(bench), f"{len(trials_of(bench))} trial releases with the manual code")
        bench.check(bench.code() == 3, f"release code {bench.code()}, written 3")
        control = await bench.read(CONTROL)
        bench.check(control == 0x01 | MANUAL_RELEASE, f"control reads {control:#04x}")
        register = await bench.read(RELEASE)
        bench.check(register == 3, f"release register {register}, written 3")
        status = await bench.read(STATUS)
        bench.check(status & (LOCKED | CAL_DONE) == LOCKED | CAL_DONE, f"status {status:#04x}")
        await wake_with_code(bench, 3)
    finish(bench)


# reference gaps before cal_done

async def ref_gap_case(dut, states):
    """A gap of seven reference pulses in one of the states; calibration must start again by itself."""
    bench = Bench(dut)
    await bench.start()
    reached = await bench.wait_until(lambda: bench.state() in states, 60, step_ns=16)
    bench.check(reached, f"states {states} never reached (state {bench.state()})")
    if reached:
        state = bench.state()
        plant = bench.plant
        missing = plant.drop_pulses(7)
        await bench.wait_us(1)
        status = await bench.read(STATUS)
        bench.check(status & REF_LOST, f"no reference alarm from the gap, status {status:#04x}")
        relocked = await bench.wait_until(lambda: int(dut.locked.value) == 1, 80)
        bench.check(relocked, f"not locked within 80 us of the gap (state {bench.state()})")
        if relocked:
            dut._log.info("gap in state %d, locked %.2f us after it", state, (bench.now() - missing) * 1e6)
            await bench.wait_us(1)
            status = await bench.read(STATUS)
            bench.check(status & (LOCKED | REF_LOST | CAL_DONE) == LOCKED | REF_LOST | CAL_DONE
                        and not status & (LOST | CAL_FAIL), f"status {status:#04x} after the gap")
            check_settled(bench, "lock")
    finish(bench)


@cocotb.test()
async def ref_gap_band(dut):
    await ref_gap_case(dut, (S_BAND_COUNT,))


@cocotb.test()
async def ref_gap_trim(dut):
    await ref_gap_case(dut, (S_TRIM_SETTLE, S_TRIM_READ))


@cocotb.test()
async def ref_gap_release(dut):
    # the trial read is the part of a release trial with the dividers running, where the watchdog sees the gap
    await ref_gap_case(dut, (S_TRIAL_READ,))


# standby during holdover

async def standby_holdover_case(dut, standby_us, in_relock):
    """Standby written while the reference is away, or in the relock after its return, then a wake."""
    bench = Bench(dut)
    await bench.start()
    if await bench.cold_lock():
        await bench.wait_us(1)
        plant = bench.plant
        codes = (int(dut.band.value), int(dut.duty.value), bench.code())
        plant.stop_reference(plant.t + 3e-9)
        await bench.wait_us(1)
        releases = len(plant.releases)
        if in_relock:
            plant.start_reference(plant.t + 5.3e-9)
            relocking = await bench.wait_until(lambda: bench.state() == S_RELOCK, 2, step_ns=16)
            bench.check(relocking, f"no relock after the return (state {bench.state()})")
            await bench.write(CONTROL, 0x03)
        else:
            await bench.write(CONTROL, 0x03)
            plant.start_reference(plant.t + 5.3e-9)
        entered = await bench.wait_until(lambda: int(dut.en.value) == 0, 2, step_ns=16)
        bench.check(entered, f"no standby after the return (state {bench.state()})")
        if not in_relock:
            bench.check(len(plant.releases) == releases,
                        "the return released the dividers although standby was written in holdover")
        await bench.wait_us(standby_us)
        bench.check(int(dut.hold.value) == 1 and int(dut.locked.value) == 0, "hold low or locked set in standby")
        wake = bench.now()
        searches = sum(1 for _, _, preset in bench.band_log if preset)
        await bench.write(CONTROL, 0x01)
        relocked = await bench.wait_until(lambda: int(dut.locked.value) == 1, 15)
        bench.check(relocked, f"no relock within 15 us of the wake (state {bench.state()})")
        if relocked:
            took = bench.now() - wake
            dut._log.info("standby of %g us, relock %.2f us after the wake", standby_us, took * 1e6)
            bench.check(took < 3e-6, f"relock {took * 1e6:.2f} us after the wake")
        await bench.wait_us(1)
        now = (int(dut.band.value), int(dut.duty.value), bench.code())
        bench.check(now == codes, f"band, duty and release code {now}, kept {codes}")
        bench.check(sum(1 for _, _, preset in bench.band_log if preset) == searches, "band search after the wake")
        status = await bench.read(STATUS)
        bench.check(status & (LOCKED | REF_LOST | CAL_DONE) == LOCKED | REF_LOST | CAL_DONE
                    and not status & (LOST | CAL_FAIL), f"status {status:#04x} after the wake")
    finish(bench)


@cocotb.test()
async def standby_holdover_5us(dut):
    await standby_holdover_case(dut, 5, False)


@cocotb.test()
async def standby_holdover_20us(dut):
    await standby_holdover_case(dut, 20, False)


@cocotb.test()
async def standby_relock_20us(dut):
    await standby_holdover_case(dut, 20, True)


async def record_states(bench, states):
    """Each state the sequencer enters, as a list of codes."""
    dut = bench.dut
    while True:
        await RisingEdge(dut.ref_clk)
        state = bench.state()
        if not states or states[-1] != state:
            states.append(state)


async def standby_duty_case(dut, standby_us):
    """Standby written while the reference is away, which comes back at 48 % duty, then a wake.

    The kept trim leaves every comparison of the wake's relock outside the window, so the relock
    must time out into the window check and the duty trim.
    """
    bench = Bench(dut)
    await bench.start()
    if await bench.cold_lock():
        await bench.wait_us(1)
        plant = bench.plant
        band = int(dut.band.value)
        plant.stop_reference(plant.t + 3e-9)
        await bench.wait_us(1)
        await bench.write(CONTROL, 0x03)
        plant.p.ref_duty = 0.48
        plant.start_reference(plant.t + 5.3e-9)
        entered = await bench.wait_until(lambda: int(dut.en.value) == 0, 2, step_ns=16)
        bench.check(entered, f"no standby after the return (state {bench.state()})")
        await bench.wait_us(standby_us)
        searches = sum(1 for _, _, preset in bench.band_log if preset)
        states = []
        cocotb.start_soon(record_states(bench, states))
        wake = bench.now()
        await bench.write(CONTROL, 0x01)
        relocked = await bench.wait_until(lambda: int(dut.locked.value) == 1 or bench.state() == S_FAIL, 40)
        dut._log.info("states after the wake %s", states)
        relocked = relocked and bench.state() != S_FAIL
        status = await bench.read(STATUS)
        bench.check(relocked, f"no relock within 40 us of the wake (states {states}, status {status:#04x})")
        if relocked:
            dut._log.info("standby of %g us, relock %.2f us after the wake", standby_us, (bench.now() - wake) * 1e6)
            releases = [t for t in plant.releases if t > wake]
            reads = [read for read in plant.window_reads if read[0] > wake]
            bench.check(releases and reads and not reads[0][1] and not reads[0][2],
                        f"window read after the wake {reads[0] if reads else None}")
            if releases and reads:
                timeout = reads[0][0] - releases[0]
                dut._log.info("window read %.2f us after the wake's release", timeout * 1e6)
                bench.check(abs(timeout - 625 * REF_PERIOD_NS * 1e-9) < 0.3e-6,
                            f"window read {timeout * 1e6:.2f} us after the wake's release")
            await bench.wait_us(1)
            code = int(dut.duty.value)
            dut._log.info("trim code %#04x", code)
            bench.check(code >> 7 == 0 and 10 <= code & 0x7F <= 32, f"trim code {code:#04x} for a 48 % reference")
            bench.check(int(dut.band.value) == band, f"band {int(dut.band.value)}, kept {band}")
            bench.check(sum(1 for _, _, preset in bench.band_log if preset) == searches, "band search after the wake")
            status = await bench.read(STATUS)
            bench.check(status & (LOCKED | LOST | REF_LOST | CAL_DONE) == LOCKED | LOST | REF_LOST | CAL_DONE
                        and not status & CAL_FAIL, f"status {status:#04x} after the relock")
            check_settled(bench, "the relock")
    finish(bench)


@cocotb.test()
async def standby_holdover_duty_5us(dut):
    await standby_duty_case(dut, 5)


@cocotb.test()
async def standby_holdover_duty_20us(dut):
    await standby_duty_case(dut, 20)


# loss of lock just before a restart

@cocotb.test()
async def lost_before_restart(dut):
    bench = Bench(dut)
    await bench.start()
    if await bench.cold_lock():
        await bench.wait_us(1)
        # an oscillator step of 10 MHz puts about 100 comparisons outside the window
        bench.plant.p.band_frequency = bench.plant.p.band_frequency - 10e6
        await First(RisingEdge(dut.seq.lost), Timer(5, "us"))
        bench.check(int(dut.seq.lost.value) == 1, "lock not lost after the oscillator step")
        await bench.write(CONTROL, 0x01 | RESTART)
        # the case holds only if the loss had not yet reached the bus-clock domain at the write
        bench.check(int(dut.regs.status_lost.value) == 0 and int(dut.regs.lost.value) == 0,
                    "the loss reached the status before the restart write")
        for _ in range(10):
            await bench.wait_us(0.2)
            status = await bench.read(STATUS)
            bench.check(not status & LOST, f"lost set after the restart, status {status:#04x}")
        relocked = await bench.wait_until(lambda: int(dut.locked.value) == 1, 60)
        bench.check(relocked, f"no relock within 60 us of the restart (state {bench.state()})")
        await bench.wait_us(1)
        status = await bench.read(STATUS)
        bench.check(status & (LOCKED | LOST | REF_LOST | CAL_DONE) == LOCKED | CAL_DONE,
                    f"status {status:#04x} after the relock")
    finish(bench)


# manual trim limit

async def manual_trim_lock(bench, written, expected):
    """Write a manual trim code with a restart; the part must lock with the clamped code."""
    dut = bench.dut
    await bench.write(TRIM, written)
    await bench.write(CONTROL, 0x01 | MANUAL_TRIM | RESTART)
    await bench.wait_until(lambda: int(dut.locked.value) == 0, 1, step_ns=16)
    locked = await bench.wait_until(lambda: int(dut.locked.value) == 1, 60)
    bench.check(locked, f"code {written:#04x} not locked within 60 us (state {bench.state()}, duty {int(dut.duty.value):#04x})")
    if locked:
        await bench.wait_us(1)
        register = await bench.read(TRIM)
        bench.check(int(dut.duty.value) == expected and register == expected,
                    f"written {written:#04x}, port {int(dut.duty.value):#04x}, register {register:#04x}, expected {expected:#04x}")
        status = await bench.read(STATUS)
        bench.check(status & (LOCKED | CAL_DONE) == LOCKED | CAL_DONE and not status & CAL_FAIL,
                    f"status {status:#04x} with code {written:#04x}")


@cocotb.test()
async def manual_trim_limit(dut):
    # magnitude 64 moves the plant's high time by 0.96 ns, which trims a 56 % reference, and a 44 % one
    # with the other sign, while magnitude 127 would leave every comparison about 0.47 ns out
    bench = Bench(dut, PlantParameters(ref_duty=0.56))
    await bench.start()
    await manual_trim_lock(bench, 0xFF, 0xC0)
    bench.plant.p.ref_duty = 0.44
    await manual_trim_lock(bench, 0x7F, 0x40)
    bench.plant.p.ref_duty = 0.47
    await manual_trim_lock(bench, 0x20, 0x20)
    finish(bench)
