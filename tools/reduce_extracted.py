#!/usr/bin/env python3
"""Write a drawn cell's extracted netlist in the form its simulations run fastest, with the same circuit.

    python3 tools/reduce_extracted.py build/extracted/CELL.spice build/reduced/CELL.spice

Input: the flat netlist that `signoff extract` writes from Magic (one .subckt: MOS and cap_cmim
instances, parasitic capacitors C...). Output: the same circuit, in which
- the fingers of a transistor are one device again, as the schematic writes it: fingers of one model
  and length with the same gate, bulk and pair of diffusion nets become one instance with w and ng
  their sums and as, ad, ps, pd their sums (each finger's source and drain side taken to the merged
  device's side), so the kit model sees every junction that Magic counted. A device whose source
  area Magic left at 0 (it counts a shared diffusion once, on another finger) but whose drain area
  it gave is written drain-first, because the kit's model replaces both areas by its own estimate
  when as is 0;
- transistors with every terminal on one net (the rows' end dummies) and MIM capacitors with both
  plates on one net (the array's dummy ring) are left out: no current flows in them and no charge
  moves, and LVS leaves them out too;
- parallel parasitic capacitors are one capacitor.
Every parasitic capacitor is kept, with its value: the extracted netlist's slowness in the modulator
decks was its per-finger transistors (527 instances for int1 against the schematic's 78, each a
PSP evaluation at every time step), not its capacitors (doc/layout.md).

Prints one line of counts (devices and capacitors in and out, capacitance kept in %). Exit 1 with a
message on stderr on a missing file, a line that is not understood, a transistor without w, l or
its junction parameters, or a netlist without exactly one .subckt.
"""

import os
import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
MIM = ("cap_cmim",)
JUNCTION = ("as", "ad", "ps", "pd")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


class ReduceError(Exception):
    pass


def number(text):
    """Value of a SPICE number with an optional scale suffix; ReduceError if it is none."""
    m = NUM.match(text.strip())
    if not m:
        raise ReduceError(f"not a number: {text!r}")
    v = float(m.group(1))
    if m.group(2):
        v *= SUFFIX[m.group(2).lower()]
    return v


