"""Seeded threshold mismatch: a deck flattened, one delvtrand draw a device instance (F9, second
review case 1). DELVTRAND is BSIM-CMG's instance threshold shift in volts."""
import math
import re

import numpy as np

import ngrun

SIGMA_1FIN = 15e-3     # V, one fin (the specification)
GROUND = ("0", "gnd")
# SPICE scale suffixes, longest first
_SUFFIX = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
           ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$", re.I)
_IDENT = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class MismatchError(ngrun.SimError):
    """A line the writer cannot read: the seeded deck is never written with it."""


def number(text):
    """A SPICE number (suffixes allowed), or None."""
    m = _NUM.match(text.strip())
    if not m:
        return None
    v, suf = float(m.group(1)), m.group(2).lower()
    for s, k in _SUFFIX:
        if suf.startswith(s):
            return v * k
    return v if suf == "" or suf.isalpha() else None


def _eval(expr, params, what):
    """Numeric value of a value token ({expr} with the subcircuit's parameters, or a number)."""
    e = expr.strip()
    if e.startswith("{") and e.endswith("}"):
        e = e[1:-1]
    n = number(e)
    if n is not None:
        return n
    def sub(m):
        k = m.group(0).lower()
        if k not in params:
            raise MismatchError("%s: unknown parameter %s in %s" % (what, m.group(0), expr))
        return repr(params[k])
    py = _IDENT.sub(sub, e)
    if not re.fullmatch(r"[0-9eE.+\-*/() ]+", py):
        raise MismatchError("%s: cannot read %s" % (what, expr))
    try:
        return float(eval(py, {"__builtins__": {}}, {}))
    except Exception:
        raise MismatchError("%s: cannot read %s" % (what, expr))


def _subst(token, params):
    """A {expr} token with the subcircuit's own parameters put in (global ones left to ngspice)."""
    if "{" not in token or not params:
        return token
    def inner(m):
        return "{%s}" % _IDENT.sub(lambda x: ("(%r)" % params[x.group(0).lower()])
                                   if x.group(0).lower() in params else x.group(0), m.group(1))
    return re.sub(r"\{([^}]*)\}", inner, token)


def lines(text):
    """Logical lines: continuations joined, comment and blank lines dropped."""
    out = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise MismatchError("continuation with no line: %s" % s)
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def subckts(text):
    """{name: (ports, default params, body lines)} and the lines outside any .subckt."""
    defs, top, cur = {}, [], None
    for s in lines(text):
        w = s.split()
        key = w[0].lower()
        if key == ".subckt":
            if cur is not None:
                raise MismatchError("nested .subckt %s in %s" % (w[1], cur[0]))
            ports = [x for x in w[2:] if "=" not in x]
            params = {}
            for x in w[2:]:
                if "=" in x:
                    k, v = x.split("=", 1)
                    params[k.lower()] = v
            cur = (w[1].lower(), ports, params, [])
        elif key == ".ends":
            if cur is None:
                raise MismatchError(".ends with no .subckt")
            defs[cur[0]] = cur[1:]
            cur = None
        elif cur is not None:
            cur[3].append(s)
        else:
            top.append(s)
    if cur is not None:
        raise MismatchError(".subckt %s has no .ends" % cur[0])
    return defs, top


class Writer:
    """Flattens a deck against its library, drawing one delvtrand a device instance."""

    def __init__(self, defs, seed, sigma_1fin=SIGMA_1FIN):
        self.defs = defs
        self.seed = seed
        self.sigma_1fin = sigma_1fin
        self.rng = np.random.default_rng(seed)
        self.draws = []         # (instance, nfin*nf*m, sigma V, delvtrand V)

    def node(self, n, path, ports):
        if n.lower() in GROUND:
            return "0"
        if n.lower() in ports:
            return ports[n.lower()]
        return "%s.%s" % (path, n) if path else n

    def name(self, n, path):
        return "%s.%s.%s" % (n[0], path, n) if path else n

    def device(self, s, path, ports, params):
        """An N line (drain gate source bulk model key=value ...) with its draw appended."""
        w = s.split()
        if len(w) < 6 or any("=" in x for x in w[1:6]) or number(w[5]) is not None:
            raise MismatchError("device line not read (4 nodes and a model expected): %s" % s)
        kv = {}
        for x in w[6:]:
            if "=" not in x:
                raise MismatchError("device line not read (parameter without =): %s" % s)
            k, v = x.split("=", 1)
            kv[k.lower()] = v
        if "delvtrand" in kv:
            raise MismatchError("device line has its own delvtrand: %s" % s)
        size = 1.0
        for k in ("nfin", "nf", "m"):
            v = _eval(kv[k], params, s) if k in kv else 1.0
            if not (v > 0 and math.isfinite(v)):
                raise MismatchError("device line has %s = %g: %s" % (k, v, s))
            size *= v
        sigma = self.sigma_1fin / math.sqrt(size)
        dv = float(self.rng.normal(0.0, sigma))
        inst = self.name(w[0], path)
        self.draws.append((inst, size, sigma, dv))
        nodes = [self.node(x, path, ports) for x in w[1:5]]
        rest = [_subst(x, params) for x in w[5:]]
        return " ".join([inst] + nodes + rest + ["delvtrand=%.6e" % dv])

    def two_node(self, s, path, ports, params):
        """R, C, L, V, I: two nodes, then values (parameters of the subcircuit put in)."""
        w = s.split()
        if len(w) < 4:
            raise MismatchError("line not read (two nodes and a value expected): %s" % s)
        return " ".join([self.name(w[0], path)] + [self.node(x, path, ports) for x in w[1:3]]
                        + [_subst(x, params) for x in w[3:]])

    def instance(self, s, path, ports, params):
        """An X line, expanded; returns its lines."""
        w = s.split()
        pos = [x for x in w[1:] if "=" not in x]
        if not pos:
            raise MismatchError("instance line not read: %s" % s)
        sub = pos[-1].lower()
        if sub not in self.defs:
            raise MismatchError("instance of an undefined subcircuit %s: %s" % (pos[-1], s))
        sports, sparams, body = self.defs[sub]
        outer = [self.node(x, path, ports) for x in pos[:-1]]
        if len(outer) != len(sports):
            raise MismatchError("%s: %d nodes for the %d ports of %s" % (w[0], len(outer), len(sports), sub))
        here = "%s.%s" % (path, w[0].lower()) if path else w[0].lower()
        own = {}
        for k, v in sparams.items():
            own[k] = _eval(v, {}, "%s default %s" % (sub, k))
        for x in w[1:]:
            if "=" in x:
                k, v = x.split("=", 1)
                if k.lower() not in sparams:
                    raise MismatchError("%s: %s is no parameter of %s" % (w[0], k, sub))
                own[k.lower()] = _eval(v, params, s)
        pmap = dict(zip([p.lower() for p in sports], outer))
        return self.body(body, here, pmap, own)

    def body(self, body, path, ports, params):
        out = []
        for s in body:
            c = s[0].lower()
            if c == "x":
                out += self.instance(s, path, ports, params)
            elif c == "n":
                out.append(self.device(s, path, ports, params))
            elif c in "rclvi":
                out.append(self.two_node(s, path, ports, params))
            else:
                raise MismatchError("line not read inside a subcircuit: %s" % s)
        return out


