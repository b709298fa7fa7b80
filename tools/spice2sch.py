#!/usr/bin/env python3
"""Generate xschem 3.4 schematics and symbols from Levsum leaf-cell SPICE files.

    python3 tools/spice2sch.py [-o xschem] cells/ota_fc.spice [cells/...]

Each input is one hand-written leaf cell `cells/NAME.spice`: header comments, exactly one
`.subckt NAME PORTS` ... `.ends NAME`, and device lines XM / XC / XR / XCW / X, each ending in an
inline `; reason` comment. Output: `NAME.sch` and `NAME.sym` in the output folder. The sheet places
the devices on a grid, ties every terminal to its net by a lab_pin label, draws the ports as
ipin/opin/iopin in port order, shows the header as a text block and each reason beside its device.
Instances of other leaf cells use that cell's generated symbol; the other cell's file must sit
beside this one (cells/OTHER.spice), so that its port list is known.

Port directions: iopin unless the header holds lines `* inputs: A B ...` or `* outputs: C D ...`
(such lines may repeat); a port named in neither stays iopin.

Generation is deterministic: the same input gives the same bytes. Exit status 1 with a message on
any line that is not in the cell format.
"""

import argparse
import os
import re
import sys

XSCHEM_VERSION = "v {xschem version=3.4.7 file_version=1.2}"
KIT = "sg13g2_pr"

# Kit symbols: pin names in @pinlist order and their (x, y) offsets at rotation 0, from the kit's
# .sym files; model name -> (symbol, pins, attributes written to the instance in this order).
KIT_DEVICES = {
    "sg13_lv_nmos": ("sg13_lv_nmos.sym", [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
                     ("w", "l", "ng", "m")),
    "sg13_lv_pmos": ("sg13_lv_pmos.sym", [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)],
                     ("w", "l", "ng", "m")),
    "cap_cmim": ("cap_cmim.sym", [("c0", 0, -30), ("c1", 0, 30)], ("w", "l", "m")),
    "rppd": ("rppd.sym", [("P", 0, -30), ("M", 0, 30)], ("w", "l", "m", "b")),
    "cparasitic": ("cap_cpara.sym", [("c0", 0, -30), ("c1", 0, 30)], ("C",)),
}
REQUIRED = {
    "sg13_lv_nmos": ("w", "l", "ng", "m"),
    "sg13_lv_pmos": ("w", "l", "ng", "m"),
    "cap_cmim": ("w", "l", "m"),
    "rppd": ("w", "l", "m", "b"),
    "cparasitic": ("C",),
}
PREFIX_MODELS = {
    "XM": ("sg13_lv_nmos", "sg13_lv_pmos"),
    "XCW": ("cparasitic",),
    "XC": ("cap_cmim",),
    "XR": ("rppd",),
}

GRID_X, GRID_Y, COLUMNS = 440, 320, 5
SYM_PITCH = 20


class CellError(Exception):
    pass


class Device:
    def __init__(self, name, nodes, model, params, reason, lineno, body=None):
        self.name, self.nodes, self.model = name, nodes, model
        self.params, self.reason, self.lineno, self.body = params, reason, lineno, body


class Cell:
    def __init__(self, name, ports, header, devices, inputs, outputs, path):
        self.name, self.ports, self.header, self.devices = name, ports, header, devices
        self.inputs, self.outputs, self.path = inputs, outputs, path


def _logical_lines(text, path):
    """Join '+' continuations; yield (lineno, line)."""
    out = []
    for i, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if line.startswith("+"):
            if not out or out[-1][1].lstrip().startswith("*"):
                raise CellError(f"{path}:{i}: continuation line with nothing to continue")
            n, prev = out[-1]
            if ";" in prev:
                raise CellError(f"{path}:{i}: continuation after an inline comment")
            out[-1] = (n, prev + " " + line[1:].strip())
        else:
            out.append((i, line))
    return out


