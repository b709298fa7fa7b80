#!/usr/bin/env python3
"""The first integrator's extracted capacitors and summing-node strays against its drawn units.

    python3 python/levsum/extcap.py [NETLIST]

Reads the subcircuit int1 from a flat netlist (NETLIST, else $SIGNOFF_NETLIST: Magic's extraction as
signoff writes it, with net names as in cells/int1.spice). Continuation lines (+) are joined; `*`
comments and blank lines are skipped. Each `X... TOP BOTTOM cap_cmim w=.. l=..` is a MIM capacitor
(TopMetal1 plate first), valued as the kit's model does: CA w l + CP 2 (w + l) with CA = 1.5 fF/um2
and CP = 0.04 fF/um (the model's CJSW); each `C... N1 N2 VALUE` is a wiring capacitance.

The groups are the schematic's, by the nets on their plates (side A; side B mirrors it):
    cint  IA1 / IA2 (16 units)   cs   SA / BSA (2)     cr   SA / CRPA and SA / CRPB (4)
    c3    QA / OUTP (8)          c4s  QA / B4A (2)     c4r  QA / C4RPA and QA / C4RPB (4)
Prints
    ratio_err_pct   worst over the five groups and both sides of the group's capacitance over its
                    side's Cint1, against the drawn unit counts (2/16, 4/16, 8/16, 2/16, 4/16), in %;
    side_err_pct    worst over the six groups of side A's capacitance against side B's, in %;
    units           the number of MIM devices on those nets (72 drawn);
    stray_sa_ff, stray_sb_ff, stray_qa_ff, stray_qb_ff, stray_ia1_ff, stray_ib1_ff
                    the wiring capacitance of each top-plate net to every other net, in fF;
    plate_extra_pct worst over the groups and sides of the wiring capacitance between a group's own
                    top and bottom nets, in % of the group's MIM capacitance: the capacitor's plates
                    counted a second time as wiring (TopMetal1 over the Metal5 bottom plate, where
                    the MIM's own top electrode lies between them), plus the real coupling of its
                    wires.
A missing file, no subckt int1, a line not understood, a missing group or a value that is not a
number: exit 1 with a message on stderr and no figure printed.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from levsum.post import report  # noqa: E402

CA = 1.5e-15 / 1e-12     # F per m2 (1.5 fF/um2)
CP = 40e-18 / 1e-6       # F per m (0.04 fF/um, the model's CJSW)

GROUPS = {  # name: (top net, [bottom nets], drawn units), side A; side B by SIDE_B
    "cint": ("IA1", ["IA2"], 16),
    "cs": ("SA", ["BSA"], 2),
    "cr": ("SA", ["CRPA", "CRPB"], 4),
    "c3": ("QA", ["OUTP"], 8),
    "c4s": ("QA", ["B4A"], 2),
    "c4r": ("QA", ["C4RPA", "C4RPB"], 4),
}
SIDE_B = {"IA1": "IB1", "IA2": "IB2", "SA": "SB", "BSA": "BSB", "CRPA": "CRNA", "CRPB": "CRNB",
          "QA": "QB", "OUTP": "OUTN", "B4A": "B4B", "C4RPA": "C4RNA", "C4RPB": "C4RNB"}
TOPS = ["SA", "SB", "QA", "QB", "IA1", "IB1"]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class ExtError(Exception):
    pass


def number(s):
    """A SPICE number: 12.86u, 1.5e-15, 3f; the unit letters after the scale are not allowed."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnum]?)", s.strip(), re.I)
    if not m:
        raise ExtError(f"not a number: {s!r}")
    scale = 1e6 if m.group(2).lower() == "meg" else SCALE[m.group(2).lower()]
    return float(m.group(1)) * scale


