#!/usr/bin/env python3
"""The datasheet's figure tables, from one whole sign-off run.

  datasheet.py RUN_FOLDER COMMIT DATE [--into FILE] [--model BIN] [--work DIR]

RUN_FOLDER is the folder that `signoff run signoff/powlo.toml` wrote (build/signoff/powlo); the
drawn blocks' own runs are read from its neighbours (RUN_FOLDER/../cmldiv_a and so on) when
present. COMMIT and DATE name the run. The tables (Markdown) go to stdout, or with --into replace
the part of FILE between the two marker comments that this script writes.

What it reads, all from the run (nothing is measured here, and nothing is typed in):
  spec/values.csv, report.json       every row's figure at each corner it is judged at, and status
  spec/BENCH/CORNER/command.log      the loop and model scripts' figures ("name = number")
  spec/BENCH/CORNER/run.log, post.log the plain decks' figures; vco's bands.csv
  spec/BENCH/CORNER/cells.spice      which blocks that bench ran from their extraction
  spec/BENCH/CORNER/*.sp             the decks, to mark each figure by the deck that made it
  spec/model/CORNER/model_params.txt the model's fitted parameters: the model binary
                                     (build/model/powlo_model, `make model`) is run on it for the
                                     closed-loop phase noise curve, read at 100 kHz, 1 MHz, 10 MHz
  signoff/powlo.limits.toml, signoff/powlo.toml (this tree): rows, limits, corners, drawn cells

Marks: "model" for what the C++ loop model computes (fitted at that corner from that corner's
ngspice runs); "extracted" for a transistor figure whose deck instantiates one of the drawn
blocks (cmldiv_a, cmldiv_b, cml2cmos), which signoff hands every bench from its extraction (its
cells.spice says so); "schematic" for a transistor figure whose deck holds none of them; "RTL"
for the logic bench (Verilator); "derived" for arithmetic on figures of the run, its formula
stated. A figure the run does not hold is printed as "not in this run".
"""
import csv
import glob
import json
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "slow", "fast", "fast_hot", "slow_cold"]
BEGIN = "<!-- BEGIN generated tables"
END = "<!-- END generated tables -->"
NOT_IN_RUN = "not in this run"
FIG = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


# ---------------------------------------------------------------- reading the run

class Run:
    def __init__(self, folder):
        self.folder = os.path.abspath(folder)
        self.spec = os.path.join(self.folder, "spec")
        with open(os.path.join(ROOT, "signoff", "powlo.limits.toml"), "rb") as f:
            self.limits = tomllib.load(f)
        with open(os.path.join(ROOT, "signoff", "powlo.toml"), "rb") as f:
            self.config = tomllib.load(f)
        self.corner_defs = {c["name"]: c for c in self.limits["corner"]}
        self.drawn = [c["name"] for c in self.config.get("cell", []) if "layout" in c]
        self.values = {}                       # (row, corner) -> [value, ...]; samples apart
        self.samples = {}                      # (row, corner) -> [value, ...]
        with open(os.path.join(self.spec, "values.csv")) as f:
            for r in csv.DictReader(f):
                where = r["where"].split()
                key = (r["row"], where[0])
                (self.samples if len(where) > 1 else self.values).setdefault(key, []).append(float(r["value"]))
        with open(os.path.join(self.folder, "report.json")) as f:
            self.report = json.load(f)
        self.items = {i["name"]: i for i in self.report["checks"]["spec"]["items"]}
        self._figs = {}

    def ran(self, bench, corner):
        return os.path.isdir(os.path.join(self.spec, bench, corner))

    def figs(self, bench, corner):
        """name -> list of numbers printed by that bench at that corner (command.log, or a deck's
        run.log and post.log); None when the bench has no folder at that corner."""
        key = (bench, corner)
        if key not in self._figs:
            d = os.path.join(self.spec, bench, corner)
            if not os.path.isdir(d):
                self._figs[key] = None
            else:
                out = {}
                for name in ("command.log", "run.log", "post.log"):
                    p = os.path.join(d, name)
                    if os.path.exists(p):
                        with open(p, errors="replace") as f:
                            for line in f:
                                m = FIG.match(line.strip())
                                if m:
                                    out.setdefault(m.group(1), []).append(float(m.group(2)))
                self._figs[key] = out
        return self._figs[key]

    def fig(self, bench, corner, name, which=-1):
        f = self.figs(bench, corner)
        if f is None or name not in f:
            return None
        return f[name][which]

    def extracted_cells(self, bench, corner):
        """the drawn blocks that signoff handed this bench from their extraction"""
        p = os.path.join(self.spec, bench, corner, "cells.spice")
        if not os.path.exists(p):
            return None
        with open(p, errors="replace") as f:
            text = f.read()
        return [c for c in self.drawn if re.search(rf"^\*\s*{c}, extracted", text, re.M)]

    def deck_mark(self, bench, decks):
        """'extracted' if a deck of this bench that made the figure (at any corner it ran)
        instantiates a drawn block that the bench got from its extraction, else 'schematic'."""
        seen_any = False
        for corner in CORNERS:
            if not self.ran(bench, corner):
                continue
            ext = self.extracted_cells(bench, corner) or []
            for pat in decks:
                for deck in sorted(glob.glob(os.path.join(self.spec, bench, corner, pat))):
                    seen_any = True
                    if ext and instantiates(deck, ext, set()):
                        return "extracted"
        return "schematic" if seen_any else "not in this run"