def _split_param(tok, where):
    if tok.count("=") != 1 or tok.startswith("=") or tok.endswith("="):
        raise CellError(f"{where}: expected key=value, got '{tok}'")
    k, v = tok.split("=")
    return k, v


def parse_cell(path):
    """Parse one leaf cell file; raise CellError on anything outside the cell format."""
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except OSError as e:
        raise CellError(f"{path}: cannot read: {e.strerror}") from None
    base = os.path.splitext(os.path.basename(path))[0]
    header, devices, names = [], [], set()
    inputs, outputs = [], []
    name = ports = None
    ended = False
    for n, line in _logical_lines(text, path):
        where = f"{path}:{n}"
        s = line.strip()
        if not s:
            continue
        if s.startswith("*"):
            body = s[1:].strip()
            m = re.match(r"(inputs|outputs)\s*:\s*(.*)$", body, re.I)
            if m:
                (inputs if m.group(1).lower() == "inputs" else outputs).extend(m.group(2).split())
            if name is None:
                header.append(s[2:] if s.startswith("* ") else s[1:])
            continue
        if ended:
            raise CellError(f"{where}: text after .ends: '{s}'")
        low = s.lower()
        if low.startswith(".subckt"):
            if name is not None:
                raise CellError(f"{where}: second .subckt (one cell a file)")
            code = s.split(";")[0].split()
            if len(code) < 2:
                raise CellError(f"{where}: .subckt without a name")
            name, ports = code[1], code[2:]
            if any("=" in p or p.lower() == "params:" for p in ports):
                raise CellError(f"{where}: parameters on .subckt are not in the cell format")
            if name != base:
                raise CellError(f"{where}: cell '{name}' in a file named '{base}.spice'")
            if len({p.lower() for p in ports}) != len(ports):
                raise CellError(f"{where}: repeated port")
            continue
        if low.startswith(".ends"):
            if name is None:
                raise CellError(f"{where}: .ends before .subckt")
            rest = s.split()[1:]
            if rest and rest[0] != name:
                raise CellError(f"{where}: .ends {rest[0]} closes .subckt {name}")
            ended = True
            continue
        if name is None:
            raise CellError(f"{where}: device or command before .subckt: '{s}'")
        if s.startswith("."):
            raise CellError(f"{where}: command '{s.split()[0]}' inside the cell is not in the cell format")
        if ";" not in s:
            raise CellError(f"{where}: device line without its '; reason' comment")
        code, reason = s.split(";", 1)
        reason = reason.strip()
        if not reason:
            raise CellError(f"{where}: empty reason comment")
        tok = code.split()
        dname = tok[0]
        if dname.lower() in names:
            raise CellError(f"{where}: device name {dname} used twice")
        names.add(dname.lower())
        up = dname.upper()
        pos = [t for t in tok[1:] if "=" not in t]
        kv = [t for t in tok[1:] if "=" in t]
        if tok[1 + len(pos):] != kv:
            raise CellError(f"{where}: parameters must follow nodes and model")
        params = dict(_split_param(t, where) for t in kv)
        if len(params) != len(kv):
            raise CellError(f"{where}: repeated parameter")
        if not up.startswith("X"):
            raise CellError(f"{where}: device '{dname}' is not XM/XC/XR/XCW/X (kit devices only)")
        if len(pos) < 2:
            raise CellError(f"{where}: device without nodes or model")
        model = pos[-1]
        if model not in KIT_DEVICES:
            # an instance of another leaf cell (any X name, e.g. XCMFB)
            if params:
                raise CellError(f"{where}: parameters on a cell instance are not in the cell format")
            if model.lower() in (m.lower() for m in KIT_DEVICES) or model.lower().startswith(("sg13", "cap_", "rp")):
                raise CellError(f"{where}: '{model}' is not a kit model as spelled (models: {', '.join(KIT_DEVICES)})")
            devices.append(Device(dname, pos[:-1], model, {}, reason, n))
            continue
        prefix = next((p for p in ("XCW", "XM", "XC", "XR") if up.startswith(p)), None)
        if prefix is None or model not in PREFIX_MODELS[prefix]:
            want = next(p for p, ms in PREFIX_MODELS.items() if model in ms)
            raise CellError(f"{where}: a {model} is named {want}..., not '{dname}'")
        body = None
        if model == "rppd":
            if len(pos) != 4:
                raise CellError(f"{where}: rppd line is 'XRn P M sub! rppd ...'")
            body = pos[2]
            nodes = [pos[0], pos[1]]
        else:
            nodes = pos[:-1]
        pins = KIT_DEVICES[model][1]
        if len(nodes) != len(pins):
            raise CellError(f"{where}: {model} takes {len(pins)} nodes, got {len(nodes)}")
        missing = [k for k in REQUIRED[model] if k not in params]
        extra = [k for k in params if k not in REQUIRED[model]]
        if missing or extra:
            raise CellError(f"{where}: {model} needs exactly {' '.join(REQUIRED[model])}"
                            f" (missing {missing or 'none'}, not allowed {extra or 'none'})")
        if params.get("m", "1") != "1":
            raise CellError(f"{where}: m= other than 1 (repeat the device instead)")
        devices.append(Device(dname, nodes, model, params, reason, n, body))
    if name is None:
        raise CellError(f"{path}: no .subckt")
    if not ended:
        raise CellError(f"{path}: no .ends {name}")
    for p in inputs + outputs:
        if p not in ports:
            raise CellError(f"{path}: direction given for '{p}', which is not a port")
    if set(inputs) & set(outputs):
        raise CellError(f"{path}: a port is both input and output")
    while header and not header[-1].strip():
        header.pop()
    return Cell(name, ports, header, devices, inputs, outputs, path)


