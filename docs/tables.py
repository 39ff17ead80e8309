#!/usr/bin/env python3
# ------------------------------------------------------------------------------------------------
# tables.py  the datasheet's tables of ring, model and loop figures, printed from one sign-off run
# ------------------------------------------------------------------------------------------------
"""Print the datasheet's tables of sections 4, 5.1-5.3 and 6.2-6.4 as Markdown, read from the logs of
one run of `signoff run signoff/powcal.toml` (its spec folder holds blocks/CORNER/command.log and
loop/CORNER/command.log):

    python3 docs/tables.py [build/signoff/powcal/spec]

A line that a table needs and the log lacks stops the script; nothing is filled in."""
import re
import sys
from pathlib import Path

CORNERS = ("typ", "slow", "fast")
POINTS = (16, 20, 24, 28, 32)
NUMBER = r"([-+0-9.eE]+)"


class Missing(Exception):
    pass


def log(run, bench, corner):
    path = Path(run, bench, corner, "command.log")
    if not path.is_file():
        raise Missing(f"no log {path}")
    return path.read_text()


def figure(text, name, where):
    found = re.findall(rf"^{name} = {NUMBER}\s*$", text, re.M)
    if not found:
        raise Missing(f"{where}: no line '{name} = ...'")
    return [float(value) for value in found]


def line(text, pattern, where):
    found = re.search(pattern, text, re.M)
    if not found:
        raise Missing(f"{where}: no line matching {pattern!r}")
    return found


def joined(words):
    """'a', 'a and b', 'a, b and c'."""
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    out += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(out)


# ---------------------------------------------------------------- section 4

def points(run):
    cells = {}
    for corner in CORNERS:
        text = log(run, "blocks", corner)
        for point in POINTS:
            m = line(text, rf"^kvco_{point}: (band (\d+), vlock = {NUMBER} V|no band locks)", f"blocks {corner}")
            cells[corner, point] = f"{m.group(2)}, {float(m.group(3)):.3f} V" if m.group(2) else "none in the lock range"
    rows = [[k, f"{p / 10:.1f}", p, k, 4 + k] + [cells[c, p] for c in CORNERS] for k, p in enumerate(POINTS)]
    return table(["point", "f (GHz)", "ratio", "counter code n", "pump code i", "band, vlock typ", "band, vlock slow",
                  "band, vlock fast"], rows)


# ---------------------------------------------------------------- section 5.1

