#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# jitter.py  jitter estimate at 3.2 GHz from device noise
# ------------------------------------------------------------------------------------------------
"""The ring's impulse sensitivity, its devices' noise, its bias inputs' gains and noise, and the loop's
own sources, shaped by the sampled loop (model/noise.py) into jitter at 3.2 GHz.

    python3 benches/jitter.py --fits FITS --out RUN [--header H --netlist N]

benches/pll.py blocks calls estimate() at the slow corner on the same run's fits. Every figure is an
estimate from simulated sensitivities and device noise; ngspice has no periodic noise analysis.
"""
import argparse
import json
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import run_deck  # noqa: E402
from model import fits as modelfits  # noqa: E402
from model import noise  # noqa: E402
from model import ringfit  # noqa: E402
from model import zdomain  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F0 = 3.2e9
RATIO = 32
CODE = 8                    # the pump code of 3.2 GHz
LOCK_RANGE = (0.37, 0.87)
STAGES = ("p0", "n0", "p1", "n1", "p2", "n2")
RAILS = tuple(f"rail{k}" for k in range(5))
TOP_PORTS = ("vdda", "0", "vctrl", "b3", "b2", "b1", "b0", "vb_ring", "cpen", "outp", "outn")
RESISTORS = {"rppd", "rsil", "rhigh"}
FIVE_TERMINAL = {"npn13g2": "npn13g2_5t"}
WIRE_MAX = 100.0            # an ideal resistor up to this is a wire estimate, its ends one node

# kicks
KICKS = 20
HALF_KICKS = (4, 9, 14, 19)      # these carry half the charge, for the linearity check
KICK_Q = 1e-15
KICK_EDGE = 1e-12           # rise and fall of the kick's trapezoid, 1 ps flat between
KICK_START = 4e-9
KICK_SPACING = (4 + 1 / KICKS) / F0     # the kicks walk once round the cycle
KICK_SETTLE = 2.5 / F0
KICK_TAIL = 1.5e-9
BIAS_POINTS = 10

# bias inputs
STEP_RAIL = 0.02
STEP_TAIL = 0.003
STEP_VCTRL = 0.005

# loop's own sources
REFERENCE_DBC = -150.0      # the reference's stated floor at 100 MHz
DETECTOR_DIVIDER_DBC = -150.0

FREQ_POINTS = ("10k", "10meg")
RUN_THREADS = 40


def log(line):
    """One whole line at once: the estimate runs beside other reports of the same bench."""
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


def say(name, value, fmt="{:.4g}"):
    log(f"{name} = {fmt.format(value)}")