def instantiates(path, cells, seen):
    """True if the deck at path, or a file it includes (not the kit's, not signoff's netlists),
    has an instance line whose subcircuit is one of cells."""
    if path in seen or not os.path.exists(path):
        return False
    seen.add(path)
    with open(path, errors="replace") as f:
        lines = f.read().splitlines()
    for line in lines:
        s = line.strip()
        if s[:1] in ("x", "X"):
            toks = [t for t in s.split("$")[0].split() if "=" not in t]
            if len(toks) > 1 and toks[-1] in cells:
                return True
            if len(toks) > 1 and toks[-1] == "powlo_analog":
                return True           # the analog top instantiates every block (top/powlo_analog.sp)
        m = re.match(r"^\.inc(?:lude)?\s+\"?([^\"\s]+)", s, re.I)
        if m:
            inc = m.group(1)
            if not os.path.isabs(inc):
                inc = os.path.join(os.path.dirname(path), inc)
            if "/libs.tech/" in inc or os.path.basename(inc) in ("cells.spice", "header.spice"):
                continue
            if instantiates(inc, cells, seen):
                return True
    return False


# ---------------------------------------------------------------- formatting

def num(v, nd=None):
    if v is None:
        return NOT_IN_RUN
    if nd is not None:
        return f"{v:.{nd}f}"
    a = abs(v)
    if a == 0:
        return "0"
    if a >= 100:
        return f"{v:.1f}"
    if a >= 10:
        return f"{v:.2f}"
    if a >= 1:
        return f"{v:.3f}"
    return f"{v:.4g}"


def table(head, rows):
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for r in rows:
        out.append("| " + " | ".join(str(c) for c in r) + " |")
    return "\n".join(out)


def limit_text(spec):
    lo, hi = spec.get("min"), spec.get("max")
    u = (" " + spec["unit"]) if spec.get("unit") else ""
    g = lambda x: f"{x:g}"
    if lo is not None and hi is not None:
        return f"{g(lo)} to {g(hi)}{u}"
    if hi is not None:
        return f"<= {g(hi)}{u}"
    if lo is not None:
        return f">= {g(lo)}{u}"
    return "reported"


# ---------------------------------------------------------------- the rows of the specification

def mark_of_figure(run, figure):
    bench = figure.split(".")[0]
    if bench == "model":
        return "model" if figure != "model.area_mm2" else "layout and estimate"
    if bench == "logic":
        return "RTL"
    if bench == "flow":
        return "routed logic"
    if bench == "loop":
        if figure == "loop.step_error_pct":
            return run.deck_mark("loop", ["loop_step.sp"]) + " against model"
        return run.deck_mark("loop", ["loop_cold.sp", "loop_step.sp"])
    return run.deck_mark(bench, ["run.sp"])


def rows_table(run):
    head = ["row", "figure", "limit", "mark"] + CORNERS + ["status"]
    rows = []
    for spec in run.limits["spec"]:
        name = spec["name"]
        judged = spec.get("corners", CORNERS)
        cells = []
        for c in CORNERS:
            if c not in judged:
                cells.append("")
                continue
            vals = run.values.get((name, c))
            samp = run.samples.get((name, c))
            if samp:
                worst = max(samp) if "max" in spec else min(samp)
                cells.append(f"{worst:.5g} (worst of {len(samp)} samples)")
            elif vals:
                cells.append(f"{vals[0]:.5g}" if len(vals) == 1 else f"{min(vals):.5g} to {max(vals):.5g}")
            else:
                cells.append(NOT_IN_RUN)
        it = run.items.get(name)
        if it is None:
            status = "stretch: " if spec.get("stretch") else ""
            vals = [v for c in judged for v in run.values.get((name, c), [])]
            status += ("reported" if "min" not in spec and "max" not in spec else "met") if vals else NOT_IN_RUN
        elif it["status"] == "pass":
            status = "met"
        elif it.get("pending"):
            status = "pending: " + it["pending"]
        else:
            status = f"{it['status']}: {it['text']}"
        if spec.get("stretch") and it is None and status.startswith("stretch: met"):
            lim_ok = all(ok(v, spec) for c in judged for v in run.values.get((name, c), []))
            status = "stretch: met" if lim_ok else "stretch: not met"
        rows.append([name, spec["figure"], limit_text(spec), mark_of_figure(run, spec["figure"])] + cells + [status])
    return table(head, rows)


def model_margins(run):
    """Each row the model judges, its worst figure's margin to the limit beside the model's own
    measured disagreement with the transistor loop (loop.step_error_pct, row model_agreement)."""
    dis = {c: run.values.get(("model_agreement", c)) for c in CORNERS}
    dis = {c: max(v) for c, v in dis.items() if v}
    worst_dis = max(dis.values()) if dis else None
    rows = []
    for spec in run.limits["spec"]:
        fig = spec["figure"]
        if not fig.startswith("model.") or fig == "model.area_mm2":
            continue
        judged = spec.get("corners", CORNERS)
        for side in ("min", "max"):
            lim = spec.get(side)
            if lim is None:
                continue
            vals = [v for c in judged for v in run.values.get((spec["name"], c), [])]
            if not vals:
                rows.append([spec["name"], f"{side} {lim:g} {spec.get('unit', '')}", NOT_IN_RUN, ""])
                continue
            w = min(vals) if side == "min" else max(vals)
            if lim == 0:
                rows.append([spec["name"], f"{side} {lim:g}", f"{w:.5g}", "a count: met or not"])
            else:
                d = w - lim if side == "min" else lim - w
                unit = spec.get("unit", "")
                share = "" if "dB" in unit else f" ({d / abs(lim) * 100:.1f} % of the limit)"
                rows.append([spec["name"], f"{side} {lim:g} {unit}", f"{w:.5g}", f"{d:.4g} {unit}{share}"])
    text = ("The rows marked model are judged on the C++ loop model, fitted at each corner. The model's "
            "measured disagreement with the transistor loop on the 100 ps reference step "
            "(loop.step_error_pct, row model_agreement): "
            + (", ".join(f"{c} {v:.2f} %" for c, v in dis.items()) if dis else NOT_IN_RUN)
            + ". Beside it, each model-judged row's worst figure over its corners and its margin "
              "to the limit (and as a share of the limit, but for a figure in dB); a margin smaller than the disagreement is a row "
              "the transistors could miss where the model meets it (the disagreement is a step "
              "response's, not each figure's: a guide, not a bound).")
    return text, worst_dis, table(["row", "limit", "worst figure", "margin"], rows)


