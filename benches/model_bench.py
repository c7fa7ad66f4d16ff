"""Block runs for the phase-domain model, the model's figures, and its comparison with loop runs."""

import argparse
import json
import os
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import pllbench as bench
import tones

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import loop, noise, sequence  # noqa: E402

FREF = 125e6
N = 32
F_OUT = 4.0e9
SPOT_OFFSETS = {"10k": 10e3, "100k": 100e3, "1m": 1e6, "10m": 10e6}
IN_BAND = 100e3
ICP_CODE = 2
KICKS = 20
KICK_CHARGE = 50e-15
KICK_WIDTH = 4e-12
KICK_SPACING = 3
ISF_STEP = 2.5e-12
VCO_STEP = 4e-12
FLOP_RELEASE = 0.2e-9
FLOP_RELEASE_END = FLOP_RELEASE + 50e-12
START_STEP = 10e-12
NOISE_PHASES = 8
# first comparison of the settling run with the behavioural oscillator
START_ERROR = 1.10e-9
SETTLE = 1.2e-6
TAIL_PAIRS = 8
STANDBY = 100e-6
COIL_SERIES = 2 * (1.51 + 0.5)
COIL_HENRY = 1.2e-9
WORKERS = int(os.environ.get("MODEL_WORKERS", "2"))

# switching stages in each edge path and the wire load of its output node
EDGE_PATHS = {
    "reference": {"stages": 6, "node": "ref_t", "farad": 10e-15},
    "doubler": {"stages": 5, "node": "ref2x", "farad": 10e-15},
    "pfd": {"stages": 4, "node": "up", "farad": 5e-15},
    "div2_cml": {"stages": 3, "node": "clk2g", "farad": 10e-15},
    "div16_tspc": {"stages": 3, "node": "fb", "farad": 15e-15},
}


LIMIT = threading.BoundedSemaphore(WORKERS)


def run_text(folder, text):
    """Run one deck in its own folder, at most WORKERS at once."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    with LIMIT:
        bench.run_deck(folder)
    return folder


def run(folder, text):
    return bench.read_raw(run_text(folder, text) / "run.raw")


# oscillator runs

VCO_DECK = """{title}
.include {header}
.include {netlist}

xvco outp outn vtune band0 band1 band2 band3 en ibias_vco vpreset vdd 0 vco
xcoil outp outn vdd 0 coil

* next stages: divider chain and output buffer
xdiv2 outp outn en en en ibias_cml0 q2p q2n vdd 0 div2_cml
xc2c q2p q2n en ibias_cml1 clk2g vdd 0 cml2cmos
xdiv16 clk2g rstb_div 0 0 fb vdd 0 div16_tspc
cw_clk2g clk2g 0 10f
cw_fb fb 0 15f
xbuf outp outn en ibias_cml2 clk_outp clk_outn vdd 0 cmlbuf
cbufp clk_outp 0 300f
cbufn clk_outn 0 300f
cwp outp 0 20f
cwn outn 0 20f

