#!/usr/bin/env python3
"""The modulator benches mod_eighth, mod_zero and mod_quarter, with the model's agreement.

    python3 python/levsum/modbench.py DECK UIN      (a signoff command bench; cell lists its blocks)

In one run at one corner:
  1. the whole modulator on transistors: DECK (benches/mod_*.sp, a plain ngspice deck with its DC input
     uin) with the corner's kit lines ($SIGNOFF_HEADER) and the listed cells ($SIGNOFF_NETLIST); its own
     figures (sum_cm_mv, sum2_cm_mv) and those of python/levsum/post.py mod (ones-density over 256
     cycles after 32, CM errors, power, the CM references' state);
  2. the model's parameters from this corner's block simulations (modelrun.block_params: the OTA's gain,
     the integrators' step, leak and settling, the comparator's offset, .noise), made here, in this run;
  3. the model (model/levsum_model.sv) at the same DC input UIN for the same cycles after its reset, with
     its seeded noise: model_density over the same 256 cycles after 32, and
     model_diff = |model_density - ones_density|, the agreement row's figure.
If the transistor run stops on 'timestep too small' (one Newton solve diverged, and ngspice does not
go back from it with the kit's OSDI models: doc/failures.md, entry 75), it is continued from a
checkpoint: every node's voltage at the last quiet instant before the stop (5 ns before a CLK rise),
written by the run itself. A continuation deck (the same circuit, its clock and reset sources moved to
the checkpoint's time, every node started there by .ic) first runs two clock periods at trtol 7, the
reference runs' factor, past the instant that stopped the run, then a second one goes on from that
segment's own checkpoint at the deck's trtol 14 to the end; the records are joined at the checkpoints.
At most MAX_RESTARTS such continuations; the figure restarts says how many were needed.
The transistor deck's counted window starts 32 cycles after the first bit that follows the reset's
release; the model's bit n is the n-th decision after its reset, so both count bits 32 to 287.
Any failed simulation or unread figure prints no figure and exits 1.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import numpy as np  # noqa: E402

from levsum import modelrun  # noqa: E402
from levsum.measure import MeasureError  # noqa: E402
from levsum.post import MOD_PAR, PostError, post_mod, read_par  # noqa: E402

SKIP, COUNT = 32, 256     # the locked rows' window: 256 cycles after 32 settling cycles
SEED = 1                  # the model's noise: one fixed seed


def model_density(bits, skip=SKIP, count=COUNT):
    """Ones-density of bits[skip:skip+count]; the record must hold the whole window of 0/1 values."""
    b = np.asarray(bits)
    if b.ndim != 1 or b.size < skip + count:
        raise modelrun.ModelRunError(f"model: {b.size} bits, at least {skip + count} needed")
    if not np.all((b == 0) | (b == 1)):
        raise modelrun.ModelRunError("model: bits other than 0 and 1")
    return float(np.mean(b[skip:skip + count]))


_INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)


def flatten(path, root=modelrun.ROOT, depth=0):
    """The deck at `path` with its relative .include files (from the project's root) written in place,
    recursively; the kit's standard-cell include is left out (modelrun.assemble adds it)."""
    if depth > 8:
        raise modelrun.ModelRunError(f"{path}: .include nested more than 8 deep")
    try:
        with open(path, encoding="utf-8") as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise modelrun.ModelRunError(f"{path}: {e.strerror}") from None
    out = []
    for ln in lines:
        m = _INCLUDE.match(ln)
        if m and "sg13g2_stdcell.spice" in m.group(1):
            continue
        if m and not os.path.isabs(m.group(1)) and "$" not in m.group(1):
            out += flatten(os.path.join(root, m.group(1)), root, depth + 1).splitlines()
            continue
        out.append(ln)
    return "\n".join(out) + "\n"


_STOP = re.compile(r"timestep too small", re.I)
PARTS = ("save", "start", "run", "record", "timing")
MAX_RESTARTS = 4
PERIOD, CLK_RISE, QUIET = 100e-9, 10e-9, 5e-9   # the bench clock (benches/clock.inc): rises at 10 ns + k*100 ns


def split_deck(text):
    """(netlist, {part: text}): the assembled deck's lines before '.control', and its control block's
    parts, each opened by a line '* @part' (benches/mod_common.inc); every part of PARTS exactly once."""
    lines = text.splitlines()
    try:
        i = next(n for n, ln in enumerate(lines) if ln.strip().lower() == ".control")
        j = next(n for n, ln in enumerate(lines) if n > i and ln.strip().lower() == ".endc")
    except StopIteration:
        raise modelrun.ModelRunError("deck: no .control ... .endc block") from None
    parts, cur = {}, None
    for ln in lines[i + 1:j]:
        m = re.match(r"^\*\s*@(\w+)\s*$", ln)
        if m:
            cur = m.group(1)
            if cur not in PARTS or cur in parts:
                raise modelrun.ModelRunError(f"deck: control part @{cur} unknown or given twice")
            parts[cur] = []
        elif cur is not None:
            parts[cur].append(ln)
    missing = [p for p in PARTS if p not in parts]
    if missing:
        raise modelrun.ModelRunError(f"deck: control part(s) {' '.join('@' + p for p in missing)} missing")
    return "\n".join(lines[:i]) + "\n", {k: "\n".join(v) + "\n" for k, v in parts.items()}


def source_nodes(netlist):
    """The nodes of the top level's voltage sources (lower case): an .ic there would fight the source."""
    out, depth = {"0"}, 0
    for ln in netlist.splitlines():
        f = ln.split()
        if not f:
            continue
        k = f[0].lower()
        if k == ".subckt":
            depth += 1
        elif k == ".ends":
            depth -= 1
        elif depth == 0 and k.startswith("v") and len(f) >= 3:
            out.update((f[1].lower(), f[2].lower()))
    return out


def node_names(display_log):
    """The circuit's node voltages listed by ngspice's `display` (lines 'name : voltage, ...'), the
    models' internal nodes (names with '#') left out."""
    names = re.findall(r"^\s+([^\s:]+)\s*:\s*voltage,", display_log, re.M)
    return sorted({n.lower() for n in names if "#" not in n})


def checkpoint_block(nodes, offset):
    """Control lines that write ckpt.par (t_last: the record's last instant, t_ck: the checkpoint, both
    absolute) and ckpt.ic (.ic lines of every node at t_ck), t_ck the last quiet instant (QUIET before
    a CLK rise) at least that long before the record's end; `offset` is the deck's own time zero."""
    out = ["* checkpoint (python/levsum/modbench.py): where the run stopped, the state it continues from",
           f"let ck_tl = time[length(time)-1] + {offset:.12g}",
           f"let ck_t = {PERIOD:.12g}*floor((ck_tl - {CLK_RISE:.12g})/{PERIOD:.12g}) + {CLK_RISE - QUIET:.12g}",
           f"let ck_loc = ck_t - {offset:.12g}",
           'echo "t_last $&ck_tl" > ckpt.par',
           'echo "t_ck $&ck_t" >> ckpt.par',
           "if ck_loc > 0"]
    for k, n in enumerate(nodes):
        out.append(f"  meas tran ck_{k} find v({n}) at=$&ck_loc")
        out.append(f'  echo ".ic v({n})=$&ck_{k}" {">" if k == 0 else ">>"} ckpt.ic')
    out.append("end")
    return "\n".join(out) + "\n"


def save_block(nodes):
    out = []
    for i in range(0, len(nodes), 12):
        out.append("save " + " ".join(f"v({n})" for n in nodes[i:i + 12]))
    return "\n".join(out) + "\n"


def continuation(netlist, parts, nodes, ic_text, t_ck, trtol=14, span=None):
    """The deck that continues from the checkpoint at absolute time t_ck: the netlist without its own
    .ic and .nodeset lines, the clock delayed so that it rises QUIET after the deck's zero, the reset
    source held released, the end moved back by t_ck (and no later than `span` after it, if given),
    the checkpoint's .ic lines; its control the deck's @save, @run (at `trtol`) and @record parts and
    a checkpoint of its own."""
    if abs((t_ck - (CLK_RISE - QUIET)) / PERIOD - round((t_ck - (CLK_RISE - QUIET)) / PERIOD)) > 1e-6:
        raise modelrun.ModelRunError(f"checkpoint at {t_ck:.6g} s is not {QUIET:.3g} s before a CLK rise")
    end = "({}) - " + f"{t_ck:.12g}"
    if span is not None:
        end = f"min({end}, {span:.12g})"
    out, skip, n_clk, n_rst, n_tran = [], False, 0, 0, 0
    for ln in netlist.splitlines():
        low = ln.strip().lower()
        if low.startswith("+") and skip:
            continue
        skip = low.startswith(".ic") or low.startswith(".nodeset")
        if skip:
            continue
        new, k = re.subn(r"^(\s*vclk_s\s+clk_src\s+0\s+pulse\(\s*0\s+\{vddd\}\s+)10n(\s)",
                         lambda m: f"{m.group(1)}{QUIET:.12g}{m.group(2)}", ln, flags=re.I)
        n_clk += k
        new, k = re.subn(r"^(\s*vrst_s\s+rst_src\s+0\s+)pulse\(.*\)\s*$", r"\1{vddd}", new, flags=re.I)
        n_rst += k
        new, k = re.subn(r"^\s*\.tran\s+1n\s+\{(.+)\}\s+0\s+5n\s*$",
                         lambda m: f".tran 1n {{{end.format(m.group(1))}}} 0 5n", new, flags=re.I)
        n_tran += k
        out.append(new)
    if (n_clk, n_rst, n_tran) != (1, 1, 1):
        raise modelrun.ModelRunError(f"deck: {n_clk} clock, {n_rst} reset and {n_tran} .tran lines to move"
                                     ", 1 of each expected")
    run, k = re.subn(r"^(option\s+reltol=1e-3\s+)trtol=14\s*$", rf"\g<1>trtol={trtol:g}", parts["run"],
                     flags=re.M)
    if k != 1:
        raise modelrun.ModelRunError(f"deck: {k} lines 'option reltol=1e-3 trtol=14' in @run, 1 expected")
    ctrl = ".control\n" + parts["save"] + save_block(nodes) + run + parts["record"] + \
        checkpoint_block(nodes, t_ck) + ".endc\n"
    return "\n".join(out) + "\n" + ic_text + ctrl + ".end\n"


def _read_ckpt(folder):
    try:
        with open(os.path.join(folder, "ckpt.par"), encoding="utf-8") as f:
            par = dict(ln.split() for ln in f.read().splitlines() if ln.strip())
        with open(os.path.join(folder, "ckpt.ic"), encoding="utf-8") as f:
            ic = f.read()
        return float(par["t_ck"]), float(par["t_last"]), ic
    except (OSError, KeyError, ValueError) as e:
        raise modelrun.ModelRunError(f"{folder}: the stopped run left no checkpoint ({e})") from None


def _read_rows(path):
    with open(path, encoding="utf-8") as f:
        lines = [ln for ln in f.read().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise modelrun.ModelRunError(f"{path}: no data rows")
    return lines[0], [ln.split() for ln in lines[1:]]


def join_records(segments, out):
    """Write `out`, the record joined from segments [(mod.dat path, offset, t_end)]: each segment's
    rows from its offset (its own time plus the offset) up to, not including, t_end (None: to its
    end). Every segment must have the same header and reach its t_end."""
    head, rows = None, []
    for path, off, t_end in segments:
        h, r = _read_rows(path)
        if head is not None and h.split() != head.split():
            raise modelrun.ModelRunError(f"{path}: header '{h}' differs from '{head}'")
        head = h
        last = float(r[-1][0]) + off
        if t_end is not None and last < t_end:
            raise modelrun.ModelRunError(f"{path}: ends at {last:.6g} s, before its checkpoint {t_end:.6g} s")
        for f in r:
            t = float(f[0]) + off
            if t_end is None or t < t_end:
                rows.append([f"{t:.12e}"] + f[1:])
    with open(out, "w", encoding="utf-8") as f:
        f.write(head + "\n" + "\n".join(" ".join(r) for r in rows) + "\n")


def run_deck(text, d, spice=None):
    """Run the assembled modulator deck `text` in d/mod/ and return the number of continuations it
    needed (d/mod/mod.dat is then the joined record, each part kept as mod_partK.dat)."""
    spice = spice or modelrun.run_spice
    netlist, parts = split_deck(text)
    # the circuit's nodes: a 10 ps transient with every vector saved, listed by `display`
    names = spice("mod_nodes", netlist + ".control\ntran 10p 10p\ndisplay\n.endc\n.end\n", d)
    forced = source_nodes(netlist)
    nodes = [n for n in node_names(names) if n not in forced]
    if not nodes:
        raise modelrun.ModelRunError("deck: no node voltages listed")
    first = ".control\n" + parts["save"] + save_block(nodes) + parts["start"] + parts["run"] + \
        parts["record"] + parts["timing"] + checkpoint_block(nodes, 0.0) + ".endc\n.end\n"
    mod = os.path.join(d, "mod")
    try:
        spice("mod", netlist + first, d)
        return 0
    except modelrun.ModelRunError:
        if not _stopped(mod):
            raise
    # the first run's own timing (mod.par: the reset's release, the first counted bit) is read from
    # its record; a continuation holds the reset released and adds no timing, so it may only start
    # after both
    try:
        timing = read_par(os.path.join(mod, "mod.par"), ("t_first",), MOD_PAR + ("t_hold_start",))
        t_first = timing["t_first"]
    except PostError as e:
        raise modelrun.ModelRunError(f"mod: stopped before its timing was read, no continuation ({e})") from None
    segs = [("mod", 0.0)]          # (folder, its zero in absolute time), in order
    for k in range(1, MAX_RESTARTS + 1):
        folder, off = segs[-1]
        t_ck, _, ic = _read_ckpt(os.path.join(d, folder))
        if t_ck <= off:
            raise modelrun.ModelRunError(f"{folder}: stopped before its first checkpoint "
                                         f"(at {t_ck:.6g} s, its record starts at {off:.6g} s)")
        if t_ck <= t_first:
            raise modelrun.ModelRunError(f"{folder}: stopped before the first counted bit ({t_first:.6g} s), "
                                         f"its checkpoint at {t_ck:.6g} s: no continuation")
        print(f"modbench: {folder} stopped ('timestep too small'); continued from {t_ck:.6g} s, two "
              "periods at trtol 7, then at trtol 14", file=sys.stderr)
        # past the instant that stopped it: two periods at the reference runs' trtol
        name = f"mod_c{k}a"
        span = 2 * PERIOD + 2 * QUIET
        try:
            spice(name, continuation(netlist, parts, nodes, ic, t_ck, trtol=7, span=span), d)
        except modelrun.ModelRunError as e:
            raise modelrun.ModelRunError(f"{name}: the continuation at trtol 7 from {t_ck:.6g} s failed "
                                         f"too ({e})") from None
        segs.append((name, t_ck))
        t_ck2, t_last, ic2 = _read_ckpt(os.path.join(d, name))
        if t_last < t_ck + span * (1 - 1e-6):        # the deck's end came first
            break
        if t_ck2 <= t_ck:
            raise modelrun.ModelRunError(f"{name}: no checkpoint after {t_ck:.6g} s")
        # then on at the deck's own trtol to the end
        name = f"mod_c{k}b"
        segs.append((name, t_ck2))
        try:
            spice(name, continuation(netlist, parts, nodes, ic2, t_ck2), d)
            break
        except modelrun.ModelRunError:
            if not _stopped(os.path.join(d, name)):
                raise
    else:
        raise modelrun.ModelRunError(f"mod: stopped again after {MAX_RESTARTS} continuations")
    parts_out = []
    for i, (f, off) in enumerate(segs):
        part = os.path.join(mod, f"mod_part{i}.dat")
        os.replace(os.path.join(d, f, "mod.dat"), part)
        parts_out.append((part, off, segs[i + 1][1] if i + 1 < len(segs) else None))
    join_records(parts_out, os.path.join(mod, "mod.dat"))
    return k


def _stopped(folder):
    try:
        with open(os.path.join(folder, "run.log"), encoding="utf-8") as f:
            return bool(_STOP.search(f.read()))
    except OSError:
        return False


def run(deck, uin):
    d = modelrun._env("SIGNOFF_DIR")
    header, netlist = modelrun._env("SIGNOFF_HEADER"), modelrun._env("SIGNOFF_NETLIST")
    # 1. the transistors: the deck with its fragments written in, then the corner and the cells
    flat = os.path.join(d, "mod_deck.sp")
    with open(flat, "w", encoding="utf-8") as f:
        f.write(flatten(deck))
    restarts = run_deck(modelrun.assemble(flat, header, netlist), d)
    figs = post_mod(os.path.join(d, "mod")) + [("restarts", float(restarts))]
    density = dict(figs)["ones_density"]
    # 2. the model's parameters, from this corner's block simulations
    params, pfigs = modelrun.block_params(d)
    # 3. the model at the same input and cycles
    bits = modelrun.run_model(params, uin, 0.0, 0.0, SKIP + COUNT, SEED, d, tag="mod")
    md = model_density(bits)
    figs += [("model_density", md), ("model_diff", abs(md - density))]
    return figs + [("model_" + k, v) for k, v in pfigs]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: modbench.py DECK UIN", file=sys.stderr)
        return 2
    try:
        uin = float(argv[1])
        figures = run(argv[0], uin)
    except ValueError:
        print(f"modbench: error: UIN {argv[1]!r} is not a number", file=sys.stderr)
        return 1
    except (modelrun.ModelRunError, PostError, MeasureError) as e:
        print(f"modbench: error: {e}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
