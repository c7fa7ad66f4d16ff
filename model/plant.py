"""Behavioural plant of the loop around pll_ctrl, one event at a time."""

import heapq
import math
from dataclasses import dataclass, field

import numpy as np


def default_bands():
    return np.linspace(3.650e9, 4.282e9, 16)


@dataclass
class PlantParameters:
    # tt values in SI units; band frequencies at vtune = VDD/2
    vdd: float = 1.2
    band_frequency: np.ndarray = field(default_factory=default_bands)
    kvco: float = 150e6
    vtune_min: float = 0.30
    vtune_max: float = 0.90
    divider: int = 32
    icp: float = 400e-6
    r1: float = 4.0e3
    c1: float = 130e-12
    c2: float = 5e-12
    preset_tau: float = 50e-9
    ref_frequency: float = 62.5e6
    ref_duty: float = 0.5
    doubler_delay: float = 1.5e-9
    # change of the high time per trim code, half of it on each edge
    trim_step: float = 15e-12
    window: float = 100e-12
    static_offset: float = 25e-12
    window_lo: float = 0.35
    window_hi: float = 0.65
    wake_offset: float = 0.0
    # first fb edge after a release at code 1 (late positive), and the spread of the restarted
    # VCO's phase over which each release draws uniformly, centred on it
    release_error: float = 0.0
    release_step: float = 250e-12
    phase_spread: float = 0.0
    seed: int = 1
    clock_to_q: float = 100e-12
    comparator_delay: float = 1e-9


def vco_frequency(parameters, band, vtune):
    """VCO frequency (Hz) of one band; the gain is flat across the control range and zero outside it."""
    if not 0 <= band < len(parameters.band_frequency):
        raise ValueError(f"band {band} outside the bank")
    v = min(max(vtune, parameters.vtune_min), parameters.vtune_max)
    return parameters.band_frequency[band] + parameters.kvco * (v - parameters.vdd / 2)


def trim_shift(parameters, duty_code):
    """Delay of the trimmed rising edge; the falling edge moves by the opposite amount."""
    magnitude = duty_code & 0x7F
    shift = magnitude * parameters.trim_step / 2
    return shift if duty_code & 0x80 else -shift