def ok(v, spec):
    return (spec.get("min") is None or v >= spec["min"]) and (spec.get("max") is None or v <= spec["max"])


# ---------------------------------------------------------------- the model's phase noise curve

def model_curves(run, binary, work):
    """corner -> dict with the closed-loop curve read at 100 kHz, 1 MHz, 10 MHz (without and with
    the stated reference), and the binary's own jitter_ps / pn_1mhz_dbc_hz to check against the
    run's; or a string saying why not."""
    out = {}
    for c in CORNERS:
        params = os.path.join(run.spec, "model", c, "model_params.txt")
        if not os.path.exists(params):
            out[c] = None
            continue
        if not os.access(binary, os.X_OK):
            out[c] = f"not computed: {os.path.relpath(binary, ROOT)} is not built (make model)"
            continue
        d = os.path.join(work, c)
        os.makedirs(d, exist_ok=True)
        csvp = os.path.join(d, "model_pn.csv")
        r = subprocess.run([binary, params, "all", csvp], capture_output=True, text=True)
        if r.returncode != 0 or not os.path.exists(csvp):
            out[c] = f"not computed: the model binary failed on this corner's parameters ({r.stderr.strip()[:80]})"
            continue
        printed = {}
        for line in r.stdout.splitlines():
            m = FIG.match(line.strip())
            if m:
                printed.setdefault(m.group(1), float(m.group(2)))
        with open(csvp) as f:
            rows = list(csv.DictReader(f))
        fs = [float(x["f_hz"]) for x in rows]
        res = {"printed": printed}
        for f0, tag in ((1e5, "100k"), (1e6, "1m"), (1e7, "10m")):
            own = interp(fs, [float(x["total_dbc_hz"]) for x in rows], f0)
            ref = interp(fs, [float(x["ref_dbc_hz"]) for x in rows], f0)
            res[tag] = own
            res[tag + "_ref"] = 10 * math.log10(10 ** (own / 10) + 10 ** (ref / 10))
        out[c] = res
    return out


def interp(fs, ys, f0):
    for i in range(1, len(fs)):
        if fs[i - 1] <= f0 <= fs[i]:
            a, b = math.log10(fs[i - 1]), math.log10(fs[i])
            t = (math.log10(f0) - a) / (b - a)
            return ys[i - 1] + t * (ys[i] - ys[i - 1])
    raise ValueError(f"{f0} Hz outside the curve")


# ---------------------------------------------------------------- the designer's figures