def read(path):
    """Parse the netlist: (name, ports, mos, mims, caps).

    mos: list of dicts {name, model, d, g, s, b, w, l, ng, as, ad, ps, pd, other: {key: text}};
    mims: list of (name, plus, minus, params text); caps: list of (name, a, b, farads)."""
    try:
        with open(path, encoding="utf-8") as f:
            raw = f.read().splitlines()
    except OSError as e:
        raise ReduceError(f"{path}: {e.strerror}") from e
    lines = []
    for n, text in enumerate(raw, 1):
        s = text.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not lines:
                raise ReduceError(f"{path}:{n}: continuation without a line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + s[1:])
            continue
        lines.append((n, s))
    subckt, ports, ended = None, None, False
    mos, mims, caps = [], [], []
    for n, s in lines:
        t = s.split()
        head = t[0].lower()
        where = f"{path}:{n}"
        if head == ".subckt":
            if subckt is not None:
                raise ReduceError(f"{where}: a second .subckt (the netlist must be flat)")
            if len(t) < 2:
                raise ReduceError(f"{where}: .subckt without a name")
            subckt, ports = t[1], t[2:]
            continue
        if head == ".ends":
            if subckt is None or ended:
                raise ReduceError(f"{where}: .ends without its .subckt")
            ended = True
            continue
        if subckt is None or ended:
            raise ReduceError(f"{where}: outside the .subckt: {s}")
        if head.startswith("c") and not head.startswith("."):
            if len(t) != 4:
                raise ReduceError(f"{where}: capacitor not understood: {s}")
            caps.append((t[0], t[1], t[2], number(t[3])))
            continue
        if head.startswith("x"):
            first = next((i for i, x in enumerate(t) if "=" in x), len(t))
            nodes, params = t[1:first], t[first:]
            if len(nodes) < 2 or any("=" not in x for x in params):
                raise ReduceError(f"{where}: instance not understood: {s}")
            model = nodes[-1]
            nodes = nodes[:-1]
            kv = {}
            for p in params:
                k, v = p.split("=", 1)
                kv[k.lower()] = v
            if model in MOS:
                if len(nodes) != 4:
                    raise ReduceError(f"{where}: {model} needs 4 nodes: {s}")
                dev = {"name": t[0], "model": model, "d": nodes[0], "g": nodes[1], "s": nodes[2],
                       "b": nodes[3]}
                for k in ("w", "l") + JUNCTION:
                    if k not in kv:
                        raise ReduceError(f"{where}: {model} without {k}: {s}")
                    dev[k] = number(kv.pop(k))
                dev["ng"] = int(round(number(kv.pop("ng", "1"))))
                if kv.pop("m", "1") not in ("1", "1.0"):
                    raise ReduceError(f"{where}: m other than 1 is not expected from Magic: {s}")
                dev["other"] = kv
                mos.append(dev)
            elif model in MIM:
                if len(nodes) != 2:
                    raise ReduceError(f"{where}: {model} needs 2 nodes: {s}")
                mims.append((t[0], nodes[0], nodes[1], " ".join(params)))
            else:
                raise ReduceError(f"{where}: device model {model!r} not handled: {s}")
            continue
        raise ReduceError(f"{where}: line not understood: {s}")
    if subckt is None or not ended:
        raise ReduceError(f"{path}: no complete .subckt")
    return subckt, ports, mos, mims, caps


def merge_mos(devices):
    """Fingers in parallel as one device each; shorted dummies dropped. Returns (kept, dropped)."""
    groups, order, dropped = {}, [], 0
    for dev in devices:
        if dev["d"] == dev["g"] == dev["s"] == dev["b"]:
            dropped += 1
            continue
        key = (dev["model"], dev["l"], dev["g"], dev["b"], tuple(sorted((dev["d"], dev["s"]))),
               tuple(sorted(dev["other"].items())))
        if key not in groups:
            groups[key] = dict(dev, other=dict(dev["other"]))
            order.append(key)
            continue
        m = groups[key]
        swap = dev["d"] != m["d"]  # this finger's drain is the merged device's source
        m["w"] += dev["w"]
        m["ng"] += dev["ng"]
        m["as"] += dev["ad"] if swap else dev["as"]
        m["ad"] += dev["as"] if swap else dev["ad"]
        m["ps"] += dev["pd"] if swap else dev["ps"]
        m["pd"] += dev["ps"] if swap else dev["pd"]
    kept = []
    for key in order:
        m = groups[key]
        if m["as"] <= 0 and m["ad"] > 0:
            # the kit takes as = 0 as 'not given' and estimates both areas: put the given one first
            m["d"], m["s"] = m["s"], m["d"]
            m["as"], m["ad"] = m["ad"], m["as"]
            m["ps"], m["pd"] = m["pd"], m["ps"]
        kept.append(m)
    return kept, dropped


def merge_caps(caps):
    """Parallel capacitors as one (the first one's name); a capacitor on one net is dropped."""
    total, order, names = {}, [], {}
    for name, a, b, c in caps:
        if a == b:
            continue
        key = tuple(sorted((a, b)))
        if key not in total:
            total[key] = 0.0
            names[key] = name
            order.append(key)
        total[key] += c
    return [(names[k], k[0], k[1], total[k]) for k in order]


def fmt(v):
    return f"{v:.6g}"


def write(path, source, subckt, ports, mos, mims, caps):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    out = [f"* {subckt}: generated by tools/reduce_extracted.py from {source} (Magic's extraction,",
           "* fingers merged, shorted dummies dropped, every parasitic capacitor kept); do not edit",
           f".subckt {subckt} {' '.join(ports)}"]
    for d in mos:
        other = "".join(f" {k}={v}" for k, v in d["other"].items())
        out.append(f"{d['name']} {d['d']} {d['g']} {d['s']} {d['b']} {d['model']} w={fmt(d['w'])}"
                   f" l={fmt(d['l'])} ng={d['ng']} as={fmt(d['as'])} ad={fmt(d['ad'])}"
                   f" ps={fmt(d['ps'])} pd={fmt(d['pd'])}{other}")
    for name, p, m, params in mims:
        out.append(f"{name} {p} {m} cap_cmim {params}".rstrip())
    for name, a, b, c in caps:
        out.append(f"{name} {a} {b} {fmt(c)}")
    out.append(f".ends {subckt}")
    with open(path, "w", encoding="utf-8") as f:
        f.write("\n".join(out) + "\n")


def reduce(src, dst):
    subckt, ports, mos, mims, caps = read(src)
    kept_mos, dummies = merge_mos(mos)
    kept_mims = [m for m in mims if m[1] != m[2]]
    kept_caps = merge_caps(caps)
    c_in = sum(c for *_, c in caps)
    c_out = sum(c for *_, c in kept_caps)
    write(dst, src, subckt, ports, kept_mos, kept_mims, kept_caps)
    return {"mos_in": len(mos), "mos_out": len(kept_mos), "mos_dummies": dummies,
            "mim_in": len(mims), "mim_out": len(kept_mims), "c_in": len(caps),
            "c_out": len(kept_caps), "c_in_fF": c_in * 1e15, "c_out_fF": c_out * 1e15,
            "kept_pct": 100.0 * c_out / c_in if c_in > 0 else 100.0}


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        r = reduce(argv[1], argv[2])
    except ReduceError as e:
        print(f"reduce_extracted: {e}", file=sys.stderr)
        return 1
    print(f"reduce_extracted: {argv[2]}: MOS {r['mos_in']} -> {r['mos_out']} "
          f"({r['mos_dummies']} shorted dummies dropped), MIM {r['mim_in']} -> {r['mim_out']}, "
          f"C {r['c_in']} -> {r['c_out']}, {r['c_out_fF']:.1f} of {r['c_in_fF']:.1f} fF kept "
          f"({r['kept_pct']:.1f}%)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