xbias bias_en ibias_cp ibias_vco ibias_cml0 ibias_cml1 ibias_cml2 vpreset vwin_lo vwin_hi vdd 0 bias
cpump ibias_cp 0 1f
vsup vdd 0 {{vdd}}
vbias bias_en 0 {{vdd}}
{enable}
* the divider's dynamic nodes float at rest, which leaves no operating point at slow and cold,
* so it is held in reset through the operating point as in the loop and released just after
vrstb rstb_div 0 pwl(0 0 {release:.3e} 0 {release_end:.3e} {{vdd}})
vctl vtune 0 {vtune}
{bands}
{extra}
.ic v(outp)={{vdd+0.05}} v(outn)={{vdd-0.05}}
.control
set num_threads=1
set filetype=binary
save {save}
tran {step} {stop} 0 {step}
write run.raw {save}
quit
.endc
.end
"""


def band_sources(band):
    return "\n".join(f"vband{i} band{i} 0 {{{(band >> i) & 1}*vdd}}" for i in range(4))


def vco_deck(env, title, band, vtune, stop, step, save, extra="", enable=None):
    return VCO_DECK.format(title=title, header=env["header"], netlist=env["netlist"], band=band,
                           vtune=vtune, bands=band_sources(band), extra=extra, step=f"{step:.3g}",
                           stop=f"{stop:.4g}", save=" ".join(save), release=FLOP_RELEASE,
                           release_end=FLOP_RELEASE_END, enable=enable or "ven en 0 {vdd}")


def vco_frequency(env, folder, band, vtune):
    data = run(folder, vco_deck(env, f"vco band {band}", band, f"{vtune:.5f}", bench.T_STOP,
                                      VCO_STEP, ["v(outp)", "v(outn)"]))
    return bench.oscillation_frequency(data["time"], data["v(outp)"] - data["v(outn)"], bench.T_MEASURE)


def kick_times(period, start):
    """Kicks a whole number of cycles apart plus a fraction, so their phases sweep one cycle."""
    spacing = (KICK_SPACING + 1 / KICKS) * period
    return start + np.arange(KICKS) * spacing


def kick_source(times):
    points = ["0 0"]
    level = KICK_CHARGE / KICK_WIDTH
    for t in times:
        points += [f"{t:.6e} 0", f"{t + 1e-12:.6e} {level:.6e}", f"{t + KICK_WIDTH - 1e-12:.6e} {level:.6e}",
                   f"{t + KICK_WIDTH:.6e} 0"]
    # current from outn to outp puts the charge on outp
    return "ikick outn outp pwl(" + " ".join(points) + ")"


def sensitivity(t, diff, times, period):
    """Phase shift per injected charge at each kick, with the kick's phase after the rising crossing.

    Crossing times are compared with a straight line fitted on each side of a kick, so a
    steady frequency offset of the integration cancels.
    """
    rising = bench.crossings(t, diff, 0.0, "rise")
    falling = bench.crossings(t, diff, 0.0, "fall")
    edges = np.sort(np.concatenate([rising, falling]))
    phases, shifts = [], []
    for kick in times:
        before = edges[(edges < kick) & (edges > kick - 2.5 * period)]
        after = edges[(edges > kick + period) & (edges < kick + KICK_SPACING * period)]
        if before.size < 3 or after.size < 3:
            raise bench.MeasureError(f"too few crossings around the kick at {kick:.3e} s")
        index_before = np.round((before - before[0]) / (period / 2))
        index_after = np.round((after - before[0]) / (period / 2))
        line_before = np.polyfit(index_before, before, 1)
        line_after = np.polyfit(index_after, after, 1)
        middle = (kick - before[0]) / (period / 2)
        delay = np.polyval(line_after, middle) - np.polyval(line_before, middle)
        shifts.append(-2 * np.pi * delay / period / KICK_CHARGE)
        last = rising[rising <= kick][-1]
        phases.append(2 * np.pi * ((kick + KICK_WIDTH / 2 - last) / period % 1.0))
    return np.array(phases), np.array(shifts)


def fourier_fit(phases, values, harmonics=4):
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phases), np.sin(k * phases)]
    coeff, *_ = np.linalg.lstsq(np.array(columns).T, values, rcond=None)

    def at(theta):
        theta = np.asarray(theta, dtype=float)
        result = coeff[0] * np.ones_like(theta)
        for k in range(1, harmonics + 1):
            result = result + coeff[2 * k - 1] * np.cos(k * theta) + coeff[2 * k] * np.sin(k * theta)
        return result
    return at


def slew(t, v, level, edge):
    """Slope at each crossing of level, V/s, from the two samples around it."""
    above = v > level
    index = np.nonzero(~above[:-1] & above[1:])[0] if edge == "rise" else np.nonzero(above[:-1] & ~above[1:])[0]
    if index.size == 0:
        raise bench.MeasureError("no crossing to take a slew from")
    return np.abs((v[index + 1] - v[index]) / (t[index + 1] - t[index]))


NOISE_DECK = """vco noise at the cycle's bias points
.include {header}
.include {netlist}
.param vp=1.2 vn=1.2
* the coil is left out because it shorts the forced tank at dc; its loss is added in the model
xvco outp outn vtune band0 band1 band2 band3 en ibias_vco vpreset vdd 0 vco
xbias en ibias_cp ibias_vco ibias_cml0 ibias_cml1 ibias_cml2 vpreset vwin_lo vwin_hi vdd 0 bias
rcml0 ibias_cml0 0 1k
rcml1 ibias_cml1 0 1k
rcml2 ibias_cml2 0 1k
cpump ibias_cp 0 1f
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
vctl vtune 0 {vtune:.5f} ac 1
{bands}
vfp fp 0 {{vp}}
vfn fn 0 {{vn}}
vsp fp outp 0
vsn fn outn 0
hp xp 0 vsp 1
hn xn 0 vsn 1
.control
set num_threads=1
{sweeps}
quit
.endc
.end
"""


def noise_deck(env, band, vtune, points):
    sweeps = []
    for k, (vp, vn) in enumerate(points):
        sweeps += [f"alterparam vp = {vp:.5f}", f"alterparam vn = {vn:.5f}", "reset",
                   "noise v(xp,xn) vctl dec 10 1k 20g", "setplot noise1" if k == 0 else f"setplot noise{2 * k + 1}",
                   f"wrdata phase{k}.txt onoise_spectrum", "setplot const"]
    return NOISE_DECK.format(header=env["header"], netlist=env["netlist"], vtune=vtune,
                             bands=band_sources(band), sweeps="\n".join(sweeps))


def read_spectrum(path):
    path = Path(path)
    if not path.exists():
        raise bench.BenchError(f"no noise spectrum in {path.parent}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] < 2 or not np.all(np.isfinite(data[:, 1])):
        raise bench.BenchError(f"noise spectrum {path} is garbled")
    return data[:, 0], data[:, 1] ** 2


LOAD_DECK = """vtune load
.include {header}
.include {netlist}
xvco outp outn vtune band0 band1 band2 band3 en ibias_vco vpreset vdd 0 vco
xcoil outp outn vdd 0 coil
xbias en ibias_cp ibias_vco ibias_cml0 ibias_cml1 ibias_cml2 vpreset vwin_lo vwin_hi vdd 0 bias
rcml0 ibias_cml0 0 1k
rcml1 ibias_cml1 0 1k
rcml2 ibias_cml2 0 1k
cpump ibias_cp 0 1f
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
vctl vtune 0 {vtune:.5f} ac 1
{bands}
.control
set num_threads=1
ac lin 1 2meg 2meg
let cload = imag(-i(vctl)) / (2 * pi * 2e6)
echo "cload = $&cload"
quit
.endc
.end
"""


# pump runs

PUMP_DECK = """pump current and reset pulse at vc = vdd/2
.include {header}
.include {netlist}
.param toff=0
vdd vdd 0 {{vdd}}
xbias bias_en ibias_cp ibias_vco ibias_cml0 ibias_cml1 ibias_cml2 vpreset vwin_lo vwin_hi vdd 0 bias
vbias bias_en 0 {{vdd}}
rcml0 ibias_cml0 0 1k
rcml1 ibias_cml1 0 1k
rcml2 ibias_cml2 0 1k
rvco ibias_vco 0 1k
vref refs 0 pulse(0 {{vdd}} 2n 50p 50p 3.95n 8n)
vfb fbs 0 pulse(0 {{vdd}} {{2n+toff}} 50p 50p 3.95n 8n)
rref refs ref2x 100
rfb fbs fb 100
vrst rstb 0 pwl(0 0 1.4n 0 1.45n {{vdd}})
vicp0 icp0 0 0
vicp1 icp1 0 {{vdd}}
vhold hold 0 0
vcap vcap 0 {{vdd/2}}
vvc vc 0 {{vdd/2}}
xpfd ref2x fb rstb up upb dn dnb vdd 0 pfd
xcp up upb dn dnb icp0 icp1 ibias_cp vc vcap hold vdd 0 cp
.control
set num_threads=1
alterparam toff = {offset}
reset
tran 2p 34n 0 5p
meas tran qplus integ i(vvc) from=17n to=33n
meas tran dn_rise when v(dn)={vmid} rise=4
meas tran dn_fall when v(dn)={vmid} fall=4
let pulse = dn_fall - dn_rise
set pulse = $&pulse
set qplus = $&qplus
alterparam toff = -{offset}
reset
tran 2p 34n 0 5p
meas tran qminus integ i(vvc) from=17n to=33n
let icp = ($qplus - qminus) / 2 / (2 * {offset})
echo "icp = $&icp"
echo "reset_pulse = $pulse"
quit
.endc
.end
"""

PUMP_NOISE_DECK = """pump noise with both sources on
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
xbias bias_en ibias_cp ibias_vco ibias_cml0 ibias_cml1 ibias_cml2 vpreset vwin_lo vwin_hi vdd 0 bias
vbias bias_en 0 {{vdd}}
rcml0 ibias_cml0 0 1k
rcml1 ibias_cml1 0 1k
rcml2 ibias_cml2 0 1k
rvco ibias_vco 0 1k
vup up 0 {{vdd}}
vupb upb 0 0
vdn dn 0 {{vdd}}
vdnb dnb 0 0
vicp0 icp0 0 0
vicp1 icp1 0 {{vdd}}
vhold hold 0 0
vcap vcap 0 {{vdd/2}} ac 1
vvc vcf 0 {{vdd/2}}
vsense vcf vc 0
hout x 0 vsense 1
xcp up upb dn dnb icp0 icp1 ibias_cp vc vcap hold vdd 0 cp
.control
set num_threads=1
noise v(x) vcap dec 10 1k 1g
setplot noise1
wrdata pump.txt onoise_spectrum
quit
.endc
.end
"""


def echoed(folder, name):
    for line in (Path(folder) / "run.log").read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                raise bench.BenchError(f"{name} = {words[2]} in {folder} is not a number") from None
    raise bench.BenchError(f"{name} was not printed in {folder}")


# reference path edges

EDGE_DECK = """reference path, doubler and detector edges
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vref refsrc 0 pulse(0 {{vdd}} 2n 100p 100p 7.9n 16n)
rref refsrc ref_in 50
{duty}
xref ref_in duty0 duty1 duty2 duty3 duty4 duty5 duty6 duty7 ref_t ref_clk vdd 0 refbuf_trim
cref_clk ref_clk 0 20f
xdbl ref_t ref2x vdd 0 doubler
cw_ref2x ref2x 0 10f
vfb fbs 0 pulse(0 {{vdd}} 4n 50p 50p 3.95n 8n)
rfb fbs fb 200
cw_fb fb 0 15f
* the detector's flops are held in reset through the operating point, as for the divider
vrst rstb 0 pwl(0 0 {release:.3e} 0 {release_end:.3e} {{vdd}})
xpfd ref2x fb rstb up upb dn dnb vdd 0 pfd
cw_up up 0 20f
cw_dn dn 0 20f
.control
set num_threads=1
set filetype=binary
save v(ref_t) v(ref2x) v(up) v(dn)
tran 2p 28n 0 5p
write run.raw v(ref_t) v(ref2x) v(up) v(dn)
quit
.endc
.end
"""


# standby droop

STANDBY_DECK = """filter droop in standby
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
xbias bias_en ibias_cp ibias_vco ibias_cml0 ibias_cml1 ibias_cml2 vpreset vwin_lo vwin_hi vdd 0 bias
vbias bias_en 0 {{vdd}}
rcml0 ibias_cml0 0 1k
rcml1 ibias_cml1 0 1k
rcml2 ibias_cml2 0 1k
rvco ibias_vco 0 1k
* the pfd is held in reset, so up and dn are low
vup up 0 0
vupb upb 0 {{vdd}}
vdn dn 0 0
vdnb dnb 0 {{vdd}}
vicp0 icp0 0 0
vicp1 icp1 0 {{vdd}}
vhold hold 0 {{vdd}}
vpre preset 0 0
xcp up upb dn dnb icp0 icp1 ibias_cp vc vcap hold vdd 0 cp
xlpf vc vtune vcap hold preset vpreset vdd 0 lpf
* varactor gate leakage on vtune is left with the vco, which is off in standby
cvar vtune 0 0.8p
.ic v(vc)={vlock:.5f} v(vcap)={vlock:.5f} v(vtune)={vlock:.5f}
.control
set num_threads=1
set filetype=binary
save v(vcap) v(vc) v(vtune)
tran 10n {stop} 0 50n
write run.raw v(vcap) v(vc) v(vtune)
quit
.endc
.end
"""


# loop filter as built

LPF_FREQUENCY = 10e3
LPF_WINDOW = (sequence.WINDOW[0], 0.5, sequence.WINDOW[1])

LPF_DECK = """loop filter admittances with the hold switch on
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vhold hold 0 0
vpre preset 0 0
{cells}
.control
set num_threads=1
ac lin 1 {frequency:.6g} {frequency:.6g}
{echoes}
quit
.endc
.end
"""

# each copy of the filter is driven at one port with the other two held, all at one bias;
# vpreset is tied to vcap so the open preset switch carries nothing
LPF_CELL = """x{name} vc_{name} vt_{name} vcap_{name} hold preset vcap_{name} vdd 0 lpf
vc_{name} vc_{name} 0 {bias:.5f}{ac_vc}
vt_{name} vt_{name} 0 {bias:.5f}{ac_vt}
vcap_{name} vcap_{name} 0 {bias:.5f}{ac_vcap}"""


def lpf_deck(env, vlock, window):
    cells, echoes = [], []

    def cell(name, bias, port):
        drive = {f"ac_{key}": " ac 1" if key == port else "" for key in ("vc", "vt", "vcap")}
        cells.append(LPF_CELL.format(name=name, bias=bias, **drive))

    def echo(name, expression):
        echoes.extend([f"let {name} = {expression}", f'echo "{name} = $&{name}"'])

    cell("cap", vlock, "vcap")
    cell("node", vlock, "vc")
    cell("tune", vlock, "vt")
    for k, bias in enumerate(window):
        cell(f"cap{k}", bias, "vcap")
    for name in ["cap"] + [f"cap{k}" for k in range(len(window))]:
        echo(f"{name}_re", f"real(-i(vcap_{name}))")
        echo(f"{name}_im", f"imag(-i(vcap_{name}))")
        echo(f"{name}_tap", f"real(v(x{name}.r1c1))")
    echo("node_im", "imag(-i(vc_node))")
    echo("tune_re", "real(-i(vt_tune))")
    echo("tune_im", "imag(-i(vt_tune))")
    return LPF_DECK.format(header=env["header"], netlist=env["netlist"], cells="\n".join(cells),
                           frequency=LPF_FREQUENCY, echoes="\n".join(echoes))


def filter_values(folder, points=len(LPF_WINDOW), frequency=LPF_FREQUENCY):
    """R1 with its hold switch, R3 and the capacitors from the admittances of the lpf run.

    Driven at vcap with vc held, the filter shows C1 and R1 in parallel, and the switch's
    share of R1 is one less the r1c1 tap of the drive.  C2 is read from vc and R3 and C3 from
    vtune, each with the other ports held.  Wire capacitance counts with its node.
    """
    omega = 2 * np.pi * frequency
    names = ["node_im", "tune_re", "tune_im"]
    for name in ["cap"] + [f"cap{k}" for k in range(points)]:
        names += [f"{name}_re", f"{name}_im", f"{name}_tap"]
    read = {name: echoed(folder, name) for name in names}
    bad = [name for name, value in read.items() if not np.isfinite(value)]
    if bad:
        raise bench.BenchError(f"{', '.join(bad)} of the lpf run in {folder} is not finite")
    negative = [name for name in names if not name.endswith("_tap") and read[name] <= 0]
    if negative:
        raise bench.BenchError(f"{', '.join(negative)} of the lpf run in {folder} is not positive")
    taps = [read[name] for name in names if name.endswith("_tap")]
    if not all(0 < tap < 1 for tap in taps):
        raise bench.BenchError(f"an r1c1 tap of the lpf run in {folder} lies outside 0 to 1")

    r1 = 1 / read["cap_re"]
    shares = [1 - read[f"cap{k}_tap"] for k in range(points)]
    return {
        "r1": r1,
        "r1_switch": r1 * (1 - read["cap_tap"]),
        "c1": read["cap_im"] / omega,
        "c2": read["node_im"] / omega,
        "r3": 1 / read["tune_re"],
        "c3": read["tune_im"] / omega,
        "switch_share_max": max(shares),
    }


# the block runs

CURVE_POINTS = 5


def window_points(vdd):
    """Control voltages across the vtune window, mid-range among them."""
    low, high = (edge * vdd for edge in sequence.WINDOW)
    return np.linspace(low, high, CURVE_POINTS)


def local_gain(points, freqs, v, span=0.02):
    """Slope over v +- span of the parabola through the three points nearest v."""
    points = np.asarray(points, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if points.ndim != 1 or points.shape != freqs.shape or points.size < 3:
        raise ValueError("need three or more points with a frequency each")
    nearest = np.sort(np.argsort(np.abs(points - v), kind="stable")[:3])
    return bench.kvco(points[nearest], freqs[nearest], v - span, v + span)


class Corner:
    """Everything the model takes from the corner's block runs."""

    def __init__(self, env, workdir):
        self.env = env
        self.vdd = env["vdd"]
        self.workdir = Path(workdir)
        self.frequencies = {}
        self.curves = {}

    def frequency(self, band, vtune):
        key = (band, round(vtune, 4))
        if key not in self.frequencies:
            folder = self.workdir / f"vco_b{band:02d}_{vtune:.4f}"
            self.frequencies[key] = vco_frequency(self.env, folder, band, vtune)
        return self.frequencies[key]

    def curve(self, band):
        """CURVE_POINTS points across the vtune window and the lock voltage of a band, None where
        4.0 GHz lies outside the window."""
        if band not in self.curves:
            points = tuple(window_points(self.vdd))
            with ThreadPoolExecutor(max_workers=WORKERS) as pool:
                freqs = list(pool.map(lambda v: self.frequency(band, v), points))
            self.curves[band] = (points, freqs, bench.lock_voltage(points, freqs, F_OUT))
        return self.curves[band]

    def oscillator(self):
        """Band search on the measured bands, then the lock point, its gain and the window's lowest
        and highest gain. A band whose 4.0 GHz lies outside the window is stepped toward it, as the
        window check does."""
        mid = self.vdd / 2
        self.band, self.trials = sequence.band_search(lambda band: self.frequency(band, mid))
        points, freqs, vlock = self.curve(self.band)
        step = 0
        while vlock is None and step < sequence.built_waits().resteps:
            toward = 1 if max(freqs) < F_OUT else -1
            if not 0 <= self.band + toward <= 15:
                break
            self.band += toward
            points, freqs, vlock = self.curve(self.band)
            step += 1
        if vlock is None:
            raise bench.BenchError(f"band {self.band} does not reach 4.0 GHz inside the vtune window")
        self.vlock = vlock
        self.kvco = local_gain(points, freqs, vlock)
        # each parabola holds between two points, so the window is read finely and at the lock point
        slopes = [local_gain(points, freqs, v) for v in np.linspace(points[0], points[-1], 4 * CURVE_POINTS - 3)]
        self.kvco_low = min(slopes + [self.kvco])
        self.kvco_high = max(slopes + [self.kvco])

    def pump(self):
        offset = 0.5e-9
        folder = run_text(self.workdir / "pump", PUMP_DECK.format(header=self.env["header"], netlist=self.env["netlist"],
                                                                 vdd=self.vdd, vmid=self.vdd / 2, offset=offset))
        self.icp = echoed(folder, "icp")
        self.reset_pulse = echoed(folder, "reset_pulse")
        if not (50e-6 < self.icp < 5e-3) or not (0 < self.reset_pulse < 2e-9):
            raise bench.BenchError(f"pump run gave {self.icp} A and a {self.reset_pulse} s reset pulse")

    def pump_noise(self):
        folder = run_text(self.workdir / "pump_noise", PUMP_NOISE_DECK.format(header=self.env["header"],
                                                                            netlist=self.env["netlist"], vdd=self.vdd))
        self.pump_f, self.pump_density = read_spectrum(folder / "pump.txt")

    def edges(self):
        duty = "\n".join(f"vduty{i} duty{i} 0 0" for i in range(8))
        data = run(self.workdir / "edges", EDGE_DECK.format(header=self.env["header"], netlist=self.env["netlist"],
                                                            duty=duty, release=FLOP_RELEASE,
                                                            release_end=FLOP_RELEASE_END))
        t = data["time"]
        keep = t > 10e-9
        self.slews = {}
        for node in ("ref_t", "ref2x", "up"):
            v = data[f"v({node})"][keep]
            self.slews[node] = float(np.median(slew(t[keep], v, self.vdd / 2, "rise")))

    def kicks(self):
        """Impulse sensitivity from kicks on the lock point, and the waveform of one clean cycle."""
        period = 1 / F_OUT
        start = 3.5e-9
        times = kick_times(period, start)
        stop = times[-1] + (KICK_SPACING + 1) * period
        save = ["v(outp)", "v(outn)", "v(clk2g)", "v(fb)"]
        data = run(self.workdir / "isf", vco_deck(self.env, "impulse sensitivity", self.band,
                                                        f"{self.vlock:.5f}", stop, ISF_STEP, save,
                                                        extra=kick_source(times)))
        t = data["time"]
        diff = data["v(outp)"] - data["v(outn)"]
        clean = bench.crossings(t, diff, 0.0, "rise")
        clean = clean[(clean > 2e-9) & (clean < start)]
        period = float(np.mean(np.diff(clean)))
        self.isf_phases, self.isf = sensitivity(t, diff, times, period)

        # one cycle before the first kick
        rising = bench.crossings(t, diff, 0.0, "rise")
        first = rising[(rising > start - 2 * period) & (rising < start - period)][0]
        theta = 2 * np.pi * (np.arange(NOISE_PHASES) + 0.5) / NOISE_PHASES
        at = first + theta / (2 * np.pi) * period
        self.bias_points = list(zip(np.interp(at, t, data["v(outp)"]), np.interp(at, t, data["v(outn)"])))
        self.noise_phases = theta
        self.amplitude = float(np.max(np.abs(diff[(t > first) & (t < first + period)])))
        clk = data["v(clk2g)"][t > 2e-9]
        self.slews["clk2g"] = float(np.median(slew(t[t > 2e-9], clk, self.vdd / 2, "rise")))
        fb = data["v(fb)"][t > 2e-9]
        self.slews["fb"] = float(np.median(slew(t[t > 2e-9], fb, self.vdd / 2, "rise")))

    def load(self):
        """Small-signal vtune load at the lock voltage with the tank at rest, at 2 MHz."""
        folder = run_text(self.workdir / "load", LOAD_DECK.format(header=self.env["header"], netlist=self.env["netlist"],
                                                                 vtune=self.vlock, bands=band_sources(self.band)))
        self.cload = echoed(folder, "cload")
        if not 0 < self.cload < 20e-12:
            raise bench.BenchError(f"vtune load of {self.cload:.3e} F is not plausible")

    def start(self):
        """VCO start from en with the bias running, to 90 % of its settled amplitude."""
        stop, rise = 150e-9, 1e-9
        # a kick of sqrt(kT C) on the tank stands in for the thermal noise that starts it
        seed = np.sqrt(noise.BOLTZMANN * (self.temp + 273.15) * 1.3e-12)
        extra = (f"ikick outn outp pwl(0 0 {rise + 0.1e-9:.3e} 0 {rise + 0.101e-9:.3e} {seed / 4e-12:.4e} "
                 f"{rise + 0.104e-9:.3e} {seed / 4e-12:.4e} {rise + 0.105e-9:.3e} 0)\n.ic v(outp)={{vdd}} v(outn)={{vdd}}")
        text = vco_deck(self.env, "vco start", self.band, f"{self.vlock:.5f}", stop, START_STEP,
                        ["v(outp)", "v(outn)"], extra=extra,
                        enable=f"ven en 0 pwl(0 0 {rise:.3e} 0 {rise + 50e-12:.3e} {{vdd}})")
        text = text.replace(".ic v(outp)={vdd+0.05} v(outn)={vdd-0.05}\n", "")
        data = run(self.workdir / "start", text)
        t = data["time"]
        diff = np.abs(data["v(outp)"] - data["v(outn)"])
        settled = np.max(diff[t > stop - 5e-9])
        if settled < 0.1:
            raise bench.BenchError("the vco did not start")
        self.vco_start = float(t[np.nonzero(diff > 0.9 * settled)[0][0]] - rise)

    def vco_noise(self):
        folder = run_text(self.workdir / "vco_noise", noise_deck(self.env, self.band, self.vlock, self.bias_points))
        spectra = [read_spectrum(folder / f"phase{k}.txt") for k in range(NOISE_PHASES)]
        self.vco_f = spectra[0][0]
        # the sensed difference is twice the differential current
        self.vco_density = np.array([density / 4 for _, density in spectra])

    def trim(self):
        """Trimmed duty code of the reference path, by the logic's search on the transistor path."""
        self.duty_code, _ = bench.trim_code(self.env, self.workdir.parent / "trim")

    def lpf(self):
        """The filter's values at the lock voltage, and the switch's largest share over the window."""
        window = [edge * self.vdd for edge in LPF_WINDOW]
        folder = run_text(self.workdir / "lpf", lpf_deck(self.env, self.vlock, window))
        self.filter = filter_values(folder)

    def standby(self):
        data = run(self.workdir / "standby", STANDBY_DECK.format(header=self.env["header"],
                                                                       netlist=self.env["netlist"],
                                                                       vdd=self.vdd, vlock=self.vlock,
                                                                       stop=f"{STANDBY:.3e}"))
        t = data["time"]
        if t[-1] < 0.999 * STANDBY:
            raise bench.BenchError("standby run stopped early")
        self.droop = float(data["v(vcap)"][0] - data["v(vcap)"][-1])
        self.droop_vtune = float(data["v(vtune)"][0] - data["v(vtune)"][-1])