# ------------------------------------------------------------------------------------------------
# the ring's netlist
# ------------------------------------------------------------------------------------------------

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(word):
    found = re.match(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", word.lower())
    if not found:
        raise measure.MeasureError(f"not a number: {word!r}")
    return float(found.group(1)) * SUFFIX.get(found.group(2) or "", 1.0)


class Element:
    """One statement of a subcircuit: its name, nodes, model (X lines) or value, and parameters."""

    def __init__(self, statement):
        self.statement = statement
        words = re.sub(r"\s*=\s*", "=", statement).split()
        self.name = words[0]
        self.params = [w for w in words[1:] if "=" in w]
        plain = [w for w in words[1:] if "=" not in w]
        self.kind = self.name[0]
        if self.kind == "x":
            self.model, self.nodes, self.value = plain[-1], plain[:-1], None
        elif self.kind in "rc" and len(plain) >= 3:
            self.model, self.nodes, self.value = None, plain[:2], spice_number(plain[2])
        else:
            self.model, self.nodes, self.value = None, [], None

    def param(self, key):
        return next((w.split("=", 1)[1] for w in self.params if w.split("=", 1)[0] == key), None)

    def is_mos(self):
        return self.kind == "x" and bool(self.model) and self.model.endswith(("nmos", "pmos"))

    def is_resistor(self):
        return self.kind == "x" and self.model in RESISTORS

    def line(self, nodes=None, model=None):
        nodes = self.nodes if nodes is None else nodes
        return " ".join([self.name] + list(nodes) + [model or self.model] + self.params)


def ring_cell(netlist_text, cell="ring"):
    """(ports, elements) of the subcircuit `cell` in a netlist's text."""
    ports, elements, inside = None, [], False
    for statement in run_deck.statements(netlist_text):
        words = statement.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
        elif words[0] == ".ends" and inside:
            return ports, elements
        elif inside:
            elements.append(Element(statement))
    raise measure.MeasureError(f"the netlist holds no complete subcircuit {cell}")


class Ring:
    """The ring's noisy devices, found by model and connection, and its probe copy."""

    def __init__(self, ports, elements):
        if len(ports) != len(TOP_PORTS):
            raise measure.MeasureError(f"the ring has {len(ports)} ports, the benches connect {len(TOP_PORTS)}")
        self.ports, self.elements = ports, elements
        self.alias = {s: s for s in STAGES}
        for e in elements:
            if e.kind == "r" and e.value is not None and e.value <= WIRE_MAX:
                a, b = e.nodes
                if a in STAGES:
                    self.alias.setdefault(b, a)
                elif b in STAGES:
                    self.alias.setdefault(a, b)
        npn = [e for e in elements if e.kind == "x" and e.model in run_deck.THERMAL]
        self.thermal = npn
        self.pairs = {}
        for e in npn:
            if self.alias.get(e.nodes[0]) in STAGES:
                self.pairs.setdefault(e.nodes[2], []).append(e)
        if len(self.pairs) != 3 or any(len(pair) != 2 for pair in self.pairs.values()):
            raise measure.MeasureError(f"the ring's netlist shows {len(self.pairs)} npn pairs on the stage nodes, not 3")
        paired = {e.name for pair in self.pairs.values() for e in pair}
        self.bases = [e for e in npn if e.name not in paired and self.alias.get(e.nodes[1]) in STAGES]
        self.tails = [e for e in elements if e.is_mos() and e.nodes[0] in self.pairs]
        if len(self.tails) < 3 or {e.nodes[0] for e in self.tails} != set(self.pairs):
            raise measure.MeasureError("the ring's netlist shows no tail under every pair")
        gates = {e.nodes[1] for e in self.tails}
        if len(gates) != 1:
            raise measure.MeasureError(f"the ring's tails have {len(gates)} gate nodes, not one")
        self.tail_gate = gates.pop()
        self.loads = [e for e in elements if e.is_resistor() and sum(n in STAGES for n in e.nodes[:2]) == 1]
        if {n for e in self.loads for n in e.nodes[:2] if n in STAGES} != set(STAGES):
            raise measure.MeasureError("the ring's netlist shows no load on every stage node")
        varactors = [e for e in elements if e.is_mos() and e.param("rfmode") == "1"]
        self.varactor_gates = {e.nodes[1] for e in varactors}
        self.channels = {e.nodes[0] for e in varactors} | {e.nodes[2] for e in varactors}
        self.coupling = {}
        for e in elements:
            if e.kind == "x" and e.model == "cap_cmim":
                a, b = e.nodes[:2]
                if self.alias.get(a) in STAGES and b in self.varactor_gates:
                    self.coupling[b] = self.alias[a]
                elif self.alias.get(b) in STAGES and a in self.varactor_gates:
                    self.coupling[a] = self.alias[b]
        self.gate_resistors = [e for e in elements if e.is_resistor() and (set(e.nodes[:2]) & set(self.coupling))]
        vctrl = ports[2]
        self.channel_resistors = [e for e in elements if e.is_resistor() and vctrl in e.nodes[:2]
                                  and set(e.nodes[:2]) & self.channels]
        if not self.channel_resistors:
            raise measure.MeasureError("the ring's netlist shows no resistor from vctrl to the varactors' channels")
        missing = [r for r in RAILS if not any(r in e.nodes for e in elements)]
        if missing:
            raise measure.MeasureError(f"the ring's netlist has no node {', '.join(missing)}")

    # probe copy
    def rail_load(self, e, rail):
        """An element that takes its bias from the rail, rather than making it."""
        if e in self.gate_resistors and rail in e.nodes[:2]:
            return True
        return e.is_mos() and e.nodes[2] == rail and e.nodes[0] not in RAILS

    def probe_text(self, kicks=""):
        """The probe subcircuit, its instance xring and its thermal nodesets: the ring with its stage
        nodes brought out, and a series source (dtail, dr0..dr4) between each bias line and its loads."""
        extra = list(STAGES) + ["probe_tail"] + [f"probe_{r}" for r in RAILS]
        lines = [f".subckt ring_probe {' '.join(self.ports + extra)}"]
        for e in self.elements:
            if e in self.tails:
                nodes = [e.nodes[0], "probe_tail"] + e.nodes[2:]
                lines.append(e.line(nodes))
                continue
            rails = [r for r in RAILS if self.rail_load(e, r)]
            if rails:
                lines.append(e.line([f"probe_{n}" if n in rails else n for n in e.nodes]))
            else:
                lines.append(e.statement)
        lines.append(f"vprobe_tail probe_tail {self.tail_gate} dc {{dtail}}")
        lines += [f"vprobe_{r} probe_{r} {r} dc {{dr{k}}}" for k, r in enumerate(RAILS)]
        lines.append(".ends ring_probe")
        tops = list(TOP_PORTS) + [f"k_{s}" for s in STAGES] + ["k_tail"] + [f"k_{r}" for r in RAILS]
        lines.append("xring " + " ".join(tops) + " ring_probe")
        lines += [f".nodeset v(xring.{e.name}.t)=0" for e in self.thermal]
        return "\n".join(lines) + "\n" + kicks

    def top_node(self, node):
        """A ring node's name at the bench's top level."""
        if node in self.ports:
            return TOP_PORTS[self.ports.index(node)]
        if node in STAGES:
            return f"k_{node}"
        return f"xring.{node}"

    # devices and their outputs
    def devices(self):
        """[(tag, element, sensed terminal index, kind)] of the noisy devices. kind: collector, base,
        tail, load, gate, channel."""
        out = []
        for pair in self.pairs.values():
            for e in pair:
                out += [(f"{e.name}_c", e, 0, "collector"), (f"{e.name}_b", e, 1, "base")]
        out += [(f"{e.name}_b", e, 1, "base") for e in self.bases]
        out += [(e.name, e, 0, "tail") for e in self.tails]
        out += [(e.name, e, 0 if e.nodes[0] in STAGES else 1, "load") for e in self.loads]
        out += [(e.name, e, 0 if e.nodes[0] in self.coupling else 1, "gate") for e in self.gate_resistors]
        out += [(e.name, e, 0 if e.nodes[0] in self.channels else 1, "channel") for e in self.channel_resistors]
        return out

    def saved_nodes(self):
        """The top-level nodes whose voltages the device copies need, and the thermal nodes."""
        nodes = set()
        for _, e, _, _ in self.devices():
            nodes |= {self.top_node(n) for n in e.nodes}
        nodes.discard("0")
        return sorted(nodes) + [f"xring.{e.name}.t" for e in self.thermal]


# ------------------------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------------------------

def kick_times():
    return KICK_START + KICK_SPACING * np.arange(KICKS)


def kick_charges():
    q = np.full(KICKS, KICK_Q)
    q[list(HALF_KICKS)] *= 0.5
    return q


def kick_source(node):
    """A PWL current source of the kicks into the stage node: a 1 ps flat top between 1 ps edges."""
    points = ["0 0"]
    for t, q in zip(kick_times(), kick_charges()):
        peak = q / (2 * KICK_EDGE)
        for time, value in ((t - 1.5 * KICK_EDGE, 0), (t - 0.5 * KICK_EDGE, peak), (t + 0.5 * KICK_EDGE, peak),
                            (t + 1.5 * KICK_EDGE, 0)):
            points.append(f"{time:.6e} {value:.6e}")
    body = "\n".join("+ " + " ".join(points[k:k + 4]) for k in range(0, len(points), 4))
    return f"ikick_{node} 0 k_{node} pwl(\n{body} )\n"


def kick_run(ring, folder, code, vc, node=None):
    """One kick run (node None: the run without kicks, which keeps the devices' nodes): (t, vectors)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    probe = folder / "probe.spice"
    probe.write_text(ring.probe_text(kick_source(node) if node else ""))
    keep = ["outp", "outn"] + ([] if node else ring.saved_nodes())
    tstop = kick_times()[-1] + KICK_TAIL
    control = ("save " + " ".join(f"v({n})" for n in keep) + "\n"
               f"tran 1.5625p {tstop:.6e} 0 1.5625p\nwrite ring_kick.raw\n")
    run_deck.run(ROOT / "benches/ring_kick.sp", folder, params={"code": code, "vc": f"{vc:.4f}"},
                 extra=[str(probe.resolve())], control=control)
    t, vectors = measure.read_raw_named(folder / "ring_kick.raw")
    log(f"jitter_kicks: {'no kicks' if node is None else 'kicks on ' + node} done")
    return t, {measure.node_name(name).lower(): values for name, (_, values) in vectors.items()}


def step_run(ring, folder, code, vc, offsets):
    """The ring's frequency (Hz) with one input offset (offsets: dtail, dr0..dr4 in V; vc itself)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    probe = folder / "probe.spice"
    probe.write_text(ring.probe_text())
    params = {"code": code, "vc": f"{vc:.5f}", "dtail": 0, **{f"dr{k}": 0 for k in range(5)}}
    params.update({key: f"{value:.5f}" for key, value in offsets.items()})
    text = run_deck.run(ROOT / "benches/ring_step.sp", folder, params=params, extra=[str(probe.resolve())])
    value = modelfits.figures(text).get("step_f_ghz")
    if value is None or not np.isfinite(value) or value <= 0:
        raise measure.MeasureError(f"{folder}: no ring frequency")
    return value * 1e9


INPUTS = (("tail", "dtail", STEP_TAIL),) + tuple((r, f"dr{k}", STEP_RAIL) for k, r in enumerate(RAILS))


def submit_gains(ring, out, pool, code, vlock):
    """The runs of gains(): the ring at +- a step on the tail gate, each rail and vctrl."""
    jobs = {}
    for name, key, step in INPUTS:
        for sign in (-1, 1):
            jobs[(name, sign)] = pool.submit(step_run, ring, Path(out, f"step_{name}_{'mp'[sign > 0]}"), code, vlock,
                                             {key: sign * step})
    for sign in (-1, 1):
        jobs[("vctrl", sign)] = pool.submit(step_run, ring, Path(out, f"step_vctrl_{'mp'[sign > 0]}"), code,
                                            vlock + sign * STEP_VCTRL, {})
    return jobs


def gains(jobs):
    """{input: Hz/V} for the tail gate, each rail and vctrl, from submit_gains' runs."""
    steps = dict((name, step) for name, _, step in INPUTS)
    steps["vctrl"] = STEP_VCTRL
    found = {}
    for name, step in steps.items():
        low, high = jobs[(name, -1)].result(), jobs[(name, 1)].result()
        found[name] = (high - low) / (2 * step)
        log(f"jitter_gain_{name}: {found[name]/1e6:+.1f} MHz/V ({low/1e9:.5f} and {high/1e9:.5f} GHz at "
            f"-+{step*1e3:g} mV)")
    return found


def noise_file(path):
    f, density = measure.read_noise(path)
    return f, density ** 2


def bias_noise(ring, out, code, vlock, k):
    """The bias lines' frequency noise (Hz^2/Hz) together and each line's voltage noise (V^2/Hz)."""
    folder = Path(out, "bias_noise")
    folder.mkdir(parents=True, exist_ok=True)
    probe = folder / "probe.spice"
    probe.write_text(ring.probe_text())
    params = {"code": code, "vc": f"{vlock:.5f}", "ktail": f"{k['tail']:.6e}",
              **{f"kr{j}": f"{k[r]:.6e}" for j, r in enumerate(RAILS)}}
    run_deck.run(ROOT / "benches/ring_bias_noise.sp", folder, params=params, extra=[str(probe.resolve())])
    f, together = noise_file(folder / "bias_fsum.txt")
    lines = {name: noise_file(folder / f"bias_{name}.txt")[1] for name in ("tail",) + RAILS}
    return f, together, lines


def filter_noise(out, vlock, cin):
    folder = Path(out, "lpf_noise")
    side = np.sqrt(cin / 1.5e-15)      # MIM at 1.5 fF/um2
    run_deck.run(ROOT / "benches/lpf_noise.sp", folder, params={"vlock": f"{vlock:.5f}", "cinw": f"{side:.2f}"})
    return noise_file(folder / "lpf_vctrl.txt")


def pump_noise(out, vlock):
    folder = Path(out, "cp_noise")
    text = run_deck.run(ROOT / "benches/cp_noise.sp", folder, params={"vlock": f"{vlock:.5f}"})
    net = modelfits.figures(text).get("cp_noise_net_ua")
    if net is None:
        raise measure.MeasureError(f"{folder}: no net pump current")
    log(f"jitter_pump: both switches on at {vlock:.4f} V, net {net:+.2f} uA")
    return noise_file(folder / "cp_out.txt")


# ------------------------------------------------------------------------------------------------
# the devices at the bias points
# ------------------------------------------------------------------------------------------------

def bias_instants(t, vectors):
    """BIAS_POINTS instants over one cycle of the run without kicks, from its first rising tap crossing
    after the last kick's time: (times, phases in rad, period)."""
    rising = measure.crossings(t, vectors["outp"] - vectors["outn"], 0.0)
    after = rising[rising >= kick_times()[-1]]
    if len(after) < 2:
        raise measure.MeasureError("the run without kicks holds no whole cycle after its settling")
    period = after[1] - after[0]
    phases = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    return after[0] + period * phases / (2 * np.pi), phases, period


def device_deck(ring, devices, voltage):
    """(include text, control text, [(tag, output index)]) for one bias point; voltage(node) gives a
    ring node's voltage there, voltage(('t', name)) an npn's thermal node."""
    lines, control, analyses, outputs = [], ["op"], [], []
    for k, (tag, e, sensed, kind) in enumerate(devices):
        terminals = []
        for i, node in enumerate(e.nodes):
            v = voltage(node)
            inner = f"d{k}_{i}"
            if i == sensed and kind == "channel":
                lines += [f"vs{k}_{i} s{k}_{i} 0 dc {v:.6f}", f"rh{k}_{i} s{k}_{i} {inner} 1e12"]
            elif i == sensed:
                lines += [f"vs{k}_{i} s{k}_{i} 0 dc {v:.6f} ac 1", f"vm{k}_{i} s{k}_{i} {inner} dc 0",
                          f"h{k}_{i} o{k}_{i} 0 vm{k}_{i} 1"]
            else:
                lines.append(f"vs{k}_{i} {inner} 0 dc {v:.6f}" + (" ac 1" if kind == "channel" else ""))
            terminals.append(inner)
        model = e.model
        if e.model in FIVE_TERMINAL:
            model = FIVE_TERMINAL[e.model]
            terminals.append(f"d{k}_t")
            lines.append(f"vs{k}_t d{k}_t 0 dc {voltage(('t', e.name)):.6f}")
        lines.append(e.line(terminals, model).replace(e.name, f"x{k}", 1))
        if kind == "collector":
            control += [f"let i{k} = i(vm{k}_{sensed})", f'echo "current_{k} = $&i{k}"']
        output = f"d{k}_{sensed}" if kind == "channel" else f"o{k}_{sensed}"
        source = f"vs{k}_{1 - sensed if kind == 'channel' else sensed}"
        plot = 2 * len(outputs) + 1
        analyses += [f"noise v({output}) {source} dec 10 {FREQ_POINTS[0]} {FREQ_POINTS[1]}", f"setplot noise{plot}",
                     f"wrdata noise_{k}.txt onoise_spectrum"]
        outputs.append((tag, k))
    return "\n".join(lines) + "\n", "\n".join(control + analyses) + "\n", outputs


def device_point(ring, devices, folder, voltage):
    """One bias point: {tag: (f, A^2/Hz or V^2/Hz)}, {k: collector current}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    include, control, outputs = device_deck(ring, devices, voltage)
    (folder / "devices.spice").write_text(include)
    text = run_deck.run(ROOT / "benches/device_noise.sp", folder, extra=[str((folder / "devices.spice").resolve())],
                       control=control, thermal=False)
    currents = {int(m.group(1)): float(m.group(2)) for m in re.finditer(r"^current_(\d+) = (\S+)", text, re.M)}
    spectra = {tag: noise_file(folder / f"noise_{k}.txt") for tag, k in outputs}
    return spectra, currents


# ------------------------------------------------------------------------------------------------
# the estimate
# ------------------------------------------------------------------------------------------------

def lock_case(fits):
    """The 3.2 GHz point's loop case in the band that locks it nearest vmid inside the lock range."""
    bands = fits["ring"]["bands"]
    pick = ringfit.pick_band(bands, F0, LOCK_RANGE)
    if pick is None:
        raise measure.MeasureError("no band of the fits locks 3.2 GHz inside the lock range")
    band = next(b for b in bands if b["code"] == pick[0])
    case = zdomain.point_case(fits, RATIO, CODE, band)
    if case["vlock"] is None:
        raise measure.MeasureError(f"band {pick[0]}'s fit does not reach 3.2 GHz")
    return case


def lock_point(entries, window=modelfits.WINDOW):
    """The same point from the ring's band entries alone (modelfits.ring_entries), before the other
    blocks' fits exist: (band, vlock, the ring's input capacitance there)."""
    pick = ringfit.pick_band(entries, F0, LOCK_RANGE)
    if pick is None:
        raise measure.MeasureError("no band of the ring's sweep locks 3.2 GHz inside the lock range")
    band = next(b for b in entries if b["code"] == pick[0])
    vlock = zdomain.band_lock_voltage(zdomain.lock_fit(band, RATIO), F0, window)
    if vlock is None:
        raise measure.MeasureError(f"band {pick[0]}'s fit does not reach 3.2 GHz")
    return band["code"], vlock, zdomain.ring_capacitance(band, vlock)


def submit_kicks(ring, out, pool, code, vlock):
    return {node: pool.submit(kick_run, ring, Path(out, f"kick_{node or 'none'}"), code, vlock, node)
            for node in (None,) + STAGES}


def sensitivities(runs):
    """The kick runs' h at the bias points per stage node, with the run without kicks, the bias
    instants and the log's lines."""
    t_ref, ref = runs[None].result()
    times, phases, period = bias_instants(t_ref, ref)
    ref_tap = ref["outp"] - ref["outn"]
    ref_edges = np.sort(np.concatenate([measure.crossings(t_ref, ref_tap, 0.0, rising)
                                        for rising in (True, False)]))
    h_points, lines = {}, []
    half = np.zeros(KICKS, bool)
    half[list(HALF_KICKS)] = True
    for node in STAGES:
        t, waves = runs[node].result()
        tap = waves["outp"] - waves["outn"]
        edges = np.sort(np.concatenate([measure.crossings(t, tap, 0.0, rising) for rising in (True, False)]))
        kick_phase, h = noise.kick_sensitivity(ref_edges, edges, measure.crossings(t, tap, 0.0), kick_times(),
                                               kick_charges(), period, KICK_SETTLE)
        ratio = noise.linearity(kick_phase, h, half)
        for theta, value, q in zip(kick_phase, h, kick_charges()):
            lines.append(f"jitter_isf_{node}: theta {np.degrees(theta):6.1f} deg, q {q*1e15:.2f} fC, "
                         f"h {value*1e-15:+.5f} rad/fC")
        log(f"jitter_linearity_{node}: half-charge kicks give " + ", ".join(f"{r:.3f}" for r in ratio) +
            " of the full kicks' h at their phases (1 is linear)")
        full = ~half
        h_points[node] = noise.periodic_interp(phases, kick_phase[full], h[full])
        log(f"jitter_isf_{node}_rms: {np.sqrt(np.mean(h[full] ** 2))*1e-15:.4f} rad/fC, mean "
            f"{np.mean(h[full])*1e-15:+.4f} rad/fC")
    return h_points, t_ref, ref, times, phases, period, lines


def device_spectra(ring, out, pool, t_ref, ref, times):
    devices = ring.devices()

    def voltage_at(when):
        def voltage(node):
            if isinstance(node, tuple):
                return float(np.interp(when, t_ref, ref[f"xring.{node[1]}.t"]))
            top = ring.top_node(node)
            return 0.0 if top == "0" else float(np.interp(when, t_ref, ref[top]))
        return voltage

    points = [pool.submit(device_point, ring, devices, Path(out, f"devices_{j:02d}"), voltage_at(when))
              for j, when in enumerate(times)]
    results = [p.result() for p in points]
    f = results[0][0][devices[0][0]][0]
    spectra = {tag: np.array([r[0][tag][1] for r in results]) for tag, _, _, _ in devices}
    currents = {k: np.array([r[1][k] for r in results]) for k in results[0][1]}
    return f, devices, spectra, currents


def ring_device_psd(ring, f, devices, spectra, currents, h_points):
    """Open-loop S_phi of the ring's devices, by kind: {kind: (f_grid psd on f)}, and the channel
    resistor's voltage density (V^2/Hz on f)."""
    index = {tag: k for k, (tag, _, _, _) in enumerate(devices)}
    emitter_h = {}
    for emitter, pair in ring.pairs.items():
        a, b = pair
        share = noise.steering(currents[index[f"{a.name}_c"]], currents[index[f"{b.name}_c"]])
        emitter_h[emitter] = share * h_points[ring.alias[a.nodes[0]]] + (1 - share) * h_points[ring.alias[b.nodes[0]]]
    zero = np.zeros(BIAS_POINTS)
    by_kind, channel = {}, None
    for tag, e, sensed, kind in devices:
        density = spectra[tag]
        if kind == "channel":
            channel = density.mean(axis=0) if channel is None else channel + density.mean(axis=0)
            continue
        if kind == "collector":
            h = h_points[ring.alias[e.nodes[0]]] - emitter_h[e.nodes[2]]
        elif kind == "base":
            h = h_points[ring.alias[e.nodes[1]]] - emitter_h.get(e.nodes[2], zero)
        elif kind == "tail":
            h = emitter_h[e.nodes[0]]
        elif kind == "load":
            h = h_points[e.nodes[sensed]]
        else:
            # The whole charge is taken to reach the stage node through the coupling MIM: an upper bound.
            h = h_points[ring.coupling[e.nodes[sensed]]]
        psd = noise.cyclostationary_psd(f, h, density)
        by_kind[kind] = by_kind.get(kind, 0) + psd
    return by_kind, channel


NAMES = {"collector": "ring npn collectors (shot, rb)", "base": "ring npn bases (tap buffer's too)",
         "tail": "ring tails", "load": "ring loads", "gate": "varactor gate resistors",
         "channel": "channel line resistor (vctrl to vc)", "bias": "bias lines (tail gate and rails, together)",
         "filter": "filter at vctrl (R1, R3)", "pump": "pump (both switches on, times the on-time)",
         "reference": "reference (stated floor)", "detector": "detector and divider (stated floor)"}


def ring_of_netlist():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        raise measure.MeasureError("no cell netlist ($SIGNOFF_NETLIST) to find the ring's devices in")
    return Ring(*ring_cell(Path(netlist).read_text()))


def simulate(bands, out, vmid=modelfits.VMID, window=modelfits.WINDOW):
    """Every run of the estimate, at the 3.2 GHz point of the ring's swept bands (the ring bench's
    results, before the other blocks' fits exist): a dict for estimate()."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    ring = ring_of_netlist()
    code, vlock, cin = lock_point(modelfits.ring_entries(bands, vmid, window), window)
    log(f"jitter_runs: 3.2 GHz in band {code} at {vlock:.4f} V (the ring's sweep), input {cin*1e12:.3f} pF")
    log(f"jitter_devices: {len(ring.devices())} noise outputs a bias point: {len(ring.pairs)} pairs, "
        f"{len(ring.bases)} buffer bases, {len(ring.tails)} tails, {len(ring.loads)} loads, "
        f"{len(ring.gate_resistors)} varactor gate resistors, {len(ring.channel_resistors)} channel resistor")
    # Every run is submitted at once: the run slots (benches/run_deck.py) bound how many run together.
    with ThreadPoolExecutor(RUN_THREADS) as pool:
        kicks = submit_kicks(ring, out, pool, code, vlock)
        steps = submit_gains(ring, out, pool, code, vlock)
        filter_job = pool.submit(filter_noise, out, vlock, cin)
        pump_job = pool.submit(pump_noise, out, vlock)
        h_points, t_ref, ref, times, phases, period, isf_lines = sensitivities(kicks)
        f_dev, devices, spectra, currents = device_spectra(ring, out, pool, t_ref, ref, times)
        k = gains(steps)
        f_bias, bias_together, bias_lines = bias_noise(ring, out, code, vlock, k)
        f_lpf, lpf_density = filter_job.result()
        f_cp, cp_density = pump_job.result()
    return {"ring": ring, "code": code, "vlock": vlock, "h_points": h_points, "period": period,
            "isf_lines": isf_lines, "f_dev": f_dev, "devices": devices, "spectra": spectra, "currents": currents,
            "k": k, "f_bias": f_bias, "bias_together": bias_together, "bias_lines": bias_lines,
            "f_lpf": f_lpf, "lpf_density": lpf_density, "f_cp": f_cp, "cp_density": cp_density}


def estimate(fits, out, runs=None):
    """The estimate on the run's fits and the runs of simulate() (made here when not given): prints
    the figures and writes noise_spectra.json; returns jitter in ps."""
    out = Path(out)
    case = lock_case(fits)
    code, vlock = case["band"], case["vlock"]
    if runs is None:
        runs = simulate([{key: band[key] for key in ("code", "v", "f", "cap", "lag_s")}
                         for band in fits["ring"]["bands"]], out, fits["vmid"], tuple(fits["window"]))
    if runs["code"] != code or abs(runs["vlock"] - vlock) > 1e-6:
        raise measure.MeasureError(f"the runs' point (band {runs['code']} at {runs['vlock']:.4f} V) is not the "
                                   f"fits' (band {code} at {vlock:.4f} V)")
    log(f"jitter_point: 3.2 GHz in band {code} at {vlock:.4f} V (the fits' lock), Kvco {case['kvco']/1e6:.1f} MHz/V, "
        f"Icp {case['icp']*1e6:.1f} uA, loop bw {case['bw']/1e6:.3f} MHz")
    ring, k, isf_lines, period = runs["ring"], runs["k"], runs["isf_lines"], runs["period"]
    f_dev, devices, spectra, currents = runs["f_dev"], runs["devices"], runs["spectra"], runs["currents"]
    f_bias, bias_together, bias_lines = runs["f_bias"], runs["bias_together"], runs["bias_lines"]
    f_lpf, lpf_density, f_cp, cp_density = runs["f_lpf"], runs["lpf_density"], runs["f_cp"], runs["cp_density"]
    h_points = runs["h_points"]
    for line in isf_lines:
        log(line)
    log(f"jitter_ring_frequency: {1/period/1e9:.4f} GHz in the run without kicks at {vlock:.4f} V")

    # open-loop spectra on the band's grid
    grid = noise.band_grid()
    by_kind, channel = ring_device_psd(ring, f_dev, devices, spectra, currents, h_points)
    ring_side = {kind: noise.loglog_interp(grid, f_dev, psd) for kind, psd in by_kind.items()}
    ring_side["channel"] = noise.slow_psd(grid, k["vctrl"], noise.loglog_interp(grid, f_dev, channel))
    ring_side["bias"] = noise.loglog_interp(grid, f_bias, bias_together) / grid ** 2
    ring_side["filter"] = noise.slow_psd(grid, k["vctrl"], noise.loglog_interp(grid, f_lpf, lpf_density))
    on_fraction = fits["pfd"]["reset_s"] * zdomain.FREF
    detector_side = {
        "pump": noise.pump_input_psd(noise.loglog_interp(grid, f_cp, cp_density), on_fraction, case["icp"],
                                     fits["pfd"]["gain"]),
        "reference": np.full(grid.shape, noise.dbc_to_psd(REFERENCE_DBC)),
        "detector": np.full(grid.shape, noise.dbc_to_psd(DETECTOR_DIVIDER_DBC))}
    for name in ("tail",) + RAILS:
        alone = noise.slow_psd(grid, k[name], noise.loglog_interp(grid, f_bias, bias_lines[name]))
        log(f"jitter_bias_{name}: {np.sqrt(noise.loglog_interp(np.array([1e6]), f_bias, bias_lines[name]))[0]*1e9:.1f} "
            f"nV/rtHz at 1 MHz, alone {jitter_of(grid, case, ring=alone)*1e12:.3f} ps in the loop")

    # in the loop
    gain = case["loop"].open_loop(grid)
    closed = {name: noise.shaped(gain, RATIO, ring=psd) for name, psd in ring_side.items()}
    closed.update({name: noise.shaped(gain, RATIO, loop=psd) for name, psd in detector_side.items()})
    jitters = {name: noise.integrated_jitter(grid, psd, F0) for name, psd in closed.items()}
    table, total = noise.shares(jitters)
    log("jitter_note: an estimate from simulated sensitivities (charge kicks, ring runs at +- a step) and "
        "device noise (.noise at the bias points), 10 kHz-10 MHz at 3.2 GHz, shaped by the model's loop "
        "on this run's fits; sources are taken as uncorrelated with each other")
    log("jitter_note: not counted: the supply's noise (its spectrum is not specified), the band decoder and "
        "unit switches, the varactors' own channel noise, the dividers' and buffer's loading noise; the "
        f"detector and divider are a stated {DETECTOR_DIVIDER_DBC:g} dBc/Hz floor at the detector input "
        f"(not benched), the reference a stated {REFERENCE_DBC:g} dBc/Hz floor; the varactor gate resistors' "
        "charge is taken to reach the stage node whole (an upper bound)")
    for name, (value, share) in table.items():
        log(f"jitter_source: {NAMES[name]}: {value*1e12:.3f} ps, {share:.1f} %")
    at_1m = {name: float(noise.psd_to_dbc(np.interp(1e6, grid, psd))) for name, psd in closed.items()}
    log("jitter_pn_1mhz: " + ", ".join(f"{name} {value:.1f}" for name, value in sorted(at_1m.items())) + " dBc/Hz")
    total_psd = sum(closed.values())
    Path(out, "noise_spectra.json").write_text(json.dumps({
        "about": "phase noise at 3.2 GHz by source in the loop, one-sided S_phi in rad^2/Hz; an estimate from "
                 "simulated sensitivities and device noise (benches/jitter.py)",
        "corner": fits.get("corner"), "band": code, "vlock": vlock, "f_hz": grid.tolist(),
        "names": NAMES, "closed": {name: psd.tolist() for name, psd in closed.items()},
        "total": total_psd.tolist(), "jitter_ps": {name: value * 1e12 for name, value in jitters.items()},
        "gains_hz_v": k}, indent=1))
    say("jitter_ps", total * 1e12)
    return total * 1e12


def jitter_of(grid, case, ring=None, loop=None):
    return noise.integrated_jitter(grid, noise.shaped(case["loop"].open_loop(grid), RATIO, ring, loop), F0)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--fits", required=True, help="a blocks run's fits.json")
    parser.add_argument("--out", required=True)
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    args = parser.parse_args()
    if args.header:
        os.environ["SIGNOFF_HEADER"] = str(Path(args.header).resolve())
    if args.netlist:
        os.environ["SIGNOFF_NETLIST"] = str(Path(args.netlist).resolve())
    try:
        estimate(modelfits.load(args.fits), args.out)
    except (RuntimeError, measure.MeasureError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