def loop_tables(run):
    logs = {corner: log(run, "loop", corner) for corner in CORNERS}
    out = []

    def each(name, fmt="{:.4g}"):
        return [fmt.format(figure(logs[c], name, f"loop {c}")[-1]) for c in CORNERS]

    def cycles(text, tag):
        return [(int(k), float(e)) for k, e in re.findall(rf"^{tag}_cycle_(\d+): t = \S+ ns, ref - fb = {NUMBER} ps", text, re.M)]

    def overshoot(text, tag, where):
        found = cycles(text, tag)
        if not found:
            raise Missing(f"{where}: no {tag}_cycle lines")
        k, e = max(found, key=lambda pair: pair[1])
        return f"{e:+.1f} ps, cycle {k + 1}"

    def first_three(text, tag, where):
        found = [float(line(text, rf"^{tag}_start_cycle_{k}: ref - fb = {NUMBER} ps", where).group(1)) for k in range(3)]
        return ", ".join(f"{e:.1f}" for e in found)

    def trimmed(text, tag, where):
        found = re.findall(rf"^{tag}_open_\d+: v0 = {NUMBER} V, ring = {NUMBER} GHz \(({NUMBER}) ppm\)", text, re.M)
        if not found:
            raise Missing(f"{where}: no {tag}_open lines")
        return found[-1]

    band = {c: line(logs[c], r"^loop_band = (\d+)", f"loop {c}").group(1) for c in CORNERS}
    start = {c: trimmed(logs[c], "loop", f"loop {c}") for c in CORNERS}
    last = {c: cycles(logs[c], "loop")[-1][1] for c in CORNERS}
    out.append(table(["figure", *CORNERS], [
        ["band, starting vctrl (trimmed on the loop deck)", *[f"{band[c]}, {float(start[c][0]):.4f} V" for c in CORNERS]],
        ["ring at the starting vctrl, pump off", *[f"{float(start[c][1]):.5f} GHz ({int(start[c][2]):+d} ppm)" for c in CORNERS]],
        ["phase error, first three cycles (ps)", *[first_three(logs[c], "loop", f"loop {c}") for c in CORNERS]],
        ["largest overshoot", *[overshoot(logs[c], "loop", f"loop {c}") for c in CORNERS]],
        ["settled within 50 ps, from the first reference edge", *[f"{v} ns" for v in each("loop_settle_ns", "{:.0f}")]],
        ["phase error, largest of the last 20 cycles", *[f"{v} ps" for v in each("phase_err_ps")]],
        ["phase error, last cycle", *[f"{last[c]:+.1f} ps" for c in CORNERS]],
        ["frequency error, last 20 cycles", *[f"{v} ppm" for v in each("loop_freq_err_ppm")]],
        ["vctrl, mean of the last 200 ns", *[f"{v} V" for v in each("loop_vctrl_end_v")]],
        ["power from both supplies, last 200 ns", *[f"{v} mW" for v in each("power_mw")]],
        ["ring bench's 3.2 GHz voltage against the trimmed vctrl (DR-29)",
         *[f"{figure(logs[c], 'loop_vlock_bench_v', c)[-1]:.4f} / {float(start[c][0]):.4f} V" for c in CORNERS]],
        ["model against the whole loop, largest difference cycle by cycle as a share of the step",
         *[f"{v} %" for v in each("model_err_pct")]],
        ["model's CPU for the same run",
         *[line(logs[c], r"^model_cpu: ([0-9.]+ s) CPU", f"loop {c}").group(1) for c in CORNERS]],
    ]))

    settle = {c: trimmed(logs[c], "settle", f"loop {c}") for c in CORNERS}
    out.append(table(["figure", *CORNERS], [
        ["band, starting vctrl (trimmed on the settling deck)", *[f"{band[c]}, {float(settle[c][0]):.4f} V" for c in CORNERS]],
        ["divider delay, ring to fb (ps)", *each("divider_delay_ps", "{:.1f}")],
        ["phase error, first three cycles (ps)", *[first_three(logs[c], "settle", f"loop {c}") for c in CORNERS]],
        ["largest overshoot", *[overshoot(logs[c], "settle", f"loop {c}") for c in CORNERS]],
        ["settled within 50 ps, from the first reference edge (ns)", *each("settle_settle_ns", "{:.0f}")],
        ["phase error, largest of the last 20 cycles (ps)", *each("settle_phase_err_ps")],
        ["frequency error, last 20 cycles (ppm)", *each("settle_freq_err_ppm")],
        ["vctrl, mean of the last 200 ns (V)", *each("settle_vctrl_end_v")],
    ]))

    rows = []
    for c in CORNERS:
        for tag in ("early", "late"):
            found = re.findall(rf"^cycles_{tag}_(\d+): ring periods = \d+, ref - fb = {NUMBER} ps, charge = {NUMBER} fC",
                               logs[c], re.M)
            if len(found) != 10:
                raise Missing(f"loop {c}: {len(found)} cycles_{tag} lines, not 10")
            errors = [(int(k), float(e), float(q)) for k, e, q in found]
            worst = max(errors, key=lambda row: abs(row[1]))
            wrong = sum(1 for _, e, q in errors if e * q > 0)
            rows.append([f"{c}, {tag}", f"{errors[0][1]:+.2f}, {errors[0][2]:+.2f}", f"{worst[1]:+.2f} (cycle {worst[0] + 1})",
                         f"{errors[-1][1]:+.2f}, {errors[-1][2]:+.2f}", wrong])
    out.append(table(["corner, run", "first cycle: error (ps), charge (fC)", "largest error (ps)",
                      "tenth cycle: error (ps), charge (fC)", "wrong-sign cycles"], rows))

    starts = [", ".join(f"{v:.1f}" for v in figure(logs[c], "cycles_start_err_ps", c)) for c in CORNERS]
    prerun = [line(logs[c], rf"^cycles_prerun: .* last error {NUMBER} ps", c).group(1) for c in CORNERS]
    out.append("first cycle off its placement (early, late; ps): " + " / ".join(starts)
               + "; pre-run's last error (ps): " + " / ".join(prerun))

    cpu = []
    for name, tag in (("whole loop", "loop"), ("settling run", "settle"), ("ten-cycle runs' closed pre-run", "cycles_prerun"),
                      ("ten-cycle run, early", "cycles_early"), ("ten-cycle run, late", "cycles_late")):
        cpu.append([name, *[line(logs[c], rf"^{tag}_cpu: (.*)$", c).group(1) for c in CORNERS]])
    out.append(table(["run", *CORNERS], cpu))
    return "\n\n".join(out)