def measure(env, workdir):
    """Block runs of the corner, two at a time."""
    corner = Corner(env, workdir)
    corner.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))

    def side():
        corner.pump()
        corner.pump_noise()
        corner.edges()

    def after():
        corner.load()
        corner.kicks()
        corner.vco_noise()
        corner.standby()

    for group in ((corner.oscillator, side), (after, corner.start, corner.lpf)):
        with ThreadPoolExecutor(max_workers=3) as pool:
            jobs = [pool.submit(job) for job in group]
            for job in jobs:
                job.result()
    return corner


# the model on the measured corner

def filter_of(corner, cload=None):
    """The corner's filter as measured at its lock voltage, with the vtune load."""
    if not hasattr(corner, "filter"):
        corner.lpf()
    values = {name: corner.filter[name] for name in ("r1", "c1", "c2", "r3", "c3")}
    return {**values, "cload": corner.cload if cload is None else cload}


def edge_sigma(corner, name):
    path = EDGE_PATHS[name]
    kt = noise.BOLTZMANN * (corner.temp + 273.15)
    return np.sqrt(path["stages"] * 2 * kt / path["farad"]) / corner.slews[path["node"]]


def noise_sources(corner, f, fref, doubled=True):
    """Densities of every source on the grid f for a comparison rate fref."""
    kt = noise.BOLTZMANN * (corner.temp + 273.15)
    timing = {name: noise.sampled_timing(edge_sigma(corner, name), fref) * np.ones_like(f)
              for name in EDGE_PATHS if doubled or name != "doubler"}
    # the pump is on for the reset pulse alone: white noise scales with that share of the
    # period, slow noise with its square because it is sampled in every pulse alike
    on_time = corner.reset_pulse * fref
    band = (corner.pump_f >= 1e6) & (corner.pump_f <= 100e6)
    pump_white = float(np.min(corner.pump_density[band]))
    pump_all = np.exp(np.interp(np.log(f), np.log(corner.pump_f), np.log(corner.pump_density)))
    pump = pump_white * on_time + np.clip(pump_all - pump_white, 0, None) * on_time ** 2

    # vco: thermal part at the top of the noise sweep, flicker as the excess below it
    sense = fourier_fit(corner.isf_phases, corner.isf)(corner.noise_phases)
    coil = 4 * kt * COIL_SERIES / (2 * np.pi * F_OUT * COIL_HENRY) ** 2
    top = corner.vco_f > 0.5 * F_OUT
    white = np.array([np.mean(d[top]) for d in corner.vco_density]) + coil

    def flicker(x):
        return np.array([np.interp(np.log(x), np.log(corner.vco_f), d) for d in corner.vco_density]) + coil - white

    filt = filter_of(corner)
    sources = {f"timing_{name}": ("timing", density) for name, density in timing.items()}
    sources.update({
        "pump": ("pump", pump),
        "r1": ("r1", noise.thermal(filt["r1"], corner.temp + 273.15) * np.ones_like(f)),
        "r3": ("r3", noise.thermal(filt["r3"], corner.temp + 273.15) * np.ones_like(f)),
        "vco": ("vco", noise.vco_phase_noise(f, sense, white, flicker)),
    })
    return sources


