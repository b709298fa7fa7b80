#!/usr/bin/env python3
"""The datasheet's table of rows, written from the figures a whole `signoff run` leaves.

    python3 tools/datasheet_table.py --run "NAME" CONFIG=VALUES.csv [CONFIG=VALUES.csv ...]

CONFIG is a signoff configuration (signoff/levsum.toml), VALUES.csv the spec/values.csv of its run.
For every [[spec]] row of the configuration and its includes, one line: the limit, the figure at each
corner (the worst sample where the row has samples), the margin of the worst figure to its limit (in
the row's unit; negative where missed), what the figure comes from (the model, the schematic, the
extracted layout, or the logic, from the run's netlist column and the row's bench), and the run.
Prints Markdown on standard output; with --into FILE (repeatable) it writes the table into each file
instead, between the lines BEGIN and END below, which each file must hold once. A row with no figure in
the run is printed as 'no value'; a missing file, an unreadable line, a row of the file not in the
configuration or a file without its markers stops it with exit 1 and writes nothing.
"""

import argparse
import csv
import math
import os
import sys
import tomllib

CORNERS = ["typ_1p20V_27C", "slow_1p08V_105C", "slow_1p08V_0C", "fast_1p32V_0C"]
SHORT = {"typ_1p20V_27C": "typ", "slow_1p08V_105C": "slow-hot", "slow_1p08V_0C": "slow-cold",
         "fast_1p32V_0C": "fast"}


BEGIN = "<!-- rows: written by tools/datasheet_table.py from the run named in the table -->"
END = "<!-- end of rows -->"


class TableError(Exception):
    pass


def splice(text, block, name="file"):
    """text with everything between its BEGIN and END lines replaced by block."""
    lines = text.split("\n")
    if lines.count(BEGIN) != 1 or lines.count(END) != 1:
        raise TableError(f"{name}: needs the lines {BEGIN!r} and {END!r} once each")
    b, e = lines.index(BEGIN), lines.index(END)
    if e < b:
        raise TableError(f"{name}: the end marker stands before the begin marker")
    return "\n".join(lines[:b + 1] + block.rstrip("\n").split("\n") + lines[e:])


def load_rows(config):
    """[(row dict)] of the configuration and its included files, in file order."""
    rows, seen = [], set()

    def read(path):
        if path in seen:
            return
        seen.add(path)
        try:
            with open(path, "rb") as f:
                doc = tomllib.load(f)
        except (OSError, tomllib.TOMLDecodeError) as e:
            raise TableError(f"{path}: {e}") from None
        inc = doc.get("include", [])
        for p in [inc] if isinstance(inc, str) else inc:
            read(p)
        rows.extend(doc.get("spec", []))

    read(config)
    return rows


def load_values(path):
    """{row: {corner: (worst value, netlist)}} with the worst of a corner's samples for each row."""
    out = {}
    try:
        with open(path, newline="", encoding="utf-8") as f:
            rd = csv.DictReader(f)
            if rd.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(rd.fieldnames):
                raise TableError(f"{path}: no header row,where,value,unit,netlist")
            for r in rd:
                try:
                    v = float(r["value"])
                except ValueError:
                    raise TableError(f"{path}: row {r['row']}: value {r['value']!r} is not a number") from None
                # "typ_1p20V_27C", "typ_1p20V_27C sample 3" or "typ_1p20V_27C, sigma of 12 samples"
                corner = r["where"].replace(",", " ").split(" ")[0]
                if corner not in CORNERS:
                    raise TableError(f"{path}: row {r['row']}: {r['where']!r} names no corner of the table")
                out.setdefault(r["row"], {}).setdefault(corner, []).append((v, r["netlist"]))
    except OSError as e:
        raise TableError(f"{path}: {e.strerror}") from None
    return out


def margin(v, lo, hi):
    """Distance of v inside its limits (negative outside); the nearer limit counts."""
    m = []
    if lo is not None:
        m.append(v - lo)
    if hi is not None:
        m.append(hi - v)
    return min(m)


