#!/usr/bin/env python3
"""The benches int1_op_tran and int1_overshoot: ota_loop's frozen loop networks in one deck, the
clocked int1 rig in another.

    python3 python/levsum/rigbench.py BENCH      (a signoff command bench; cell lists its blocks)

Each bench reads the networks' operating point (and, for int1_overshoot, their .ac phase margin) and
a clocked transient of int1's rig. The networks share no node with the rig, so they are simulated
alone (benches/BENCH_net.sp) and the rig alone (benches/BENCH.sp): the first deck prints its figures
and the levels the second needs, `name = value`; each level is written into the second deck in place
of @NAME@ (the name upper-case). The bench prints the first deck's figures, then the second's, under
the names the single deck printed.

Both decks get the corner's kit lines ($SIGNOFF_HEADER) and the listed cells ($SIGNOFF_NETLIST); a
.subckt that the netlist defines is taken from it, and a deck's own copy of it (int2's schematic
netlist brings its OTA and CMFB) is left out. Any failed simulation or unread figure prints no figure
and exits 1.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from levsum import modelrun  # noqa: E402
from levsum.modbench import flatten  # noqa: E402

# bench: (figures of the networks' deck, levels it passes on, figures of the rig's deck)
BENCHES = {
    "int1_op_tran": (
        (),
        ("net_x1_cm_v", "net_sum_cm_v", "net_cmc_v"),
        ("op_x1_cm_diff_mv", "op_sum_cm_diff_mv", "op_cmc_diff_mv", "vcmo_err_mv", "vcmi_err_mv",
         "toggle_mv"),
    ),
    "int1_overshoot": (
        ("pm_int1p2_deg", "os_pred_pct"),
        ("net_x1_cm_v", "net_sum_cm_v", "net_cmc_v", "os_pred_pct"),
        ("os_meas_pct", "os_agree_pct", "step_mv", "vcmo_v", "vcmi_v", "x1_cm_err_mv", "sum_cm_err_mv",
         "cmc_v"),
    ),
}

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.I)
_ENDS = re.compile(r"^\s*\.ends\b", re.I)


def subckt_names(text):
    """The names (lower-case) of the top-level .subckt definitions in a netlist."""
    names, depth = set(), 0
    for ln in text.splitlines():
        m = _SUBCKT.match(ln)
        if m:
            if depth == 0:
                names.add(m.group(1).lower())
            depth += 1
        elif _ENDS.match(ln):
            depth -= 1
    return names


def drop_subckts(text, names):
    """`text` without its top-level .subckt definitions of `names` (lower-case), .subckt to .ends."""
    out, depth, skip = [], 0, False
    for ln in text.splitlines():
        m = _SUBCKT.match(ln)
        if m:
            if depth == 0:
                skip = m.group(1).lower() in names
            depth += 1
            if not skip:
                out.append(ln)
            continue
        if _ENDS.match(ln):
            depth -= 1
            if depth < 0:
                raise modelrun.ModelRunError(".ends without .subckt")
            if not skip:
                out.append(ln)
            if depth == 0:
                skip = False
            continue
        if not skip:
            out.append(ln)
    if depth != 0:
        raise modelrun.ModelRunError(".subckt without .ends")
    return "\n".join(out) + "\n"


def level_subs(figs, names):
    """{NAME: 'value'} for the deck's @NAME@ placeholders, in full precision."""
    return {n.upper(): repr(float(figs[n])) for n in names}


def _deck(path, workdir, tag, listed, subs=None):
    header, netlist = modelrun._env("SIGNOFF_HEADER"), modelrun._env("SIGNOFF_NETLIST")
    flat = os.path.join(workdir, f"{tag}_deck.sp")
    with open(flat, "w", encoding="utf-8") as f:
        f.write(drop_subckts(flatten(path), listed))
    return modelrun.run_spice(tag, modelrun.assemble(flat, header, netlist, subs), workdir)


def run(bench, root=modelrun.ROOT):
    """Both decks of `bench` at this corner; returns [(figure, value)] in the bench's order."""
    if bench not in BENCHES:
        raise modelrun.ModelRunError(f"unknown bench {bench!r} (one of {', '.join(sorted(BENCHES))})")
    net_figs, levels, rig_figs = BENCHES[bench]
    d = modelrun._env("SIGNOFF_DIR")
    try:
        with open(modelrun._env("SIGNOFF_NETLIST"), encoding="utf-8") as f:
            listed = subckt_names(f.read())
    except OSError as e:
        raise modelrun.ModelRunError(f"{e.filename}: {e.strerror}") from None
    net_deck = os.path.join(root, "benches", f"{bench}_net.sp")
    rig_deck = os.path.join(root, "benches", f"{bench}.sp")
    log = _deck(net_deck, d, "net", listed)
    a = modelrun.figures_from(log, tuple(dict.fromkeys(net_figs + levels)), net_deck)
    log = _deck(rig_deck, d, "rig", listed, level_subs(a, levels))
    b = modelrun.figures_from(log, rig_figs, rig_deck)
    return [(n, a[n]) for n in net_figs] + [(n, b[n]) for n in rig_figs]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: rigbench.py BENCH", file=sys.stderr)
        return 2
    try:
        figures = run(argv[0])
    except modelrun.ModelRunError as e:
        print(f"rigbench: error: {e}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