def phase_noise(corner, fref=FREF, n=N, doubled=True):
    f = np.logspace(3, np.log10(min(fref / 2, 60e6)), 300)
    sources = noise_sources(corner, f, fref, doubled)
    return f, noise.output_noise(f, corner.icp, corner.kvco, n, fref, filter_of(corner), F_OUT, sources)


def doubler_gain(corner, at=100e3):
    def in_band(fref, n, doubled):
        f, parts = phase_noise(corner, fref, n, doubled)
        total = sum(parts.values())
        return np.exp(np.interp(np.log(at), np.log(f), np.log(total)))
    return 10 * np.log10(in_band(FREF / 2, 2 * N, False) / in_band(FREF, N, True))


def note(text):
    print(f"note: {text}")


def window_figures(icp, gains, filt):
    """Bandwidth and phase margin at the lowest and the highest VCO gain over the vtune window."""
    gains = np.asarray(gains, dtype=float)
    if gains.ndim != 1 or gains.size < 2 or not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise bench.MeasureError(f"window gains {gains} are not two or more positive values")
    out = {}
    for end, gain in (("low", gains.min()), ("high", gains.max())):
        out[f"bandwidth_window_{end}_mhz"] = loop.bandwidth(icp, gain, N, FREF, filt) / 1e6
        out[f"phase_margin_window_{end}_deg"] = loop.phase_margin(icp, gain, N, FREF, filt)
    return out


