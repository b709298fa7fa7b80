#!/usr/bin/env python3
"""The modulator on transistors at a sweep of DC inputs (make dc-sweep; outside CI, no signoff row).

    python3 python/levsum/dcsweep.py run DECK
        a signoff command bench, run once for each input of `signoff sim ... --at uin=U1,U2,...`
        ($SIGNOFF_UIN): the whole modulator deck DECK (benches/mod_dc.sp) with the corner's kit lines
        and the listed cells, read by python/levsum/post.py mod; prints uin, ones_density (256 bits
        after 32 settling cycles), density_err (ones_density - (1 + uin)/2), restarts (the
        continuations from checkpoints that modbench.run_deck needed, 0 for a run that went through)
        and cpu_s (the ngspice runs' CPU time, continuations included). A run that stops or leaves
        its output unread prints no density and exits 1.
    python3 python/levsum/dcsweep.py table RUNS OUT --inputs U1,U2,... [--command CMD] [--commit C]
        reads each input's run under RUNS (signoff sim's spec/BENCH/ folder, one <corner>_uin_<U>
        folder an input) and writes the table OUT: each input's density, its error against
        (1 + u)/2, pass (within TOL) or fail, and CPU time, with the command, commit, corner and
        whether each cell was simulated from its extracted netlist or its schematic. Exits 1 if any
        input fails, is missing, or printed no density.
"""

import argparse
import math
import os
import re
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from levsum import modelrun  # noqa: E402
from levsum.measure import MeasureError  # noqa: E402
from levsum.modbench import flatten, run_deck  # noqa: E402
from levsum.post import PostError, post_mod  # noqa: E402

TOL = 0.01       # |density - (1 + u)/2| allowed over the 256 counted cycles (2.56 bits)


class SweepError(Exception):
    pass


def target_density(u):
    """The ideal ones-density of a one-bit modulator at DC input u (a fraction of the reference)."""
    return (1.0 + u) / 2.0


def _cpu_children():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run(deck):
    d = modelrun._env("SIGNOFF_DIR")
    header, netlist = modelrun._env("SIGNOFF_HEADER"), modelrun._env("SIGNOFF_NETLIST")
    uin = float(modelrun._env("SIGNOFF_UIN"))
    flat = os.path.join(d, "mod_deck.sp")
    with open(flat, "w", encoding="utf-8") as f:
        f.write(flatten(deck))
    t0 = _cpu_children()
    try:
        restarts = run_deck(modelrun.assemble(flat, header, netlist), d)
    finally:
        cpu = _cpu_children() - t0
        print(f"cpu_s = {cpu:.6g}")
    density = dict(post_mod(os.path.join(d, "mod")))["ones_density"]
    return [("uin", uin), ("ones_density", density), ("density_err", density - target_density(uin)),
            ("restarts", float(restarts))]


_FIG = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(text):
    """{name: value} of the lines `name = number` in a command bench's output; a name printed twice,
    or a value that is not a finite number, is an error."""
    out = {}
    for ln in text.splitlines():
        m = _FIG.match(ln)
        if not m:
            continue
        name, v = m.groups()
        try:
            x = float(v)
        except ValueError:
            continue
        if not math.isfinite(x):
            raise SweepError(f"{name} = {v}: not a finite number")
        if name in out:
            raise SweepError(f"{name} printed twice")
        out[name] = x
    return out


def judge(u, figures, tol=TOL):
    """One input's row: (density, error, verdict, cpu_s, note). No density, or a printed input that
    is not u, is a failure; so is |density - (1 + u)/2| > tol."""
    cpu = figures.get("cpu_s")
    if "ones_density" not in figures:
        return None, None, "fail", cpu, "no density (the run stopped or its output was not read)"
    if "uin" not in figures or abs(figures["uin"] - u) > 1e-12:
        return None, None, "fail", cpu, f"the run's input is {figures.get('uin')}, not {u}"
    dens = figures["ones_density"]
    if not 0.0 <= dens <= 1.0:
        return dens, None, "fail", cpu, "density outside 0 to 1"
    err = dens - target_density(u)
    return dens, err, ("pass" if abs(err) <= tol else "fail"), cpu, ""


def cell_sources(netlist_text):
    """(extracted, schematic): the cells of a signoff cells.spice, by its '* NAME, extracted by ...'
    comment (extracted) or a bare '* NAME' line before the .subckt (schematic)."""
    ext, sch = [], []
    lines = netlist_text.splitlines()
    for i, ln in enumerate(lines):
        m = re.match(r"\s*\.subckt\s+(\S+)", ln, re.I)
        if not m:
            continue
        name = m.group(1)
        before = lines[max(0, i - 2):i]
        if any(re.match(rf"\*\s*{re.escape(name)},\s*extracted\b", b) for b in before):
            ext.append(name)
        else:
            sch.append(name)
    return ext, sch