def designer_tables(run, curves):
    """list of (title, note, rows); each row: label, mark, per-corner cells, source"""
    def per(bench, fn, only=None):
        cells = []
        for c in CORNERS:
            if not run.ran(bench, c) or (only and c not in only):
                cells.append("")
                continue
            try:
                v = fn(c)
            except (TypeError, ValueError, ZeroDivisionError):
                v = None
            cells.append(NOT_IN_RUN if v is None else v)
        return cells

    def f(bench, name, nd=None, which=-1):
        return lambda c: (None if run.fig(bench, c, name, which) is None else num(run.fig(bench, c, name, which), nd))

    def pair(bench, a, b, nd=None, sep=" / "):
        def g(c):
            x, y = run.fig(bench, c, a), run.fig(bench, c, b)
            return None if x is None or y is None else f"{num(x, nd)}{sep}{num(y, nd)}"
        return g

    def bands_row(code):
        def g(c):
            p = os.path.join(run.spec, "vco", c, "bands.csv")
            if not os.path.exists(p):
                return None
            with open(p) as fh:
                for r in csv.DictReader(fh):
                    if int(r["code"]) == code and r["f_0v5_ghz"] and r["f_1v3_ghz"]:
                        return f"{float(r['f_0v5_ghz']):.3f} / {float(r['f_1v3_ghz']):.3f}"
            return None
        return g

    def at_point(kind):
        def g(c):
            F = run.figs("model", c) or {}
            if kind == "bw_min":
                v = min(F.get("bandwidth_mhz", []), default=None)
            elif kind == "bw_max":
                v = max(F.get("bandwidth_mhz", []), default=None)
            else:
                v = F.get("phase_margin_deg", [None])[-1]
            b, vt = F.get(f"{kind}_band", [None])[-1], F.get(f"{kind}_vtune_v", [None])[-1]
            if v is None or b is None or vt is None:
                return None
            return f"{num(v)} (band {int(b)}, {vt:.2f} V)"
        return g

    def kv_point(kind):
        def g(c):
            k, b, vt = (run.fig("model", c, f"{kind}_kvco_mhz_v"), run.fig("model", c, f"{kind}_band"),
                        run.fig("model", c, f"{kind}_vtune_v"))
            return None if None in (k, b, vt) else f"{num(k)} (band {int(b)}, {vt:.2f} V)"
        return g

    def lock3(c):
        v = [run.fig("model", c, f"lock_us_{r}") for r in (146, 150, 154)]
        b = [run.fig("model", c, f"band_{r}") for r in (146, 150, 154)]
        if None in v:
            return None
        return " / ".join(num(x, 2) for x in v) + " (bands " + " / ".join("?" if x is None else str(int(x)) for x in b) + ")"

    def curve(tag):
        def g(c):
            r = curves.get(c)
            if r is None:
                return None
            if isinstance(r, str):
                return r
            return f"{r[tag]:.1f}"
        return g

    def pe_nominal(c):
        return run.fig("pfdcp", c, "static_phase_error_ps")

    def spe_worst(c):
        s = run.samples.get(("static_phase_error", c))
        return None if not s else f"{num(max(s))} ({len(s)} samples)"

    def power_blocks(c):
        F = run.figs("loop", c) or {}
        parts = [(k[len("power_"):-len("_mw")], v[-1]) for k, v in F.items()
                 if k.startswith("power_") and k.endswith("_mw") and k != "power_mw"]
        if not parts:
            return "not measured in this run"
        return ", ".join(f"{n} {num(v)}" for n, v in parts)

    def logic_mw(c):
        v = run.fig("loop", c, "logic_mw")
        return "not measured in this run" if v is None else num(v)

    def vco_ma_mw(c):
        i = run.fig("vco", c, "ivdd_ma")
        vdd = run.corner_defs[c]["vdd"]
        return None if i is None else f"{num(i)} mA, {num(i * vdd)} mW"

    def jitter_rss_ref(c):
        j, jr = run.fig("model", c, "jitter_ps"), run.fig("model", c, "jitter_ref_ps")
        return None if None in (j, jr) else num(math.hypot(j, jr))

    def ref_headroom(c):
        # the reference profile's own jitter scales with its amplitude: the profile must be this
        # many dB quieter for the total (own and reference, root-sum-square) to stay at the row's
        # limit
        lim = next(s["max"] for s in run.limits["spec"] if s["name"] == "jitter")
        j, jr = run.fig("model", c, "jitter_ps"), run.fig("model", c, "jitter_ref_ps")
        if None in (j, jr) or j >= lim:
            return None
        return f"{20 * math.log10(jr / math.sqrt(lim ** 2 - j ** 2)):.1f}"

    def supply_density(c):
        # supply noise, white above the loop's lowest bandwidth fc up to 75 MHz, turned into
        # frequency by the pushing K: S_phi(f) = (K Sv / f)^2, sigma_phi^2 = K^2 Sv^2 (1/fc - 1/75 MHz),
        # sigma_t = sigma_phi / (2 pi 4.8 GHz); Sv that takes the jitter (root-sum-square with
        # the model's) to the row's limit
        lim = next(s["max"] for s in run.limits["spec"] if s["name"] == "jitter")
        k = run.fig("vco", c, "pushing_mhz_v")
        bw = min((run.figs("model", c) or {}).get("bandwidth_mhz", []), default=None)
        j = run.fig("model", c, "jitter_ps")
        if None in (k, bw, j) or j >= lim:
            return None
        st = math.sqrt(lim ** 2 - j ** 2) * 1e-12
        sphi = 2 * math.pi * 4.8e9 * st
        sv = sphi / (k * 1e6 * math.sqrt(1 / (bw * 1e6) - 1 / 75e6))
        return f"{sv * 1e6:.2f}"

    def area_drawn(c):
        F = run.figs("model", c) or {}
        parts = [(k[len("area_drawn_"):-len("_um2")], v[-1]) for k, v in F.items()
                 if k.startswith("area_drawn_") and k.endswith("_um2")]
        return None if not parts else ", ".join(f"{n} {v:.1f} um2" for n, v in parts)

    vco_m = run.deck_mark("vco", ["run.sp"])
    pfd_m = run.deck_mark("pfdcp", ["run.sp"])
    loop_m = run.deck_mark("loop", ["loop_cold.sp", "loop_step.sp"])
    pc_m = run.deck_mark("pcheck", ["run.sp"])
    bias_m = run.deck_mark("model", ["fit_bias_*.sp"])
    osc_noise_m = run.deck_mark("model", ["noise_osc.sp", "noise_isf_*.sp"])
    blocks_m = run.deck_mark("loop", ["blocks_op.sp"])

    T = []
    T.append(("Oscillator and tuning", "", [
        ["lowest band (code 31) at vtune 0.5 / 1.3 V (GHz)", vco_m, per("vco", bands_row(31)), "vco: bands.csv"],
        ["highest band (code 0) at vtune 0.5 / 1.3 V (GHz)", vco_m, per("vco", bands_row(0)), "vco: bands.csv"],
        ["margin past 4.68 GHz below / 4.92 GHz above (%)", vco_m, per("vco", pair("vco", "margin_low_pct", "margin_high_pct", 2)), "vco: margin_low_pct, margin_high_pct"],
        ["narrowest band: of those holding a lock point / of all (MHz)", vco_m, per("vco", pair("vco", "band_width_lock_min_mhz", "band_width_min_mhz", 1)), "vco: band_width_lock_min_mhz, band_width_min_mhz"],
        ["Kvco over the lock points, least / greatest (MHz/V; 0.2 V steps in the band nearest 4.8 GHz and 0.4 V chords of every band holding a lock point)", vco_m, per("vco", pair("vco", "kvco_min_mhz_v", "kvco_max_mhz_v", 1)), "vco: kvco_min_mhz_v, kvco_max_mhz_v"],
        ["Kvco, local slope (+-0.05 V), least / greatest over every lock point the model judges (MHz/V)", "model", per("model", pair("model", "kvco_lock_min_mhz_v", "kvco_lock_max_mhz_v", 1)), "model: kvco_lock_min_mhz_v, kvco_lock_max_mhz_v"],
        ["Kvco, local slope (+-0.05 V) at the lowest-bandwidth lock point (MHz/V)", "model", per("model", kv_point("bw_min")), "model: bw_min_kvco_mhz_v"],
        ["Kvco, local slope at the highest-bandwidth lock point (MHz/V)", "model", per("model", kv_point("bw_max")), "model: bw_max_kvco_mhz_v"],
        ["Kvco at the noise point, the band nearest 4.8 GHz (MHz/V)", "model", per("model", kv_point("noise")), "model: noise_kvco_mhz_v"],
        ["Kvco of the oscillator alone (no buffer, no divider) at vtune 0.5 / 0.9 / 1.3 V (MHz/V)", pfd_m, per("pfdcp", lambda c: None if run.fig("pfdcp", c, "kvco_mhz_v") is None else f"{num(run.fig('pfdcp', c, 'kvco_0p5_mhz_v'), 1)} / {num(run.fig('pfdcp', c, 'kvco_mhz_v'), 1)} / {num(run.fig('pfdcp', c, 'kvco_1p3_mhz_v'), 1)} (band {int(run.fig('pfdcp', c, 'band_code'))})"), "pfdcp: kvco_*_mhz_v, band_code"],
        ["vtune's input capacitance, largest of 0.5 / 0.9 / 1.3 V (fF)", vco_m, per("vco", f("vco", "vtune_cap_ff", 0)), "vco: vtune_cap_ff"],
        ["output on 50 Ohm after the 10 nF coupling, band nearest 4.8 GHz at vtune 0.9 V: peak (mV); power (dBm)", vco_m, per("vco", pair("vco", "out_pk_mv", "out_dbm", 1)), "vco: out_pk_mv, out_dbm"],
        ["oscillator and buffer supply, largest over the band runs", vco_m, per("vco", vco_ma_mw), "vco: ivdd_ma (times the corner's vdd)"],
        ["largest 3.3 V varactor voltage (V; not a row)", vco_m, per("vco", f("vco", "max_varactor_3v3_v", 3)), "vco: max_varactor_3v3_v"],
    ]))
    T.append(("Loop dynamics", "", [
        ["pump code; lock points judged", "model", per("model", lambda c: None if run.fig("model", c, "ac_pump_code") is None else f"{int(run.fig('model', c, 'ac_pump_code'))}; {int(run.fig('model', c, 'ac_lock_points'))}"), "model: ac_pump_code, ac_lock_points"],
        ["bandwidth, lowest (MHz)", "model", per("model", at_point("bw_min")), "model: bandwidth_mhz, bw_min_band, bw_min_vtune_v"],
        ["bandwidth, highest (MHz)", "model", per("model", at_point("bw_max")), "model: bandwidth_mhz, bw_max_band, bw_max_vtune_v"],
        ["phase margin, lowest (deg)", "model", per("model", at_point("pm_min")), "model: phase_margin_deg, pm_min_band, pm_min_vtune_v"],
        ["pump current at the design code, held vctrl (uA); share left on the filter", pfd_m, per("pfdcp", lambda c: None if run.fig("pfdcp", c, "icp_ua") is None else f"{num(run.fig('pfdcp', c, 'icp_ua'), 1)}; {num(run.fig('pfdcp', c, 'icp_share'), 3)}"), "pfdcp: icp_ua, icp_share"],
        ["Icp x R1 at -40 / 27 / 125 C (V)", pfd_m, per("pfdcp", lambda c: None if run.fig("pfdcp", c, "icp_r1_v_27") is None else f"{num(run.fig('pfdcp', c, 'icp_r1_v_m40'), 3)} / {num(run.fig('pfdcp', c, 'icp_r1_v_27'), 3)} / {num(run.fig('pfdcp', c, 'icp_r1_v_125'), 3)}"), "pfdcp: icp_r1_v_m40, _27, _125"],
        ["filter zero / second pole / third pole, with the varactors (MHz)", pfd_m, per("pfdcp", lambda c: None if run.fig("pfdcp", c, "lpf_zero_mhz") is None else f"{num(run.fig('pfdcp', c, 'lpf_zero_mhz'), 3)} / {num(run.fig('pfdcp', c, 'lpf_pole2_mhz'), 2)} / {num(run.fig('pfdcp', c, 'lpf_pole3_mhz'), 1)}"), "pfdcp: lpf_zero_mhz, lpf_pole2_mhz, lpf_pole3_mhz"],
        ["detector reset pulse (ps)", pfd_m, per("pfdcp", f("pfdcp", "reset_ps", 1)), "pfdcp: reset_ps"],
    ]))
    T.append(("Phase noise and jitter (band nearest 4.8 GHz)", "", [
        ["closed loop L(100 kHz), own sources (dBc/Hz)", "model", per("model", curve("100k")), "model binary on model_params.txt: total_dbc_hz"],
        ["closed loop L(1 MHz), own sources (dBc/Hz)", "model", per("model", curve("1m")), "the same curve"],
        ["closed loop L(10 MHz), own sources (dBc/Hz)", "model", per("model", curve("10m")), "the same curve"],
        ["closed loop L(100 kHz / 1 MHz / 10 MHz) with the stated reference (dBc/Hz)", "model", per("model", lambda c: (curves[c] if isinstance(curves.get(c), str) else (None if curves.get(c) is None else f"{curves[c]['100k_ref']:.1f} / {curves[c]['1m_ref']:.1f} / {curves[c]['10m_ref']:.1f}"))), "the same curve, total_dbc_hz and ref_dbc_hz summed"],
        ["L(1 MHz) as the model bench printed it (row phase_noise_1mhz)", "model", per("model", f("model", "pn_1mhz_dbc_hz", 2)), "model: pn_1mhz_dbc_hz"],
        ["L(100 kHz) / L(10 MHz) as the model bench printed them (dBc/Hz)", "model", per("model", pair("model", "pn_100khz_dbc_hz", "pn_10mhz_dbc_hz", 2)), "model: pn_100khz_dbc_hz, pn_10mhz_dbc_hz"],
        ["jitter 10 kHz to 75 MHz, own sources (ps rms; row jitter)", "model", per("model", f("model", "jitter_ps", 3)), "model: jitter_ps"],
        ["jitter by source: oscillator / pump / filter resistors / dividers and detector (ps)", "model", per("model", lambda c: None if run.fig("model", c, "jitter_vco_ps") is None else " / ".join(num(run.fig("model", c, k), 3) for k in ("jitter_vco_ps", "jitter_cp_ps", "jitter_r_ps", "jitter_div_ps"))), "model: jitter_vco_ps, jitter_cp_ps, jitter_r_ps, jitter_div_ps"],
        ["the stated reference profile alone (ps); its L at 1 MHz offset from 150 MHz (dBc/Hz)", "model", per("model", lambda c: None if run.fig("model", c, "jitter_ref_ps") is None else f"{num(run.fig('model', c, 'jitter_ref_ps'), 2)}; {num(run.fig('model', c, 'ref_1mhz_dbc_hz'), 0)}"), "model: jitter_ref_ps, ref_1mhz_dbc_hz"],
        ["jitter with the stated reference, root-sum-square (ps)", "derived", per("model", jitter_rss_ref), "sqrt(jitter_ps^2 + jitter_ref_ps^2)"],
        ["how much quieter than the stated profile a reference must be for the total to stay at the jitter row's limit (dB)", "derived", per("model", ref_headroom), "20 log10(jitter_ref_ps / sqrt(limit^2 - jitter_ps^2))"],
        ["free-running oscillator L(100 kHz / 1 MHz / 10 MHz) (dBc/Hz)", osc_noise_m, per("model", lambda c: None if run.fig("model", c, "vco_pn_1mhz_dbc_hz") is None else f"{num(run.fig('model', c, 'vco_pn_100khz_dbc_hz'), 1)} / {num(run.fig('model', c, 'vco_pn_1mhz_dbc_hz'), 1)} / {num(run.fig('model', c, 'vco_pn_10mhz_dbc_hz'), 1)}"), "model bench's oscillator noise decks: vco_pn_*_dbc_hz"],
        ["temperature drift: the vtune change holding a lock's frequency from -40 to 125 C and back, worst band (mV; row temperature_drift; tt, slow, fast)", vco_m, per("vco", f("vco", "drift_mv", 1), ["tt", "slow", "fast"]), "vco: drift_mv"],
        ["temperature drift in the band nearest 4.8 GHz (mV); worst band (code)", vco_m, per("vco", lambda c: None if run.fig("vco", c, "drift_near_band_mv") is None else f"{num(run.fig('vco', c, 'drift_near_band_mv'), 1)}; {int(run.fig('vco', c, 'drift_band'))}", ["tt", "slow", "fast"]), "vco: drift_near_band_mv, drift_band"],
        ["Kvco in the band nearest 4.8 GHz at vdd 1.71 V, least / greatest of 0.2 V steps (MHz/V); least at 1.89 V", vco_m, per("vco", lambda c: None if run.fig("vco", c, "kvco_1v71_min_mhz_v") is None else f"{num(run.fig('vco', c, 'kvco_1v71_min_mhz_v'), 1)} / {num(run.fig('vco', c, 'kvco_1v71_max_mhz_v'), 1)}; {num(run.fig('vco', c, 'kvco_1v89_min_mhz_v'), 1)}", ["fast_hot"]), "vco: kvco_1v71_min_mhz_v, kvco_1v71_max_mhz_v, kvco_1v89_min_mhz_v"],
        ["white supply noise that alone would take the jitter to the row's limit (uV/rtHz, above the loop's lowest bandwidth)", "derived", [supply_density(c) if run.ran("vco", c) and run.ran("model", c) else "" for c in CORNERS], "2 pi 4.8 GHz sqrt(limit^2 - jitter_ps^2) / (pushing sqrt(1/bandwidth_min - 1/75 MHz))"],
    ]))
    T.append(("Spurs and phase error", "", [
        ["reference spur, balanced ripple on vtune (dBc; row reference_spur)", pfd_m, per("pfdcp", f("pfdcp", "spur_dbc", 2)), "pfdcp: spur_dbc"],
        ["locked transistor loop, output sideband at fref / fref/2 (dBc)", loop_m, per("loop", pair("loop", "spur_dbc_out", "spur_half_dbc_out", 1)), "loop: spur_dbc_out, spur_half_dbc_out"],
        ["static phase error in lock on the real filter, nominal part (ps; worst of vctrl 0.5, 0.9, 1.3 V)", pfd_m, per("pfdcp", lambda c: None if pe_nominal(c) is None else num(pe_nominal(c), 2)), "pfdcp (nominal run): static_phase_error_ps"],
        ["offset in lock at vctrl 0.5 / 0.9 / 1.3 V, nominal (ps; fb later than ref positive)", pfd_m, per("pfdcp", lambda c: None if run.fig("pfdcp", c, "offset_lock_0p5_ps") is None else " / ".join(num(run.fig("pfdcp", c, f"offset_lock_{v}_ps"), 2) for v in ("0p5", "0p9", "1p3"))), "pfdcp: offset_lock_0p5_ps, _0p9_ps, _1p3_ps"],
        ["static phase error in lock, worst mismatch sample (ps)", pfd_m, per("pfdcp", spe_worst), "values.csv: static_phase_error samples"],
        ["the pump's own offset with vctrl held, nominal (ps; worst of the three)", pfd_m, per("pfdcp", f("pfdcp", "static_phase_error_held_ps", 2)), "pfdcp: static_phase_error_held_ps"],
        ["locked transistor loop, mean detector phase error, last two windows (ps)", loop_m, per("loop", pair("loop", "phase_error_win1_ps", "phase_error_win2_ps", 2)), "loop: phase_error_win1_ps, phase_error_win2_ps"],
    ]))
    T.append(("Timing", "", [
        ["cold start to lock at 146.25 / 150 / 153.75 MHz (us)", "model", per("model", lock3), "model: lock_us_146, lock_us_150, lock_us_154, band_*"],
        ["reference stopped from lock at 150 MHz, held low / held high: last edge to lock low (us; row ref_loss_detect)", "model", per("model", pair("model", "ref_loss_us_low", "ref_loss_us_high", 4)), "model: ref_loss_us_low, ref_loss_us_high"],
        ["relock after +0.5 % / -0.5 % (us)", "model", per("model", pair("model", "relock_us_up", "relock_us_dn", 3)), "model: relock_us_up, relock_us_dn"],
        ["relock in the lowest-Kvco band, +0.5 % / -0.5 % (us)", "model", per("model", pair("model", "lowkvco_relock_us_up", "lowkvco_relock_us_dn", 3)), "model: lowkvco_relock_us_*"],
        ["bias ready: 10 ns ramp / 10 us ramp / pd release (ns)", bias_m, per("model", lambda c: None if run.fig("model", c, "bias_ready_pd_ns") is None else " / ".join(num(run.fig("model", c, k), 0) for k in ("bias_ready_ramp10ns_ns", "bias_ready_ramp10us_ns", "bias_ready_pd_ns"))), "model: bias_ready_*_ns"],
        ["bias ready, slowest (ns)", bias_m, per("model", f("model", "bias_ready_ns", 0)), "model: bias_ready_ns"],
        ["transistor loop, hold release to lock from vmid (us)", loop_m, per("loop", f("loop", "lock_time_us", 3)), "loop: lock_time_us"],
        ["phase check width, up / dn (ns; row phase_check_width is the larger)", pc_m, per("pcheck", pair("pcheck", "width_up_ns", "width_dn_ns", 3)), "pcheck: width_up_ns, width_dn_ns"],
    ]))
    T.append(("Power", "Total: the transistor deck's average supply power over its last 0.3 us in lock (the loop bench; row power at tt). By block and the logic: only if the run's loop bench printed them. The block benches' own supply figures below are not in lock and do not add up to the total.", [
        ["total in lock (mW)", loop_m, per("loop", f("loop", "power_mw", 2)), "loop: power_mw"],
        ["by block (mW)", loop_m, per("loop", power_blocks), "loop: power_BLOCK_mw"],
        ["logic, pll_ctrl (mW)", "estimate", per("loop", logic_mw), "loop: logic_mw"],
        ["bias, window comparator, hold switch, operating point (mW)", blocks_m, per("loop", f("loop", "blocks_mw", 3)), "loop: blocks_mw"],
        ["pfd and pump, balanced at vctrl 0.9 V (mW)", pfd_m, per("pfdcp", f("pfdcp", "pfdcp_power_mw", 2)), "pfdcp: pfdcp_power_mw"],
    ]))
    T.append(("Area", "Printed by the model bench at every corner; shown at tt, the row's corner.", [
        ["drawn blocks, layout bounding boxes", "layout", per("model", area_drawn, ["tt"]), "model: area_drawn_*_um2"],
        ["every other block, estimate (mm2): device areas x 3 and a 0.09 mm2 coil; no logic", "estimate", per("model", f("model", "area_estimated_mm2", 3), ["tt"]), "model: area_estimated_mm2"],
        ["total (mm2; row area)", "layout and estimate", per("model", f("model", "area_mm2", 3), ["tt"]), "model: area_mm2"],
    ]))
    return T