def figures(corner, waits=None):
    waits = waits or sequence.built_waits()
    filt = filter_of(corner)
    out = {}
    out["bandwidth_mhz"] = loop.bandwidth(corner.icp, corner.kvco, N, FREF, filt) / 1e6
    ends = window_figures(corner.icp, [corner.kvco_low, corner.kvco_high], filt)
    out["phase_margin_deg"] = min(loop.phase_margin(corner.icp, corner.kvco, N, FREF, filt),
                                  ends["phase_margin_window_low_deg"], ends["phase_margin_window_high_deg"])
    out.update(ends)
    f, parts = phase_noise(corner)
    total = sum(parts.values())
    out["jitter_fs"] = noise.jitter(f, total) * 1e15
    for name, density in parts.items():
        out[f"jitter_{name}_fs"] = noise.jitter(f, density) * 1e15
    out["doubler_gain_db"] = doubler_gain(corner)

    # spot noise and the in-band floor, read where every source but the vco is flat
    for label, at in SPOT_OFFSETS.items():
        out[f"phase_noise_{label}_dbc_hz"] = noise.spot(f, total, at)
    out["floor_normalised_dbc_hz"] = noise.normalised_floor(noise.spot(f, total, IN_BAND), N, FREF)

    mid = corner.vdd / 2
    total_time, band, steps = sequence.cold_lock(
        lambda b: corner.frequency(b, mid), lambda b: corner.curve(b)[2] if b in corner.curves else None,
        corner.vdd, corner.icp, corner.kvco, FREF, filt, mid, waits=waits)
    if not waits.release_calibration:
        note("the RTL declares no release calibration, so cold lock counts 0 us for it")
    out["cold_lock_us"] = total_time * 1e6
    for name, value in steps.items():
        out[f"cold_{name}_us"] = value * 1e6

    out["relock_wake_us"] = sequence.wake_to_comparison(FREF, waits) * 1e6
    out["vco_start_margin_ns"] = (waits.wake_wait / sequence.REF_CLOCK - corner.vco_start) * 1e9
    return out, (f, parts)