def _text(s):
    """Escape text for an xschem T {...} or attribute block."""
    return s.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def _attr(v):
    if re.search(r'[\s"{}\\]', v) or v == "":
        return '"' + v.replace("\\", "\\\\").replace('"', '\\"') + '"'
    return v


def _banner(cell):
    return (f"Generated by tools/spice2sch.py from cells/{cell.name}.spice."
            " Do not edit by hand: edit the cell file and regenerate.")


def sym_pins(ports):
    """Pin positions of a generated cell symbol: left column then right column, port order."""
    nl = (len(ports) + 1) // 2
    out = []
    for i, p in enumerate(ports):
        if i < nl:
            out.append((p, -80, SYM_PITCH * i))
        else:
            out.append((p, 80, SYM_PITCH * (i - nl)))
    return out, nl


def write_sym(cell):
    pins, nl = sym_pins(cell.ports)
    nr = len(cell.ports) - nl
    h = SYM_PITCH * max(nl, nr, 1)
    lines = [XSCHEM_VERSION, "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=X1"\n}',
             "V {}", "S {}", "E {}",
             f"T {{{_text(_banner(cell))}}} -60 {-SYM_PITCH - 40} 0 0 0.15 0.15 {{layer=8}}",
             f"B 4 -60 {-SYM_PITCH} 60 {h} {{}}"]
    for i, (p, x, y) in enumerate(pins):
        d = "in" if p in cell.inputs else "out" if p in cell.outputs else "inout"
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={d}}}")
        if x < 0:
            lines.append(f"L 4 {x} {y} -60 {y} {{}}")
            lines.append(f"T {{{_text(p)}}} -55 {y - 6} 0 0 0.15 0.15 {{}}")
        else:
            lines.append(f"L 4 60 {y} {x} {y} {{}}")
            lines.append(f"T {{{_text(p)}}} 55 {y - 6} 0 1 0.15 0.15 {{}}")
    lines.append(f"T {{@symname}} 0 {h + 5} 0 0 0.2 0.2 {{hcenter=true}}")
    lines.append(f"T {{@name}} -60 {-SYM_PITCH - 15} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def _label(x, y, side, net, idx):
    rot = {"left": "0 0", "right": "2 0", "top": "3 0", "bottom": "1 0"}[side]
    return f"C {{devices/lab_pin.sym}} {x} {y} {rot} {{name=l{idx} sig_type=std_logic lab={_attr(net)}}}"


def write_sch(cell, sibling_ports):
    lines = [XSCHEM_VERSION, "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{_text(_banner(cell))}}} 0 -260 0 0 0.3 0.3 {{layer=8}}")
    if cell.header:
        lines.append(f"T {{{_text(chr(10).join(cell.header))}}} 0 -220 0 0 0.2 0.2 {{}}")
    # Ports in port order, a column at the left of the sheet.
    px = -300
    for i, p in enumerate(cell.ports):
        y = 40 * i
        if p in cell.inputs:
            sym, rot = "devices/ipin.sym", "0 0"
        elif p in cell.outputs:
            sym, rot = "devices/opin.sym", "2 0"
        else:
            sym, rot = "devices/iopin.sym", "2 0"
        lines.append(f"C {{{sym}}} {px} {y} {rot} {{name=p{i + 1} lab={_attr(p)}}}")
    nlab = 0
    for k, d in enumerate(cell.devices):
        x = 100 + GRID_X * (k % COLUMNS)
        y = 80 + GRID_Y * (k // COLUMNS)
        if d.model in KIT_DEVICES:
            sym, pins, order = KIT_DEVICES[d.model]
            attrs = [f"name={d.name[1:]}"]
            attrs += [f"{key}={_attr(d.params[key])}" for key in order]
            attrs.append(f"model={d.model}")
            if d.model == "rppd":
                attrs.append(f"body={_attr(d.body)}")
            attrs.append("spiceprefix=X")
            lines.append(f"C {{{KIT}/{sym}}} {x} {y} 0 0 {{" + "\n".join(attrs) + "}")
            for (pn, dx, dy), net in zip(pins, d.nodes):
                side = "left" if dx < 0 else "top" if dy < 0 else "bottom" if dy > 0 else "right"
                nlab += 1
                lines.append(_label(x + dx, y + dy, side, net, nlab))
        else:
            if d.model not in sibling_ports:
                raise CellError(f"{cell.path}:{d.lineno}: instance of '{d.model}', but no cells/{d.model}.spice beside it")
            ports = sibling_ports[d.model]
            if len(ports) != len(d.nodes):
                raise CellError(f"{cell.path}:{d.lineno}: {d.model} has {len(ports)} ports, {d.name} gives {len(d.nodes)} nodes")
            lines.append(f"C {{{d.model}.sym}} {x} {y} 0 0 {{name={d.name}}}")
            for (pn, dx, dy), net in zip(sym_pins(ports)[0], d.nodes):
                nlab += 1
                lines.append(_label(x + dx, y + dy, "left" if dx < 0 else "right", net, nlab))
        lines.append(f"T {{{_text(d.reason)}}} {x - 40} {y + 48} 0 0 0.17 0.17 {{layer=4}}")
    return "\n".join(lines) + "\n"


def generate(paths, outdir):
    cells = [parse_cell(p) for p in paths]
    os.makedirs(outdir, exist_ok=True)
    written = []
    for c in cells:
        sib = {}
        for d in c.devices:
            if d.model not in KIT_DEVICES and d.model not in sib:
                other = os.path.join(os.path.dirname(c.path), d.model + ".spice")
                if not os.path.exists(other):
                    raise CellError(f"{c.path}:{d.lineno}: instance of '{d.model}', but no {other}")
                if d.model == c.name:
                    raise CellError(f"{c.path}:{d.lineno}: cell instantiates itself")
                sib[d.model] = parse_cell(other).ports
        sch, sym = write_sch(c, sib), write_sym(c)
        for ext, text in (("sch", sch), ("sym", sym)):
            out = os.path.join(outdir, f"{c.name}.{ext}")
            with open(out, "w", encoding="utf-8", newline="\n") as f:
                f.write(text)
            written.append(out)
    return written


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("-o", "--outdir", default="xschem")
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    try:
        for w in generate(a.cells, a.outdir):
            print(w)
    except CellError as e:
        print(f"spice2sch: error: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
