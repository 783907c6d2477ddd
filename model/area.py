"""Area estimate of the analog cells from their netlist: devices, resistors, ideal capacitors."""
import math
import re

FIN_PITCH_UM = 0.027    # ASAP7
GATE_PITCH_UM = 0.054   # ASAP7, for l = 21 nm
L_GATE_UM = 0.021
# Ideal capacitors as MOM (metal finger) capacitors in the lower metal stack: about 2 fF/um^2
# in a 7 nm-class process. No MOS capacitor: a thin-oxide gate on VCTRL or VBP leaks into the
# loop filter like a pump error.
CDENS_FF_UM2 = 2.0
# Ideal resistors: the kit has none; taken as a high-resistance gate-poly line of 1 kohm a
# square, 0.1 um wide, with one square's spacing a square.
RSHEET_OHM = 1000.0
RES_W_UM = 0.1

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUM = re.compile(r"(?<![A-Za-z_])(\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+(?:[eE][-+]?\d+)?)"
                 r"(meg|[tgkmunpf])?[A-Za-z]*", re.I)


def value(text, params):
    """A SPICE number or {expression} (suffixes, the cell's parameters) as a float."""
    expr = text.strip()
    if expr.startswith("{") and expr.endswith("}"):
        expr = expr[1:-1]
    expr = NUM.sub(lambda m: repr(float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)),
                   expr)
    try:
        return float(eval(expr, {"__builtins__": {}}, dict(params)))
    except Exception as e:
        raise ValueError("cannot evaluate %r (%s)" % (text, e))


def device_um2(nfin, l_um, nf=1, m=1):
    """A FinFET drawn as nf fingers, each ceil(l / 21 nm) gates in series on the 54 nm gate pitch,
    plus one diffusion break a device, nfin fins on the 27 nm fin pitch; m copies."""
    gates = nf * math.ceil(l_um / L_GATE_UM - 1e-6) + 1
    return m * gates * GATE_PITCH_UM * nfin * FIN_PITCH_UM


def cap_um2(c_f, cdens_ff_um2=CDENS_FF_UM2):
    return c_f * 1e15 / cdens_ff_um2


def res_um2(r_ohm):
    return 2 * (r_ohm / RSHEET_OHM) * RES_W_UM ** 2


def read_subckts(path):
    """{name: (ports, default params, body lines)} of a netlist, continuation lines joined."""
    lines = []
    with open(path) as fh:
        for raw in fh:
            line = raw.split("$")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.lstrip().startswith("+") and lines:
                lines[-1] += " " + line.lstrip()[1:]
            else:
                lines.append(line.strip())
    subs, cur = {}, None
    for line in lines:
        tok = line.split()
        if tok[0].lower() == ".subckt":
            ports = [t for t in tok[2:] if "=" not in t]
            params = dict(t.split("=", 1) for t in tok[2:] if "=" in t)
            cur = subs[tok[1].lower()] = (ports, params, [])
        elif tok[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            cur[2].append(line)
    return subs


def _params(tokens):
    return {k.lower(): v for k, v in (t.split("=", 1) for t in tokens if "=" in t)}


def cell_area(subs, name, params=None, cdens_ff_um2=CDENS_FF_UM2):
    """(devices, resistors, capacitors) in um^2 of one instance of subckt name, through its
    private subckts; wiring capacitors ({cwire}) are not drawn and count nothing."""
    ports, defaults, body = subs[name]
    env = {"cscale": 1.0, "rscale": 1.0, "cwire": 0.0}
    for k, v in defaults.items():
        env[k.lower()] = value(v, env)
    for k, v in (params or {}).items():
        env[k] = v
    dev = res = cap = 0.0
    for line in body:
        tok = line.split()
        kind = tok[0][0].upper()
        if kind == "N" or kind == "M":
            p = {k: value(v, env) for k, v in _params(tok).items()}
            if "nfin" not in p:
                raise ValueError("%s: device line without nfin: %s" % (name, line))
            dev += device_um2(p["nfin"], p.get("l", L_GATE_UM * 1e-6) * 1e6,
                              p.get("nf", 1), p.get("m", 1))
        elif kind == "C":
            if "cwire" in tok[3].lower():
                continue
            cap += cap_um2(value(tok[3], env), cdens_ff_um2)
        elif kind == "R":
            res += res_um2(value(tok[3], env))
        elif kind == "X":
            args = [t for t in tok[1:] if "=" not in t]
            sub = args[-1].lower()
            if sub not in subs:
                raise ValueError("%s: instance of unknown subckt %s" % (name, sub))
            p = {k: value(v, env) for k, v in _params(tok).items()}
            d, r, c = cell_area(subs, sub, p, cdens_ff_um2)
            dev, res, cap = dev + d, res + r, cap + c
        else:
            raise ValueError("%s: element %s has no area rule" % (name, tok[0]))
    return dev, res, cap


def instances(path):
    """{subckt: count} of the X instance lines of a wiring netlist (spice/pll.sp)."""
    count = {}
    for body in (b for _, _, b in read_subckts(path).values()):
        for line in body:
            if line[0].upper() == "X":
                sub = [t for t in line.split()[1:] if "=" not in t][-1].lower()
                count[sub] = count.get(sub, 0) + 1
    return count


def analog_area_um2(netlist_path, cdens_ff_um2=CDENS_FF_UM2, top_path=None):
    """Area of every cell of the netlist (subckts no other subckt instantiates), and the total,
    each cell counted as often as top_path (the wiring netlist) instantiates it, else once."""
    subs = read_subckts(netlist_path)
    used = set()
    for _, _, body in subs.values():
        for line in body:
            if line[0].upper() == "X":
                used.add([t for t in line.split()[1:] if "=" not in t][-1].lower())
    cells = [n for n in subs if n not in used]
    count = instances(top_path) if top_path else {c: 1 for c in cells}
    out = {"cells": {}, "parts": {}, "count": {}}
    total = 0.0
    for c in cells:
        d, r, cp = cell_area(subs, c, cdens_ff_um2=cdens_ff_um2)
        n = count.get(c, 0)
        out["cells"][c] = d + r + cp
        out["parts"][c] = {"devices": d, "resistors": r, "capacitors": cp}
        out["count"][c] = n
        total += n * (d + r + cp)
    out["total"] = total
    return out
