#!/usr/bin/env python3
"""Prove that an xschem netlist of a leaf cell equals the hand-written cell it was drawn from.

    python3 tools/netcompare.py build/xschem/NAME.spice cells/NAME.spice

Compared: the port list of `.subckt NAME` in order; the devices by name (case-insensitive; a name
that xschem wrote with one prefix letter more or less, e.g. M1 for XM1, still matches when that is
unambiguous); the nets on each terminal and the model, in order (case-insensitive, as SPICE
reads them); the parameters, numbers compared as values (0.5u == 5e-7 == 500n), other values as
case-insensitive text. Other .subckt blocks in the xschem netlist (expanded child cells) are not
compared here: each child is compared against its own cell file.

The xschem netlist must hold NAME as a plain `.subckt` (netlisted with top_is_subckt set), so
that decks can .include it. Exit 0 when equal; 1 with one line per difference on stdout, or a
message on stderr for a missing file or a line that is not understood.
"""

import re
import sys

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?([a-z]*)$", re.I)
NAME_OK = re.compile(r"^[A-Za-z][A-Za-z0-9_.\[\]<>:#!-]*$")


class CompareError(Exception):
    pass


def spice_number(s):
    """Value of a SPICE number with its scale suffix (trailing unit letters ignored), or None."""
    m = NUM.match(s.strip())
    if not m:
        return None
    v = float(m.group(1))
    if m.group(2):
        v *= SUFFIX[m.group(2).lower()]
    return v


def same_value(a, b):
    va, vb = spice_number(a), spice_number(b)
    if va is None or vb is None:
        return a.lower() == b.lower()
    return abs(va - vb) <= 1e-9 * max(abs(va), abs(vb)) or va == vb


def _lines(path):
    try:
        with open(path, encoding="utf-8") as f:
            raw = f.read().splitlines()
    except OSError as e:
        raise CompareError(f"{path}: cannot read: {e.strerror}") from None
    out = []
    for i, line in enumerate(raw, 1):
        s = line.strip()
        if s.startswith("+"):
            if not out:
                raise CompareError(f"{path}:{i}: continuation line with nothing to continue")
            out[-1] = (out[-1][0], out[-1][1] + " " + s[1:].strip())
            continue
        out.append((i, s))
    return out


def read_subckt(path, name):
    """Return (ports, {lowername: (name, positional tokens, params)}) of .subckt `name`."""
    ports, devices = None, {}
    inside = False   # within some .subckt
    state = "before"  # before / in / after the .subckt `name`
    for n, s in _lines(path):
        where = f"{path}:{n}"
        code = s.split(";", 1)[0].strip()
        if not code or code.startswith("*"):
            ct = code.split()
            if ct and ct[0].lower() == "**.subckt" and ct[1:2] == [name]:
                raise CompareError(f"{where}: '{name}' is written as '**.subckt' (a comment): netlist "
                                   "with top_is_subckt set so that decks can .include it")
            continue
        tok = code.split()
        low = tok[0].lower()
        if low == ".subckt":
            if len(tok) < 2:
                raise CompareError(f"{where}: .subckt without a name")
            if inside:
                raise CompareError(f"{where}: .subckt inside .subckt")
            inside = True
            if tok[1] == name:
                if state != "before":
                    raise CompareError(f"{where}: .subckt {name} defined twice")
                state, ports = "in", tok[2:]
                if any("=" in p for p in ports):
                    raise CompareError(f"{where}: parameters on .subckt {name} not understood")
            continue
        if low == ".ends":
            if not inside:
                raise CompareError(f"{where}: .ends outside a .subckt")
            if tok[1:] and state == "in" and tok[1] != name:
                raise CompareError(f"{where}: .ends {tok[1]} closes .subckt {name}")
            inside = False
            if state == "in":
                state = "after"
            continue
        if low == ".end" and not inside:
            continue
        if not inside:
            raise CompareError(f"{where}: line outside any .subckt not understood: '{code}'")
        if state != "in":
            continue  # a line of another subckt (an expanded child): not compared here
        if low.startswith("."):
            raise CompareError(f"{where}: control line inside .subckt {name} not understood: '{code}'")
        if not NAME_OK.match(tok[0]):
            raise CompareError(f"{where}: device name not understood: '{tok[0]}'")
        pos, params = [], {}
        for t in tok[1:]:
            if "=" in t:
                k, _, v = t.partition("=")
                if not k or not v or "=" in v:
                    raise CompareError(f"{where}: parameter not understood: '{t}'")
                if k.lower() in params:
                    raise CompareError(f"{where}: parameter {k} given twice")
                params[k.lower()] = v
            else:
                if params:
                    raise CompareError(f"{where}: node or model after parameters: '{t}'")
                pos.append(t)
        if not pos:
            raise CompareError(f"{where}: device without nodes: '{code}'")
        key = tok[0].lower()
        if key in devices:
            raise CompareError(f"{where}: device {tok[0]} twice")
        devices[key] = (tok[0], pos, params)
    if state == "before":
        raise CompareError(f"{path}: no .subckt {name}")
    if state == "in":
        raise CompareError(f"{path}: .subckt {name} has no .ends")
    return ports, devices