def drawn_table(run):
    rows = []
    parent = os.path.dirname(run.folder)
    for cell in run.drawn:
        d = os.path.join(parent, cell)
        if not os.path.isdir(d):
            rows.append([cell, NOT_IN_RUN, "", "", "", "", "", ""])
            continue
        vals, lim = {}, ""
        p = os.path.join(d, "spec", "values.csv")
        if os.path.exists(p):
            with open(p) as fh:
                for r in csv.DictReader(fh):
                    vals[r["where"]] = float(r["value"])
        lp = os.path.join(ROOT, "signoff", f"{cell}.limits.toml")
        if os.path.exists(lp):
            with open(lp, "rb") as fh:
                lt = tomllib.load(fh)
            lim = "; ".join(limit_text(s) for s in lt.get("spec", []))
        rep = {}
        rp = os.path.join(d, "report.json")
        if os.path.exists(rp):
            with open(rp) as fh:
                rep = json.load(fh)
        chk = rep.get("checks", {})
        area = chk.get("lvs", {}).get("figures", {}).get(f"{cell}.area_um2", {}).get("value")
        wiring = chk.get("pex", {}).get("figures", {}).get(f"{cell}.wiring_fF", {}).get("value")
        sens = " / ".join(num(vals.get(c), 1) if c in vals else NOT_IN_RUN for c in ("tt", "slow", "fast"))
        rows.append([cell, sens, lim, chk.get("drc", {}).get("status", NOT_IN_RUN), chk.get("lvs", {}).get("status", NOT_IN_RUN),
                     NOT_IN_RUN if wiring is None else f"{wiring:.1f} fF",
                     NOT_IN_RUN if area is None else f"{area:.1f} um2", rep.get("verdict", NOT_IN_RUN)])
    return table(["block", "sensitivity tt / slow / fast (mV)", "limit", "drc", "lvs", "wiring (pex)", "area", "verdict"], rows)