def worst(vals, lo, hi):
    """The value of least margin among vals."""
    return min(vals, key=lambda v: margin(v, lo, hi))


# benches that hold none of the drawn cells (int1, ota_fc, cmfb_sc): every block in them is a schematic
NO_DRAWN = {"bias_start", "clkgen_gaps", "comp_decide", "comp_offset", "refsw_tau", "logic_path",
            "ron_switches"}


def source(row, nets):
    """What the row's figure comes from: signoff's netlist column says 'schematic' wherever a bench
    still holds an undrawn block, so the drawn cells are named from the bench."""
    bench = row["figure"].split(".")[0]
    if bench.startswith("sinc3"):
        return "logic (RTL, routed layout)" if bench == "sinc3_flow" else "logic (RTL)"
    if set(nets) <= {"extracted", "layout"}:
        drawn = "extracted layout"
    elif bench in NO_DRAWN:
        drawn = "schematic"
    else:
        drawn = "extracted int1, OTA, CMFB; other blocks schematic"
    if bench == "model":
        return "model (parameters from block simulations: " + drawn + ")"
    if row["name"].startswith("agree"):
        return "model against transistors (" + drawn + ")"
    return drawn


def fmt(v):
    if v == 0 or 1e-3 <= abs(v) < 1e5:
        return f"{v:.4g}"
    return f"{v:.3g}"


def table(pairs, run):
    lines = ["| row | limit | " + " | ".join(SHORT[c] for c in CORNERS) + " | margin | from | run |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|---|"]
    for config, values in pairs:
        rows = load_rows(config)
        vals = load_values(values)
        names = {r["name"] for r in rows}
        extra = set(vals) - names
        if extra:
            raise TableError(f"{values}: rows not in {config}: {' '.join(sorted(extra))}")
        for r in rows:
            lo, hi = r.get("min"), r.get("max")
            unit = r.get("unit", "")
            lim = " to ".join(fmt(x) for x in (lo, hi) if x is not None) if lo is not None and hi is not None \
                else (f">= {fmt(lo)}" if lo is not None else f"<= {fmt(hi)}")
            lim += f" {unit}".rstrip()
            if r.get("stretch"):
                lim += " (stretch)"
            got = vals.get(r["name"], {})
            cells, all_v, nets = [], [], []
            for c in CORNERS:
                if c in got:
                    w = worst([v for v, _ in got[c]], lo, hi)
                    all_v.append(w)
                    nets += [n for _, n in got[c]]
                    cells.append(fmt(w))
                else:
                    cells.append("-")
            if all_v:
                m = margin(worst(all_v, lo, hi), lo, hi)
                mtxt = fmt(m) if math.isfinite(m) else "-"
                src = source(r, nets)
            else:
                mtxt, src = "no value", "-"
            lines.append(f"| {r['name']} | {lim} | " + " | ".join(cells) + f" | {mtxt} | {src} | {run} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("--run", required=True)
    ap.add_argument("--into", action="append", default=[], help="a file to write the table into")
    ap.add_argument("pairs", nargs="+", help="CONFIG=VALUES.csv")
    a = ap.parse_args(argv)
    try:
        pairs = []
        for p in a.pairs:
            if "=" not in p:
                raise TableError(f"{p}: expected CONFIG=VALUES.csv")
            pairs.append(tuple(p.split("=", 1)))
        block = table(pairs, a.run)
        if not a.into:
            sys.stdout.write(BEGIN + "\n" + block + END + "\n")
            return 0
        new = {}
        for path in a.into:
            try:
                with open(path, encoding="utf-8") as f:
                    new[path] = splice(f.read(), block, path)
            except OSError as e:
                raise TableError(f"{path}: {e.strerror}") from None
        for path, text in new.items():
            with open(path, "w", encoding="utf-8") as f:
                f.write(text)
    except TableError as e:
        print(f"datasheet_table: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