def flatten(deck, library, seed, sigma_1fin=SIGMA_1FIN):
    """The deck with every instance of the library's (and the deck's own) subcircuits expanded
    under hierarchical names (xb.x, n.xb.nfoo as ngspice names them) and every device instance,
    the deck's own included, given delvtrand ~ N(0, 15 mV / sqrt(nfin*nf*m)) from seed. The deck
    must not .include the library. sigma_1fin = 0 flattens with every draw zero (the writer's own
    check against the hierarchical deck). Returns (text, draws)."""
    lib, lib_top = subckts(library)
    extra = [s for s in lib_top if s.lower() != ".end"]
    if extra:
        raise MismatchError("library has lines outside its subcircuits: %s" % extra[:3])
    own, _ = subckts(deck)
    defs = dict(lib)
    defs.update(own)
    wr = Writer(defs, seed, sigma_1fin)
    out, inside, control = [], False, False
    for k, raw in enumerate(deck.splitlines()):
        s = raw.strip()
        if k == 0:
            out.append((raw, False))        # title
            continue
        low = s.lower().split()[0] if s else ""
        if control:
            out.append((raw, False))
            control = low != ".endc"
            continue
        if not s or s.startswith("*"):
            continue
        if low == ".subckt":
            inside = True
        elif low == ".ends":
            inside = False
        elif inside:
            pass
        elif low == ".control":
            control = True
            out.append((raw, False))
        elif s.startswith("+"):
            out[-1] = (out[-1][0] + " " + s[1:].strip(), out[-1][1])
        else:
            out.append((s, True))
    res = []
    for s, netlist in out[1:]:
        c = s.strip()[:1].lower() if netlist else ""
        if c == "x":
            res += wr.instance(s.strip(), "", {}, {})
        elif c == "n":
            res.append(wr.device(s.strip(), "", {}, {}))
        else:
            res.append(s)
    if not wr.draws:
        raise MismatchError("no device in the deck")
    sig = [d[2] for d in wr.draws]
    head = ("* seeded mismatch: seed %d, %d device instances, delvtrand sigma %.3g mV/sqrt(nfin*nf*m) "
            "(%.3g..%.3g mV)" % (seed, len(wr.draws), 1e3 * sigma_1fin, 1e3 * min(sig), 1e3 * max(sig)))
    return "\n".join([out[0][0], head] + res) + "\n", wr.draws


def summary(draws):
    """seed-independent line for a bench's log: count and sigma range (mV)."""
    sig = np.array([d[2] for d in draws])
    return "%d device instances, sigma %.3g..%.3g mV" % (len(draws), 1e3 * sig.min(), 1e3 * sig.max())


def seeded_ctx(base, seed, sub, sigma_1fin=SIGMA_1FIN):
    """A measurement context (model.ctx.Ctx) whose decks run flattened and seeded: its incl()
    gives the corner's header alone, and run() flattens each deck against base's netlist. The
    draws of its last deck are kept in .draws."""
    import os
    from model.ctx import Ctx

    class SeededCtx(Ctx):
        def incl(self):
            return ".include %s\n" % self.header

        def run(self, name, deck, tend=None):
            text, self.draws = flatten(deck, self.library, self.seed, self.sigma_1fin)
            return ngrun.run(self.workdir, name, text, tend=tend)

    c = SeededCtx(base.header, base.netlist, os.path.join(base.workdir, sub), base.corner)
    with open(base.netlist) as fh:
        c.library = fh.read()
    c.seed, c.sigma_1fin, c.draws = seed, sigma_1fin, []
    return c