def relock_times(corner, late, early, waits=None):
    """Relock from the latest and the earliest first error (s, late positive), with the corner's
    pump current, lowest window gain, filter and standby droops."""
    waits = waits or sequence.built_waits()
    filt = filter_of(corner)
    out = {}
    for sign, error in (("late", late), ("early", early)):
        time = sequence.relock(error, corner.droop, corner.icp, corner.kvco_low, FREF, filt, waits,
                               held=corner.droop_vtune)
        out[f"relock_{sign}_us"] = time * 1e6
    out["relock_us"] = max(out["relock_late_us"], out["relock_early_us"])
    return out


def parameters(corner):
    names = {
        "band": ("band", 1), "lock_vtune_v": ("vlock", 1), "kvco_mhz_per_v": ("kvco", 1e-6),
        "kvco_window_low_mhz_per_v": ("kvco_low", 1e-6), "kvco_window_high_mhz_per_v": ("kvco_high", 1e-6),
        "vtune_load_pf": ("cload", 1e12), "icp_ua": ("icp", 1e6), "reset_pulse_ps": ("reset_pulse", 1e12),
        "vco_start_ns": ("vco_start", 1e9), "droop_mv": ("droop", 1e3), "droop_vtune_mv": ("droop_vtune", 1e3),
    }
    values = {name: getattr(corner, key) * scale for name, (key, scale) in names.items() if hasattr(corner, key)}
    if hasattr(corner, "isf"):
        values["isf_peak_rad_per_fc"] = float(np.max(np.abs(corner.isf))) * 1e-15
    if hasattr(corner, "filter"):
        filt = corner.filter
        values.update({
            "r1_ohm": filt["r1"], "r1_switch_ohm": filt["r1_switch"],
            "r1_switch_pct": filt["r1_switch"] / filt["r1"] * 100, "r1_switch_pct_max": filt["switch_share_max"] * 100,
            "r3_ohm": filt["r3"], "c1_pf": filt["c1"] * 1e12, "c2_pf": filt["c2"] * 1e12, "c3_pf": filt["c3"] * 1e12,
        })
    return values