def match_names(net, ref):
    """Map each netlist device key to a reference device key; unmatched ones stay out."""
    mapping, free = {}, set(ref)
    for k in sorted(net):
        if k in free:
            mapping[k] = k
            free.discard(k)
    for k in sorted(net):
        if k in mapping:
            continue
        cands = [c for c in ({k[1:], "x" + k} if len(k) > 1 else {"x" + k}) if c in free]
        if len(cands) == 1:
            mapping[k] = cands[0]
            free.discard(cands[0])
    return mapping


def compare(netlist_path, cell_path, name):
    """Return a list of differences (empty when equal); raise CompareError when unreadable."""
    rp, rdev = read_subckt(cell_path, name)
    np_, ndev = read_subckt(netlist_path, name)
    diffs = []
    if [p.lower() for p in np_] != [p.lower() for p in rp]:
        diffs.append(f"ports differ: netlist ({' '.join(np_)}) cell ({' '.join(rp)})")
    mapping = match_names(ndev, rdev)
    for k in sorted(set(ndev) - set(mapping)):
        diffs.append(f"device {ndev[k][0]} in the netlist is not in the cell")
    for k in sorted(set(rdev) - set(mapping.values())):
        diffs.append(f"device {rdev[k][0]} of the cell is missing from the netlist")
    for nk, rk in sorted(mapping.items()):
        nname, npos, npar = ndev[nk]
        rname, rpos, rpar = rdev[rk]
        if [t.lower() for t in npos] != [t.lower() for t in rpos]:
            diffs.append(f"{rname}: nets/model differ: netlist ({' '.join(npos)}) cell ({' '.join(rpos)})")
        for p in sorted(set(npar) | set(rpar)):
            if p not in npar:
                diffs.append(f"{rname}: parameter {p} missing from the netlist")
            elif p not in rpar:
                diffs.append(f"{rname}: parameter {p}={npar[p]} in the netlist, not in the cell")
            elif not same_value(npar[p], rpar[p]):
                diffs.append(f"{rname}: {p} differs: netlist {npar[p]} cell {rpar[p]}")
    return diffs


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: netcompare.py XSCHEM_NETLIST CELL_FILE", file=sys.stderr)
        return 2
    netlist, cell = argv
    name = re.sub(r"\.spice$", "", cell.replace("\\", "/").split("/")[-1])
    try:
        diffs = compare(netlist, cell, name)
    except CompareError as e:
        print(f"netcompare: error: {e}", file=sys.stderr)
        return 1
    if diffs:
        for d in diffs:
            print(f"netcompare: {name}: {d}")
        print(f"netcompare: {name}: FAIL, {len(diffs)} difference(s) between {netlist} and {cell}")
        return 1
    print(f"netcompare: {name}: match ({cell} == {netlist})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