class Plant:
    """Reference path, sampler, PFD, pump, filter, VCO and divider as one event-driven model.

    Times are in seconds, the feedback phase in fb cycles (integer at a rising edge), and
    controls are the logic's outputs held since the previous event.
    """

    def __init__(self, parameters=None):
        self.p = parameters or PlantParameters()
        p = self.p
        self.rng = np.random.default_rng(p.seed)
        self.t = 0.0
        self.v1 = p.vdd / 2
        self.v2 = p.vdd / 2
        self.phase = 0.0
        self.target = 0.0
        self.fb = 0
        self.running = False
        self.released = False
        self.wake_edges = 0
        self.up = 0
        self.dn = 0
        self.reference = True
        self.stop_time = math.inf
        self.first_missing_edge = None
        self.controls = dict(en=0, hold=1, preset=1, wake=0, band=8, duty=0, win_en=0, rel=1)
        self.outputs = dict(ref_clk=0, fb=0, early_r=0, early_f=0, inwin=0, dn_late=0, win_lo=0, win_hi=0)
        self.held = dict(r=(0, False), f=(0, False))
        self.fb_rises = 0
        self.errors = []
        self.inwin_run = 0
        self.releases = []
        self.release_codes = []
        self.release_errors = []
        self.release_held = []
        self.window_reads = []
        self.queue = []
        self.sequence = 0
        self.push(0.0, "ref_rise", 0)

    def push(self, time, kind, data=None):
        heapq.heappush(self.queue, (time, self.sequence, kind, data))
        self.sequence += 1

    @property
    def period(self):
        return 1 / self.p.ref_frequency

    # reference

    def stop_reference(self, time):
        """The reference stops at time; the clock stays at its last level."""
        self.stop_time = time
        kept = []
        missing = []
        for event in self.queue:
            if event[2] in ("ref_rise", "ref_fall", "compare", "pfd_ref", "retime") and event[0] >= time:
                if event[2] == "compare":
                    missing.append(event[0])
                elif event[2] == "ref_rise":
                    missing.append(event[0] + self.p.doubler_delay + trim_shift(self.p, self.controls["duty"]))
                continue
            kept.append(event)
        heapq.heapify(kept)
        self.queue = kept
        self.reference = False
        self.first_missing_edge = min(missing) if missing else None

    def start_reference(self, time):
        """The reference comes back with a rising edge at time, at an arbitrary phase to fb."""
        if self.reference or time < self.t:
            raise ValueError("the reference is running or the start is in the past")
        self.stop_time = math.inf
        self.reference = True
        # a clock stopped high falls first so that the start is a rising edge
        if self.outputs["ref_clk"]:
            self.push(max(self.t, time - (1 - self.p.ref_duty) * self.period), "ref_fall", None)
        self.push(time, "ref_rise", None)

    def drop_pulses(self, count):
        """Remove count reference pulses from the next rising edge on; the edges after keep their phase."""
        if count < 1 or not self.reference:
            raise ValueError("nothing to drop")
        rise = min(event[0] for event in self.queue if event[2] == "ref_rise")
        self.stop_reference(rise)
        self.start_reference(rise + count * self.period)
        return self.first_missing_edge

    def schedule_cycle(self, start):
        p = self.p
        shift = trim_shift(p, self.controls["duty"])
        rise = start + p.doubler_delay + shift
        fall = start + p.ref_duty * self.period + p.doubler_delay - shift
        events = [
            (start + p.ref_duty * self.period, "ref_fall", None),
            (rise, "compare", "r"),
            (rise + p.static_offset, "pfd_ref", rise),
            (fall - p.doubler_delay + p.clock_to_q, "retime", None),
            (fall, "compare", "f"),
            (fall + p.static_offset, "pfd_ref", fall),
            (start + self.period, "ref_rise", None),
        ]
        for time, kind, data in events:
            if time < self.stop_time:
                self.push(time, kind, data)

    # filter and oscillator

    def frequency(self, vtune=None):
        return vco_frequency(self.p, self.controls["band"], self.v2 if vtune is None else vtune)

    def pump_current(self):
        if self.controls["hold"] or self.controls["preset"]:
            return 0.0
        return self.p.icp * (self.up - self.dn)

    def integrate(self, dt):
        """Advance the filter and the feedback phase by dt with the controls held."""
        if dt <= 0:
            return
        p = self.p
        c = self.controls
        v2_start = self.v2
        if c["preset"]:
            target = p.vdd / 2
            self.v1 = target + (self.v1 - target) * math.exp(-dt / p.preset_tau)
            self.v2 = self.v1
            v2_mean = (v2_start + self.v2) / 2
        elif c["hold"]:
            self.v2 = self.v1
            v2_mean = self.v2
        else:
            current = self.pump_current()
            total = p.c1 + p.c2
            tau = p.r1 * p.c1 * p.c2 / total
            charge = p.c1 * self.v1 + p.c2 * self.v2
            u0 = self.v2 - self.v1
            u_end_value = current * tau / p.c2
            decay = math.exp(-dt / tau)
            u = u_end_value + (u0 - u_end_value) * decay
            charge_end = charge + current * dt
            area = (charge * dt + current * dt * dt / 2
                    + p.c1 * (u_end_value * dt + (u0 - u_end_value) * tau * (1 - decay))) / total
            self.v1 = (charge_end - p.c2 * u) / total
            self.v2 = self.v1 + u
            v2_mean = area / dt
            self.v1 = min(max(self.v1, 0.0), p.vdd)
            self.v2 = min(max(self.v2, 0.0), p.vdd)
        if self.running and self.released:
            self.phase += self.frequency(v2_mean) * dt / p.divider

    def next_fb_edge(self):
        if not (self.running and self.released):
            return math.inf, None
        rate = self.frequency() / self.p.divider
        return self.t + max(self.target - self.phase, 0.0) / rate, self.target

    # sampler

    def compare(self, side):
        p = self.p
        if self.running and self.released:
            period = p.divider / self.frequency()
            fraction = self.phase - math.floor(self.phase)
            level = 1 if self.phase >= 0 and fraction < 0.5 else 0
            offset = self.phase - round(self.phase) if self.phase >= -0.5 else self.phase
            error = -offset * period
        else:
            level = 0
            error = math.inf
        inside = abs(error) < p.window
        self.errors.append((self.t, side, error))
        self.inwin_run = self.inwin_run + 1 if inside else 0
        self.held[side] = (level, inside)

    def retime(self):
        """Sampler outputs on the falling trimmed reference edge: this cycle's rising comparison and
        the previous cycle's falling one, whose successor is loaded a doubler delay later."""
        (rise_level, rise_inside), (fall_level, fall_inside) = self.held["r"], self.held["f"]
        return {"early_r": rise_level, "early_f": fall_level, "inwin": int(rise_inside and fall_inside)}

    # events

    def next_time(self):
        fb_time, _ = self.next_fb_edge()
        queue_time = self.queue[0][0] if self.queue else math.inf
        return min(fb_time, queue_time)

    def apply_controls(self, controls):
        c = self.controls
        c.update(controls)
        changes = {}
        if not c["en"]:
            self.running = False
        elif not self.running:
            self.running = True
        if not c["wake"]:
            self.released = False
            self.wake_edges = 0
            self.up = self.dn = 0
        if not (self.running and self.released) and self.fb:
            self.fb = 0
            changes["fb"] = 0
        return changes

    def step(self, controls):
        """Advance to the next event with the given controls; returns the changed outputs."""
        changes = self.apply_controls(controls)
        fb_time, target = self.next_fb_edge()
        queue_time = self.queue[0][0] if self.queue else math.inf
        if fb_time == queue_time == math.inf:
            return changes
        if fb_time <= queue_time:
            self.integrate(fb_time - self.t)
            self.t = fb_time
            self.phase = target
            self.target = target + 0.5
            changes.update(self.fb_edge(target))
        else:
            time, _, kind, data = heapq.heappop(self.queue)
            self.integrate(time - self.t)
            self.t = time
            changes.update(self.event(kind, data))
        for name, value in changes.items():
            self.outputs[name] = value
        return changes

    def fb_edge(self, target):
        if target == math.floor(target):
            self.fb = 1
            self.fb_rises += 1
            self.dn = 1
            if self.up:
                self.up = self.dn = 0
            return {"fb": 1}
        self.fb = 0
        self.push(self.t + self.p.clock_to_q, "dn_late", self.dn)
        return {"fb": 0}

    def event(self, kind, data):
        c = self.controls
        if kind == "ref_rise":
            self.schedule_cycle(self.t)
            if c["win_en"]:
                self.push(self.t + self.p.comparator_delay, "window", None)
            return {"ref_clk": 1}
        if kind == "ref_fall":
            return {"ref_clk": 0}
        if kind == "retime":
            return self.retime()
        if kind == "compare":
            self.compare(data)
            # realign passes wake through two falling ref2x edges and releases on the next rising one
            if c["wake"] and not self.released:
                self.wake_edges += 1
                if self.wake_edges == 3:
                    self.release()
            return {}
        if kind == "pfd_ref":
            # the edge that releases the PFD is not compared
            if self.released and data > self.releases[-1]:
                self.up = 1
                if self.dn:
                    self.up = self.dn = 0
            return {}
        if kind == "dn_late":
            return {"dn_late": int(data)}
        if kind == "window":
            flags = {"win_lo": int(self.v2 < self.p.window_lo * self.p.vdd),
                     "win_hi": int(self.v2 > self.p.window_hi * self.p.vdd)}
            self.window_reads.append((self.t, flags["win_lo"], flags["win_hi"]))
            return flags
        raise ValueError(f"unknown event {kind}")

    def release(self):
        """Realign flop: dividers and PFD leave reset on this ref2x edge."""
        self.released = True
        self.up = self.dn = 0
        self.releases.append(self.t)
        self.inwin_run = 0
        # the first rising fb edge comes one fb period later, plus the realignment error
        p = self.p
        code = self.controls["rel"]
        error = p.release_error - (code - 1) * p.release_step + p.wake_offset
        if p.phase_spread:
            error += self.rng.uniform(-0.5, 0.5) * p.phase_spread
        self.release_codes.append(code)
        self.release_held.append(bool(self.controls["hold"] and not self.controls["preset"]))
        self.release_errors.append(error)
        rate = self.frequency() / p.divider
        self.phase = -1.0 - error * rate
        self.target = 0.0