# comparison with a loop run

def model_pairs(errors, paired, icp, kvco, filt, fref=FREF):
    """Pair means of the model and of the run over the run's paired comparisons.

    The model starts from the run's first error and settles to the run's own static offset,
    the mean of its last eight pair means, which the linear model does not hold.
    """
    errors = np.asarray(errors, dtype=float)
    paired = np.asarray(paired, dtype=float)
    if errors.size < 4 or paired.size < 16 or not np.all(np.isfinite(errors)):
        raise bench.MeasureError("too few comparisons to compare with the model")
    start = next((k for k in range(errors.size - paired.size + 1)
                  if np.array_equal(errors[k:k + paired.size], paired)), None)
    if start is None:
        raise bench.MeasureError("the paired errors are not a run of the comparisons")
    run = bench.pair_means(paired)
    offset = float(np.mean(run[-TAIL_PAIRS:]))
    model = offset + loop.comparisons(errors[0] - offset, errors.size, icp, kvco, N, fref, filt)
    return bench.pair_means(model[start:start + paired.size]), run


def step_error(errors, paired, icp, kvco, filt, fref=FREF):
    """rms difference of the model's and the run's pair means, as a share of the start error."""
    model, run = model_pairs(errors, paired, icp, kvco, filt, fref)
    return float(np.sqrt(np.mean((model - run) ** 2)) / abs(errors[0]) * 100)


