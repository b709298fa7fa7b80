"""Figures of the sinc3 decimator's benches, read from what its simulators and its flow wrote.

Every reader takes the text (or the parsed JSON) and returns numbers, or raises LogicError for a
missing, repeated or garbled line; nothing is ever read as a zero.

bench_result(text)    the last line of tb/sinc3_tb.sv, `sinc3_tb: failures N words W`: (N, W);
                      W = 0 is an error (a bench that saw no word proves nothing).
reset_result(text)    the last line of tb/sinc3_reset_tb.sv, `sinc3_reset_tb: unknowns N samples S`:
                      (N, S); S = 0 is an error.
route_violations(log_text, metrics)
                      the detailed router's violations after its last iteration: the last
                      `[INFO DRT-0199]   Number of violations = N.` of ORFS's 5_2_route.log, which
                      must equal the metric detailedroute__route__drc_errors of 5_2_route.json.
sta_slacks(text, corner)
                      flow/sinc3_sta.tcl's line `corner C setup_ns S hold_ns H` for that corner:
                      (S, H) in ns; a line of another corner, or two lines, is an error.
cell_area(metrics)    the standard cells' area in um^2, finish__design__instance__area__stdcell of
                      ORFS's 6_report.json.
"""

import math
import re


class LogicError(Exception):
    pass


_BENCH = re.compile(r"^sinc3_tb: failures (\d+) words (\d+)\s*$", re.M)
_RESET = re.compile(r"^sinc3_reset_tb: unknowns (\d+) samples (\d+)\s*$", re.M)
_DRT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
_STA = re.compile(r"^corner (\S+) setup_ns (\S+) hold_ns (\S+)\s*$", re.M)


def _one(pattern, text, what):
    found = pattern.findall(text)
    if not found:
        raise LogicError(f"{what}: no result line")
    if len(found) > 1:
        raise LogicError(f"{what}: {len(found)} result lines, expected one")
    return found[0]


def bench_result(text):
    failures, words = (int(v) for v in _one(_BENCH, text, "sinc3_tb"))
    if words == 0:
        raise LogicError("sinc3_tb: no word was received")
    return failures, words


def reset_result(text):
    unknowns, samples = (int(v) for v in _one(_RESET, text, "sinc3_reset_tb"))
    if samples == 0:
        raise LogicError("sinc3_reset_tb: no output was sampled")
    return unknowns, samples


def route_violations(log_text, metrics):
    counts = _DRT.findall(log_text)
    if not counts:
        raise LogicError("5_2_route.log: no 'Number of violations' line of the detailed router")
    last = int(counts[-1])
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise LogicError(f"5_2_route.json: no {key}")
    value = metrics[key]
    if not isinstance(value, int) or isinstance(value, bool):
        raise LogicError(f"5_2_route.json: {key} is {value!r}, not a count")
    if value != last:
        raise LogicError(f"the router's log ends with {last} violations, its metrics say {value}")
    return last


def sta_slacks(text, corner):
    found = _STA.findall(text)
    if len(found) != 1:
        raise LogicError(f"timing at {corner}: {len(found)} result lines, expected one")
    name, setup, hold = found[0]
    if name != corner:
        raise LogicError(f"timing at {corner}: the log is of corner {name}")
    try:
        values = float(setup), float(hold)
    except ValueError:
        raise LogicError(f"timing at {corner}: slacks {setup!r}, {hold!r} are not numbers") from None
    if not all(math.isfinite(v) for v in values) or any(abs(v) > 1e6 for v in values):
        # OpenSTA reports an unconstrained design's worst slack as about 1e30
        raise LogicError(f"timing at {corner}: slacks {setup}, {hold} ns: nothing timed")
    return values


def cell_area(metrics):
    key = "finish__design__instance__area__stdcell"
    value = metrics.get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not value > 0:
        raise LogicError(f"6_report.json: {key} is {value!r}")
    return float(value)