def marks_note(run):
    lines = []
    for b in ["loop", "model", "vco", "chain", "pfdcp", "pcheck"]:
        cs = [c for c in CORNERS if run.ran(b, c)]
        if not cs:
            lines.append(f"- {b}: not in this run")
            continue
        ext = run.extracted_cells(b, cs[0])
        ext_s = ", ".join(ext) if ext else "none"
        lines.append(f"- {b} (ran at {', '.join(cs)}): drawn blocks from their extraction: {ext_s}")
    return "\n".join(lines)


def generate(run, commit, date, curves, binary):
    rep = run.report
    out = []
    out.append(f"Generated by tools/datasheet.py from the whole sign-off run of commit {commit} ({date}): "
               f"`signoff run signoff/powlo.toml`, verdict SIGNOFF {rep.get('verdict', '?')}; "
               f"folder spec/ of that run. Corners: "
               + "; ".join(f"{n} ({c['process']}, {c['vdd']:g} V, {c['temp']:g} C"
                           + (f", {c['res']} R and C" if c.get("res") else "") + ")"
                           for n, c in run.corner_defs.items()) + ".")
    out.append("")
    out.append("A blank cell: the row is not judged, or the bench does not run, at that corner. "
               "\"not in this run\": the bench ran there but the run holds no such figure.")
    out.append("")
    out.append("Which benches simulated the drawn blocks from their extraction (their cells.spice in this run):")
    out.append("")
    out.append(marks_note(run))
    out.append("")
    out.append("### The specification's rows")
    out.append("")
    out.append(rows_table(run))
    out.append("")
    out.append("Bandwidth: lowest to highest over every lock point; both must lie within the limit. "
               "Static phase error: the worst magnitude of the mismatch samples (the nominal part below).")
    out.append("")
    mtext, _, mtable = model_margins(run)
    out.append("### The model-judged rows' margins")
    out.append("")
    out.append(mtext)
    out.append("")
    out.append(mtable)
    out.append("")
    note = []
    for c in CORNERS:
        r = curves.get(c)
        if isinstance(r, dict):
            j_run, j_bin = run.fig("model", c, "jitter_ps"), r["printed"].get("jitter_ps")
            if j_run is not None and j_bin is not None and abs(j_run - j_bin) > 5e-4:
                note.append(f"{c}: the model binary gives jitter {j_bin:.4f} ps against the run's {j_run:.4f} ps")
    out.append("### The designer's figures")
    out.append("")
    out.append(f"Phase noise curves: {os.path.relpath(binary, ROOT)} of this tree run on each corner's "
               "model_params.txt of the run (`powlo_model PARAMS all CSV`, as `make plots` does) and read "
               "at the offset, linear in log f between the curve's points (200 a decade). \"Own sources\": "
               "oscillator, pump, filter resistors, dividers and detector; the reference apart. "
               + ("The binary's jitter agrees with the run's at every corner (within 0.0005 ps)."
                  if not note and any(isinstance(v, dict) for v in curves.values())
                  else ("Check: " + "; ".join(note) + "." if note else "")))
    out.append("")
    for title, text, rows in designer_tables(run, curves):
        out.append(f"#### {title}")
        out.append("")
        if text:
            out.append(text)
            out.append("")
        out.append(table(["figure", "mark"] + CORNERS + ["source in the run"], [[r[0], r[1]] + r[2] + [r[3]] for r in rows]))
        out.append("")
    out.append("### The drawn blocks, each in its own configuration")
    out.append("")
    out.append("`signoff run signoff/CELL.toml` of the same CI run (its folder CELL beside the run's folder), "
               "on the block's extraction with its neighbour's input as a fixture (mark: extracted). Sensitivity: the "
               "largest, over the block's input range, of the smallest input sine (peak, a side) that it divides or converts.")
    out.append("")
    out.append(drawn_table(run))
    return "\n".join(out) + "\n"