def tail_error(errors, paired, icp, kvco, filt, fref=FREF):
    """Largest difference of the run's and the model's last pair means less its mean, s, and the
    model's drift over them.

    The mean difference is left out because it is the static offset: the run's last pair means
    are still moving on the slow pole, so their mean does not give it exactly.
    """
    model, run = model_pairs(errors, paired, icp, kvco, filt, fref)
    model = model[-TAIL_PAIRS:]
    difference = run[-TAIL_PAIRS:] - model
    return float(np.max(np.abs(difference - difference.mean()))), float(np.ptp(model))


def settled_tones(result, vdd):
    """Print the tone and pump ripple figures; a failed measurement leaves them unprinted, so
    their rows read as not measured."""
    try:
        report(tones.figures(result["data"], result["kvco"], vdd))
    except (bench.BenchError, bench.MeasureError) as error:
        print(f"tone measurement failed: {error}", file=sys.stderr)
    sys.stdout.flush()


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--mode", choices=("model", "settle", "loop"), default="model")
    parser.add_argument("--settle", type=float, default=SETTLE, help="loop run time after the first comparison, s")
    args = parser.parse_args()

    env = bench.corner()
    workdir = env["dir"] / "model"
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    if args.mode == "model":
        name = os.environ.get("SIGNOFF_CORNER")
        if not name:
            raise bench.BenchError("SIGNOFF_CORNER is not set; run through signoff")
        waits = sequence.built_waits()
        corner = measure(env, workdir)
    lock = None
    if args.mode != "model":
        # the trim search beside the pump run and the lock search, one ngspice run each at a time
        corner = Corner(env, workdir)
        bench.WORKERS = 1

        def pump_and_lock():
            corner.pump()
            search = bench.find_lock if args.mode == "loop" else bench.lock_curve
            return search(env, env["dir"], bench.LOOP_STEP)

        with ThreadPoolExecutor(max_workers=2) as pool:
            trimming = pool.submit(corner.trim)
            locking = pool.submit(pump_and_lock)
            trimming.result()
            lock = locking.result()
    else:
        corner.name = name
        report(parameters(corner))

    if args.mode == "model":
        out, (f, parts) = figures(corner, waits)
        report(out)
        with open(env["dir"] / "phase_noise.json", "w") as stream:
            json.dump({"f": f.tolist(), "parts": {k: v.tolist() for k, v in parts.items()},
                       "jitter_fs": out["jitter_fs"], "corner": os.environ.get("SIGNOFF_CORNER", "")}, stream)
    else:
        # the duty code is preset to its trimmed value, so the pair means carry no duty error
        code = corner.duty_code
        if args.mode == "settle":
            # the behavioural oscillator is the parabola through the lock search's runs, loaded
            # as the vco loads vtune there
            corner.band, vtunes, curve = lock
            corner.vlock = bench.lock_voltage(vtunes, curve, bench.VCO_TARGET)
            corner.load()
            model = {**bench.oscillator_fit(vtunes, curve, corner.vlock), "v0": corner.vlock, "cvar": corner.cload}
            corner.kvco = model["kvco"]
            report({**parameters(corner), "vco_f0_mhz": model["f0"] / 1e6,
                    "kvco_curve_mhz_per_v2": model["kcurve"] / 1e6})
            result = bench.loop_run(env, env["dir"], args.settle, start_error=START_ERROR, duty=code,
                                    behavioural=model)
            filt = filter_of(corner)
        else:
            # the vtune load at the lock point and the filter beside the loop run, which keeps a core of
            # its own; the loop runs at the band and vtune of the lock search
            corner.band, corner.vlock = lock[0], lock[1]

            def passives():
                corner.load()
                return filter_of(corner)

            with ThreadPoolExecutor(max_workers=1) as side:
                measured = side.submit(passives)
                result = bench.loop_run(env, env["dir"], args.settle, start_error=bench.LOOP_START_ERROR,
                                        duty=code, lock=lock)
        errors, paired = result["errors"], result["paired"]
        values = {
            "duty_code": code,
            "start_error_ps": errors[0] * 1e12,
            "final_error_ps": bench.final_error(paired) * 1e12,
            "drift_ps": bench.drift(paired) * 1e12,
            "comparisons": errors.size,
        }
        if args.mode == "loop":
            values["power_mw"] = result["power"] * 1e3
        report(values)
        sys.stdout.flush()
        settled_tones(result, env["vdd"])

        # the transistor figures stand on their own; a failed comparison leaves step_error_pct
        # unprinted, so its row reads as not measured
        try:
            if args.mode == "loop":
                filt = measured.result()
            tail, model_drift = tail_error(errors, paired, corner.icp, result["kvco"], filt)
            report({"step_error_pct": step_error(errors, paired, corner.icp, result["kvco"], filt),
                    "tail_error_ps": tail * 1e12, "model_drift_ps": model_drift * 1e12})
        except (bench.BenchError, bench.MeasureError, ValueError) as error:
            print(f"model comparison failed: {error}", file=sys.stderr)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, bench.MeasureError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