# ---------------------------------------------------------------- section 5.2 and 5.3

MODEL = re.compile(rf"^model_(\d+)_band_(\d+): \S+ GHz, band \d+, vlock = {NUMBER} V( \(outside the lock range [^,]*, [^)]*\) V\))?, Kvco = {NUMBER} MHz/V \(cubic about "
                   rf"vlock, residual {NUMBER} MHz rms\), Cin = {NUMBER} fF, lag = {NUMBER} ns, Icp = {NUMBER} uA, "
                   rf"delay = (\d+) ps: bw {NUMBER} MHz, pm {NUMBER} deg, closed-loop -3 dB {NUMBER} MHz", re.M)


def model_tables(run):
    out = []
    for corner in CORNERS:
        found = MODEL.findall(log(run, "blocks", corner))
        if not found:
            raise Missing(f"blocks {corner}: no model_ lines")
        low_bw = min(float(row[10]) for row in found)
        low_pm = min(float(row[11]) for row in found)
        rows = []
        for point, band, vlock, outside, kv, resid, cin, lag, icp, delay, bw, pm, cl in found:
            vlock = f"{vlock} (outside the lock range)" if outside else vlock
            bw_s = f"**{float(bw):.3f}**" if float(bw) == low_bw else f"{float(bw):.3f}"
            pm_s = f"**{float(pm):.2f}**" if float(pm) == low_pm else f"{float(pm):.2f}"
            rows.append([f"{int(point) / 10:.1f} GHz", int(band), vlock, kv, resid, f"{float(cin):.0f}", lag, icp, bw_s, pm_s, cl])
        out.append(f"At {corner} the loop delay is {found[0][9]} ps.\n\n" + table(
            ["point", "band", "vlock (V)", "Kvco (MHz/V)", "fit residual (MHz rms)", "Cin (fF)", "lag (ns)", "Icp (µA)",
             "bw (MHz)", "pm (°)", "closed-loop (MHz)"], rows))
    return "\n\n".join(out)


def search_tables(run):
    logs = {corner: log(run, "blocks", corner) for corner in CORNERS}
    cells = {}
    for c in CORNERS:
        found = re.findall(rf"^search_lock_point_(\d): locked {NUMBER} us, ready {NUMBER} us", logs[c], re.M)
        if len(found) != 5:
            raise Missing(f"blocks {c}: {len(found)} search_lock_point lines, not 5")
        worst = max(float(locked) for _, locked, _ in found)
        for k, locked, ready in found:
            mark = f"**{float(locked):.3f}**" if float(locked) == worst else f"{float(locked):.3f}"
            cells[c, int(k)] = f"{mark} / {float(ready):.3f}"
    rows = [[f"{k} ({p / 10:.1f} GHz)", *[cells[c, k] for c in CORNERS]] for k, p in enumerate(POINTS)]
    out = [table(["point", "typ locked / ready (µs)", "slow locked / ready (µs)", "fast locked / ready (µs)"], rows)]
    rows = []
    for c in CORNERS:
        hops = [(a, b, float(t)) for a, b, t in re.findall(rf"^hop_\d_\d: (\S+) -> (\S+) GHz, settled {NUMBER} us", logs[c], re.M)]
        if len(hops) != 20:
            raise Missing(f"blocks {c}: {len(hops)} hops, not 20")
        slow = max(t for *_, t in hops)
        names = sorted({(a, b) for a, b, t in hops if t == slow})
        targets = sorted({b for _, b in names})
        label = "; ".join(joined([a for a, b in names if b == target]) + f" → {target} GHz" for target in targets)
        rows.append([c, label, f"{slow:.2f}", f"{min(t for *_, t in hops):.2f}"])
    out.append(table(["corner", "slowest hop", "slowest (µs)", "fastest (µs)"], rows))
    dr1 = [f"{c} {figure(logs[c], 'dr1_outside', c)[-1]:.0f}" for c in CORNERS]
    out.append("dr1_outside: " + ", ".join(dr1))
    return "\n\n".join(out)