def main(argv):
    args, opts = [], {}
    it = iter(argv)
    for a in it:
        if a in ("--into", "--model", "--work"):
            opts[a] = next(it)
        else:
            args.append(a)
    if len(args) != 3:
        sys.exit(__doc__)
    folder, commit, date = args
    run = Run(folder)
    binary = os.path.abspath(opts.get("--model", os.path.join(ROOT, "build", "model", "powlo_model")))
    work = os.path.abspath(opts.get("--work", os.path.join(ROOT, "build", "datasheet")))
    curves = model_curves(run, binary, work)
    body = generate(run, commit, date, curves, binary)
    begin = (f"{BEGIN}: written by tools/datasheet.py from the run of commit {commit} ({date}); "
             f"`make datasheet RUN=... COMMIT=... DATE=...` rewrites them, do not edit by hand -->")
    if "--into" not in opts:
        sys.stdout.write(body)
        return
    path = opts["--into"]
    with open(path) as f:
        text = f.read()
    i, j = text.find(BEGIN), text.find(END)
    if i < 0 or j < i:
        sys.exit(f"{path}: no marker comments ({BEGIN} ... {END})")
    text = text[:i] + begin + "\n\n" + body + "\n" + text[j:]
    with open(path, "w") as f:
        f.write(text)


if __name__ == "__main__":
    main(sys.argv[1:])