def run_folder(runs, corner, u):
    """The run folder of input u under runs: signoff sim names it <corner>_uin_<value> with the value
    as it writes it ('0.0' for an input given as '0'), so the folders are matched by their number.
    None matched gives the plain name (which then reads as missing); two matching is an error."""
    pre = f"{corner}_uin_"
    try:
        names = os.listdir(runs)
    except OSError:
        names = []
    hits = []
    for n in names:
        if n.startswith(pre):
            try:
                if float(n[len(pre):]) == u:
                    hits.append(n)
            except ValueError:
                continue
    if len(hits) > 1:
        raise SweepError(f"{runs}: {len(hits)} run folders for input {u}: {', '.join(sorted(hits))}")
    return os.path.join(runs, hits[0] if hits else f"{pre}{u}")


def _fmt(x, spec):
    return "-" if x is None else format(x, spec)


def table(runs, inputs, corner, command, commit):
    """The table's text and whether every input passed."""
    rows, ok, cells = [], True, None
    for s in inputs:
        u = float(s)
        d = run_folder(runs, corner, u)
        try:
            with open(os.path.join(d, "command.log"), encoding="utf-8") as f:
                figs = read_figures(f.read())
        except OSError:
            figs, note = {}, f"no run folder or log: {d}"
        except SweepError as e:
            figs, note = {}, str(e)
        else:
            note = ""
        dens, err, verdict, cpu, why = judge(u, figs)
        if figs.get("restarts"):
            n = int(figs["restarts"])
            why = "; ".join(x for x in (why, f"stopped, continued from {n} checkpoint{'s' if n > 1 else ''}") if x)
        ok &= verdict == "pass"
        if cells is None:
            try:
                with open(os.path.join(d, "cells.spice"), encoding="utf-8") as f:
                    cells = cell_sources(f.read())
            except OSError:
                pass
        rows.append(f"| {u:+.4f} | {target_density(u):.4f} | {_fmt(dens, '.4f')} | "
                    f"{_fmt(err, '+.4f')} | {verdict} | {_fmt(cpu, '.0f')} | {note or why} |")
    ext, sch = cells or ([], [])
    head = [
        "# The modulator on transistors at DC inputs (make dc-sweep)",
        "",
        "Generated by python/levsum/dcsweep.py table (`make dc-sweep`, outside CI); do not edit by hand.",
        "",
        f"- command: `{command}`",
        f"- commit: {commit}",
        f"- corner: {corner}",
        f"- cells from their extracted netlists: {', '.join(ext) or 'none read'}; "
        f"from their schematics: {', '.join(sch) or 'none read'}",
        f"- each run: 288 cycles after the reset's release; density over the 256 cycles after 32, "
        f"against (1 + u)/2 within {TOL}",
        f"- verdict: {'PASS' if ok else 'FAIL'}",
        "",
        "| u | (1 + u)/2 | density | error | verdict | CPU s | note |",
        "|---|---|---|---|---|---|---|",
    ]
    return "\n".join(head + rows) + "\n", ok


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    ap = argparse.ArgumentParser(prog="dcsweep.py")
    sub = ap.add_subparsers(dest="what", required=True)
    r = sub.add_parser("run")
    r.add_argument("deck")
    t = sub.add_parser("table")
    t.add_argument("runs")
    t.add_argument("out")
    t.add_argument("--inputs", required=True)
    t.add_argument("--corner", default="typ_1p20V_27C")
    t.add_argument("--command", default="make dc-sweep")
    t.add_argument("--commit", default="unknown")
    a = ap.parse_args(argv)
    if a.what == "run":
        try:
            figures = run(a.deck)
        except ValueError:
            print("dcsweep: error: $SIGNOFF_UIN is not a number", file=sys.stderr)
            return 1
        except (modelrun.ModelRunError, PostError, MeasureError) as e:
            print(f"dcsweep: error: {e}", file=sys.stderr)
            return 1
        for name, value in figures:
            print(f"{name} = {value:.6g}")
        return 0
    inputs = [s.strip() for s in a.inputs.split(",") if s.strip()]
    try:
        [float(s) for s in inputs]
    except ValueError:
        print(f"dcsweep: error: --inputs {a.inputs!r} is not a list of numbers", file=sys.stderr)
        return 2
    if not inputs:
        print("dcsweep: error: no inputs", file=sys.stderr)
        return 2
    try:
        text, ok = table(a.runs, inputs, a.corner, a.command, a.commit)
    except SweepError as e:
        print(f"dcsweep: error: {e}", file=sys.stderr)
        return 2
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out, "w", encoding="utf-8") as f:
        f.write(text)
    sys.stdout.write(text)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
