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
If the transistor run stops on 'timestep too small', it is run once more whole at the default
truncation-error factor (trtol 7, that of the reference runs) in place of the deck's 14: ngspice
does not go back to the last accepted solution after a failed Newton solve, and with the kit's models
compiled through OSDI (no voltage limiting) one diverged solve ends the run (doc/failures.md, entries
73 and 75). The figure deck_trtol says which run made the figures; a second stop is an error.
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
from levsum.post import PostError, post_mod  # noqa: E402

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
_TRTOL = re.compile(r"^(option\s+reltol=1e-3\s+)trtol=14\s*$", re.M)
TRTOL_DECK, TRTOL_RERUN = 14, 7


def tighten(text):
    """The deck `text` with its one run-time option line 'option reltol=1e-3 trtol=14' at trtol 7."""
    new, n = _TRTOL.subn(r"\1trtol=7", text)
    if n != 1:
        raise modelrun.ModelRunError(f"deck: {n} lines 'option reltol=1e-3 trtol=14', 1 expected")
    return new


def run_deck(text, d, spice=None):
    """Run the assembled modulator deck `text` in d/mod/; returns (log, trtol of the run that made
    it). A run that stops on 'timestep too small' is run once more at TRTOL_RERUN (its log kept as
    d/mod/run_stopped.log); any other failure, or a second stop, raises."""
    spice = spice or modelrun.run_spice
    tight = tighten(text)          # checked before the first run: a deck without the line is an error
    try:
        return spice("mod", text, d), TRTOL_DECK
    except modelrun.ModelRunError:
        log = os.path.join(d, "mod", "run.log")
        with open(log, encoding="utf-8") as f:
            first = f.read()
        if not _STOP.search(first):
            raise
        os.replace(log, os.path.join(d, "mod", "run_stopped.log"))
        m = re.search(r"timestep too small; time = (\S+),", first, re.I)
        print(f"modbench: the run at trtol {TRTOL_DECK} stopped at {m.group(1) if m else 'an unread time'} s"
              f" ('timestep too small'); run again at trtol {TRTOL_RERUN}", file=sys.stderr)
    return spice("mod", tight, d), TRTOL_RERUN


def run(deck, uin):
    d = modelrun._env("SIGNOFF_DIR")
    header, netlist = modelrun._env("SIGNOFF_HEADER"), modelrun._env("SIGNOFF_NETLIST")
    # 1. the transistors: the deck with its fragments written in, then the corner and the cells
    flat = os.path.join(d, "mod_deck.sp")
    with open(flat, "w", encoding="utf-8") as f:
        f.write(flatten(deck))
    log, trtol = run_deck(modelrun.assemble(flat, header, netlist), d)
    figs = list(modelrun.figures_from(log, ("sum_cm_mv", "sum2_cm_mv"), deck).items())
    figs += [("deck_trtol", float(trtol))]
    figs += post_mod(os.path.join(d, "mod"))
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