# ---------------------------------------------------------------- section 6

BAND = re.compile(rf"^ring_band_(\d+): f\(0.3V\) = {NUMBER} GHz, f\(0.62V\) = {NUMBER} GHz, f\(1.2V\) = {NUMBER} GHz, "
                  rf"Kvco\(0.37V\) = {NUMBER} MHz/V, Cin\(0.37V\) = {NUMBER} fF, Kvco\(0.62V\) = {NUMBER} MHz/V, "
                  rf"Cin\(0.62V\) = {NUMBER} fF, Kvco\(0.87V\) = {NUMBER} MHz/V, Cin\(0.87V\) = {NUMBER} fF, lag = {NUMBER} ns",
                  re.M)


def bands(run, corner):
    found = BAND.findall(log(run, "blocks", corner))
    if len(found) != 16:
        raise Missing(f"blocks {corner}: {len(found)} ring_band lines, not 16")
    return [[float(x) for x in row] for row in found]


def ring_tables(run):
    rows = [[int(b[0]), f"{b[1]:.3f}", f"{b[2]:.3f}", f"{b[3]:.3f}", f"{b[4]:.0f} / {b[6]:.0f} / {b[8]:.0f}",
             f"{b[5]:.0f} / {b[7]:.0f} / {b[9]:.0f}", f"{b[10]:.2f}"] for b in bands(run, "typ")]
    out = [table(["band", "f(0.3 V) GHz", "f(0.62 V) GHz", "f(1.2 V) GHz", "Kvco 0.37 / 0.62 / 0.87 V (MHz/V)",
                  "Cin 0.37 / 0.62 / 0.87 V (fF)", "lag (ns)"], rows)]
    logs = {corner: log(run, "blocks", corner) for corner in CORNERS}

    def each(name, fmt):
        return [fmt.format(figure(logs[c], name, f"blocks {c}")[-1]) for c in CORNERS]

    out.append(table(["figure", *CORNERS, "aim"], [
        ["fmin, band 15 at 0.3 V (GHz)", *each("fmin_ghz", "{:.3f}"), "≤ 1.6 (row)"],
        ["fmax, band 0 at 1.2 V (GHz)", *each("fmax_ghz", "{:.3f}"), "≥ 3.2 (row), 3.45 at slow"],
        ["worst adjacent overlap (%)", *[f"{min(figure(logs[c], 'band_overlap_pct', c)):.1f}" for c in CORNERS], "≥ 10 (row)"],
        ["largest band step at vmid (MHz)", *each("band_step_max_mhz", "{:.1f}"), "140 at typ"],
        ["Kvco spread", *each("kvco_ratio", "{:.2f}"), "≤ 2.2"],
        ["lag (ns)", *each("ring_lag_ns", "{:.1f}"), "≤ 1.2"],
        ["largest input capacitance (pF)", *each("ring_cin_max_pf", "{:.3f}"), "≤ 0.6"],
        ["supply pushing at 3.2 GHz (MHz/V)", *[v.replace("-", "−") for v in each("ring_push_mhz_v", "{:.1f}")], "≤ 50"],
        ["vctrl for 3.2 GHz (V)", *each("vlock_3g2_v", "{:.3f}"), ""],
    ]))
    slow, fast = bands(run, "slow"), bands(run, "fast")
    out.append(table(["band", "slow 0.37 / 0.62 / 0.87 V", "fast 0.37 / 0.62 / 0.87 V"],
                     [[int(s[0]), f"{s[4]:.0f} / {s[6]:.0f} / {s[8]:.0f}", f"{f[4]:.0f} / {f[6]:.0f} / {f[8]:.0f}"]
                      for s, f in zip(slow, fast)]))
    return "\n\n".join(out)


def main(argv):
    run = Path(argv[1] if len(argv) > 1 else "build/signoff/powcal/spec")
    try:
        for title, make in (("4 points", points), ("5.1 loop", loop_tables), ("5.2 model", model_tables),
                            ("5.3 search and hops", search_tables), ("6.2-6.4 ring", ring_tables)):
            print(f"## {title}\n\n{make(run)}\n")
    except Missing as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