def read_subckt(text, name="int1"):
    """Return (mims, wires): mims a list of (top, bottom, farads), wires a list of (n1, n2, farads)."""
    lines = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not lines:
                raise ExtError("a continuation line before any statement")
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    mims, wires, inside, found = [], [], False, False
    for s in lines:
        words = s.split()
        low = words[0].lower()
        if low == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name
            found = found or inside
            continue
        if low == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if low[0] == "x" and any(w.lower() == "cap_cmim" for w in words):
            i = [w.lower() for w in words].index("cap_cmim")
            if i != 3:
                raise ExtError(f"cap_cmim with {i - 1} nets: {s}")
            par = dict(w.lower().split("=", 1) for w in words[4:] if "=" in w)
            if "w" not in par or "l" not in par:
                raise ExtError(f"cap_cmim without w and l: {s}")
            w_, l_ = number(par["w"]), number(par["l"])
            mult = number(par.get("m", "1"))
            mims.append((words[1], words[2], mult * (CA * w_ * l_ + CP * 2 * (w_ + l_))))
        elif low[0] == "c":
            if len(words) < 4:
                raise ExtError(f"capacitor line not understood: {s}")
            wires.append((words[1], words[2], number(words[3])))
        elif low[0] in "xmrd" or low.startswith("."):
            continue
        else:
            raise ExtError(f"line not understood: {s}")
    if not found:
        raise ExtError(f"no subckt {name}")
    return mims, wires


def _side(net, side):
    return net if side == "A" else SIDE_B[net]


def group_nets(g, side):
    """A group's top net and set of bottom nets on one side, upper case."""
    top, bottoms, _ = GROUPS[g]
    return _side(top, side).upper(), {_side(b, side).upper() for b in bottoms}


def group_caps(mims):
    """{(group, side): (farads, units)} from the MIM devices."""
    out = {}
    for g in GROUPS:
        for side in "AB":
            t, bs = group_nets(g, side)
            sel = [c for a, b, c in mims if a.upper() == t and b.upper() in bs]
            if not sel:
                raise ExtError(f"group {g} of side {side} ({t} over {sorted(bs)}) has no capacitor")
            out[(g, side)] = (sum(sel), len(sel))
    return out


def figures(text):
    mims, wires = read_subckt(text)
    caps = group_caps(mims)
    ratio = []
    for side in "AB":
        cint = caps[("cint", side)][0]
        for g, (_, _, units) in GROUPS.items():
            if g == "cint":
                continue
            drawn = units / GROUPS["cint"][2]
            ratio.append(abs(caps[(g, side)][0] / cint / drawn - 1) * 100)
    side_err = [abs(caps[(g, "A")][0] / caps[(g, "B")][0] - 1) * 100 for g in GROUPS]
    units = sum(caps[k][1] for k in caps)
    out = [("ratio_err_pct", max(ratio)), ("side_err_pct", max(side_err)), ("units", units)]
    extra = []
    for g in GROUPS:
        for side in "AB":
            t, bs = group_nets(g, side)
            c = sum(v for a, b, v in wires
                    if (a.upper() == t and b.upper() in bs) or (b.upper() == t and a.upper() in bs))
            extra.append(c / caps[(g, side)][0] * 100)
    out.append(("plate_extra_pct", max(extra)))
    for net in TOPS:
        stray = sum(c for a, b, c in wires if net.upper() in (a.upper(), b.upper()) and a != b)
        out.append((f"stray_{net.lower()}_ff", stray * 1e15))
    return out


def read_netlist(path):
    if not path:
        raise ExtError("no netlist named and $SIGNOFF_NETLIST is not set")
    try:
        with open(path, encoding="utf-8") as f:
            return f.read()
    except OSError as e:
        raise ExtError(f"cannot read {path}: {e}") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: extcap.py [NETLIST] (else $SIGNOFF_NETLIST)", file=sys.stderr)
        return 2
    path = argv[0] if argv else os.environ.get("SIGNOFF_NETLIST", "")
    return report("extcap", lambda: figures(read_netlist(path)), (ExtError,))


if __name__ == "__main__":
    sys.exit(main())
