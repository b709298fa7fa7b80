#!/usr/bin/env python3
"""sinc3_sim: the sinc3 decimator's self-checking bench in Icarus Verilog and in Verilator, and its
reset test in Icarus Verilog.

    python3 tb/sinc3_sim.py            from the project's root, or anywhere

Builds and runs in $SIGNOFF_DIR (signoff's command bench sinc3_sim), else build/sinc3_sim. Steps:
  lint     verilator --lint-only -Wall on rtl/sinc3.sv: any warning fails;
  icarus   iverilog -g2012 and vvp on the bench (tb/sinc3_tb.sv with the modulator model and the RTL);
  verilator the same bench, verilator --binary --timing;
  reset    iverilog and vvp on tb/sinc3_reset_tb.sv with the RTL.
Prints
  failures        the bench's failures, summed over both simulators;
  reset_unknowns  output bits found unknown (x/z) after reset, in Icarus Verilog.
A simulator missing, a build or run that fails, or a result line missing (python/levsum/logic.py)
makes it exit 1 with no figure printed. Each step's output is kept in the work dir (STEP.log).
"""

import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))

from levsum.logic import LogicError, bench_result, reset_result  # noqa: E402

RTL = ["rtl/sinc3.sv"]
BENCH = ["model/levsum_model.sv", "rtl/sinc3.sv", "tb/sinc3_tb.sv"]
RESET = ["rtl/sinc3.sv", "tb/sinc3_reset_tb.sv"]


class SimError(Exception):
    pass


def run(step, cmd, work):
    """Run cmd in the project's root; keep its output in WORK/STEP.log; return it."""
    exe = shutil.which(cmd[0])
    if exe is None:
        raise SimError(f"{step}: {cmd[0]} is not installed")
    log = os.path.join(work, step + ".log")
    p = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                       errors="replace")
    with open(log, "w", encoding="utf-8") as f:
        f.write(" ".join(cmd) + "\n" + p.stdout)
    if p.returncode != 0:
        tail = "\n".join(p.stdout.splitlines()[-20:])
        raise SimError(f"{step}: {cmd[0]} exited with {p.returncode} (log: {log})\n{tail}")
    return p.stdout


def sources(files):
    missing = [f for f in files if not os.path.isfile(os.path.join(ROOT, f))]
    if missing:
        raise SimError("missing source: " + ", ".join(missing))
    return files


def main():
    work = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "sinc3_sim"))
    os.makedirs(work, exist_ok=True)
    try:
        out = run("lint", ["verilator", "--lint-only", "-Wall", *sources(RTL)], work)
        if "%Warning" in out or "%Error" in out:
            raise SimError(f"lint: verilator warns on the RTL (log: {work}/lint.log)")

        vvp = os.path.join(work, "sinc3_tb.vvp")
        run("icarus_build", ["iverilog", "-g2012", "-o", vvp, "-s", "sinc3_tb", *sources(BENCH)], work)
        icarus, words_i = bench_result(run("icarus", ["vvp", "-n", vvp], work))

        mdir = os.path.join(work, "verilator")
        shutil.rmtree(mdir, ignore_errors=True)
        # the bench's own lint warnings (and the model's) are not failures: the RTL is linted above
        run("verilator_build", ["verilator", "--binary", "--timing", "-Wno-fatal", "-j", "2",
                                "--top-module", "sinc3_tb", "-Mdir", mdir, *sources(BENCH)], work)
        verilator, words_v = bench_result(run("verilator", [os.path.join(mdir, "Vsinc3_tb")], work))

        rvvp = os.path.join(work, "sinc3_reset_tb.vvp")
        run("reset_build", ["iverilog", "-g2012", "-o", rvvp, "-s", "sinc3_reset_tb", *sources(RESET)],
            work)
        unknowns, samples = reset_result(run("reset", ["vvp", "-n", rvvp], work))
    except (SimError, LogicError) as e:
        print(f"sinc3_sim: {e}", file=sys.stderr)
        return 1
    print(f"# Icarus: {icarus} failures in {words_i} words; Verilator: {verilator} failures in "
          f"{words_v} words; reset: {samples} samples of 17 output bits")
    print(f"failures = {icarus + verilator}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
