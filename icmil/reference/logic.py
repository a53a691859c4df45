"""The reference's own reading of Liberty `function` strings, and the timing arcs a cell must have.

parse_function(expr) -> Expr parses the Liberty Boolean syntax with its own tokenizer and
recursive-descent parser (it does not use icmil/boolfn.py, which writes the product's function
strings). Operators, from the tightest binding to the loosest (left to right within one level):
  ! (prefix) and ' (postfix)   inversion
  ^                            exclusive or
  & * and a space              and (two operands next to each other, "A B", are ANDed)
  | +                          or
with parentheses and the constants 0 and 1. Anything else (another character, an unbalanced
parenthesis, a missing operand) is an IcmilError.

required_arcs(lib_cell): for every output pin with a function, each input pin on which that
function depends, i.e. for which some assignment of the function's other pins makes the output
flip when that input flips (found by walking the whole truth table of the function's pins).
missing_arcs(lib_cell): one message per required arc that has no timing group (pin = output,
related_pin = input) in the cell; an output without a function, a function that does not parse
or one that names a pin that is not an input of the cell is an IcmilError.
"""
import itertools
import re

from .. import IcmilError

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])?)|([01])(?![A-Za-z0-9_])|"
                    r"([!'&*|+^()]))")
_MAX_PINS = 16          # a truth table of 2**16 rows is walked at most


class Expr:
    """A parsed Boolean expression: op in ('const', 'pin', 'not', 'and', 'or', 'xor')."""

    def __init__(self, op, args=(), value=None, text=None):
        self.op, self.args, self.value, self.text = op, tuple(args), value, text

    def evaluate(self, values):
        """0 or 1 for {pin: 0/1}; IcmilError when a pin of the expression has no value."""
        if self.op == "const":
            return self.value
        if self.op == "pin":
            if self.value not in values:
                raise IcmilError(f"function {self.text!r}: no value given for pin {self.value}")
            v = values[self.value]
            if v not in (0, 1, True, False):
                raise IcmilError(f"pin {self.value}: value {v!r} is not 0 or 1")
            return int(v)
        vs = [a.evaluate(values) for a in self.args]
        if self.op == "not":
            return 1 - vs[0]
        if self.op == "and":
            return int(all(vs))
        if self.op == "or":
            return int(any(vs))
        if self.op == "xor":
            return sum(vs) % 2
        raise IcmilError(f"unknown operator {self.op}")

    def pins(self):
        """The pin names the expression reads, in order of first appearance."""
        out = []
        if self.op == "pin":
            return [self.value]
        for a in self.args:
            for p in a.pins():
                if p not in out:
                    out.append(p)
        return out

    def __repr__(self):
        if self.op == "const":
            return str(self.value)
        if self.op == "pin":
            return self.value
        if self.op == "not":
            return f"!{self.args[0]!r}"
        sym = {"and": " & ", "or": " | ", "xor": " ^ "}[self.op]
        return "(" + sym.join(repr(a) for a in self.args) + ")"


def _tokens(text):
    toks, pos = [], 0
    s = text.rstrip()
    while pos < len(s):
        m = _TOKEN.match(s, pos)
        if not m or m.end() == pos:
            raise IcmilError(f"function {text!r}: cannot read {s[pos:].strip()[:20]!r} "
                             f"(Liberty operators ! ' & * | + ^ ( ), pin names, 0 and 1)")
        name, const, op = m.groups()
        if name is not None:
            toks.append(("pin", name))
        elif const is not None:
            toks.append(("const", int(const)))
        else:
            toks.append(("op", op))
        pos = m.end()
    return toks


class _Parser:
    def __init__(self, text):
        self.text = text
        self.toks = _tokens(text)
        self.i = 0

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else (None, None)

    def take(self):
        t = self.peek()
        self.i += 1
        return t

    def fail(self, what):
        raise IcmilError(f"function {self.text!r}: {what}")

    def parse(self):
        if not self.toks:
            self.fail("empty")
        e = self.or_expr()
        if self.i != len(self.toks):
            self.fail(f"unexpected {self.peek()[1]!r} after a complete expression")
        return e

    def or_expr(self):
        args = [self.and_expr()]
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            args.append(self.and_expr())
        return args[0] if len(args) == 1 else Expr("or", args, text=self.text)

    def _starts_operand(self):
        kind, v = self.peek()
        return kind in ("pin", "const") or (kind == "op" and v in ("(", "!"))

    def and_expr(self):
        args = [self.xor_expr()]
        while True:
            if self.peek() in (("op", "&"), ("op", "*")):
                self.take()
                args.append(self.xor_expr())
            elif self._starts_operand():          # "A B": two operands side by side
                args.append(self.xor_expr())
            else:
                break
        return args[0] if len(args) == 1 else Expr("and", args, text=self.text)

    def xor_expr(self):
        args = [self.unary()]
        while self.peek() == ("op", "^"):
            self.take()
            args.append(self.unary())
        return args[0] if len(args) == 1 else Expr("xor", args, text=self.text)

    def unary(self):
        kind, v = self.peek()
        if (kind, v) == ("op", "!"):
            self.take()
            e = Expr("not", [self.unary()], text=self.text)
        elif (kind, v) == ("op", "("):
            self.take()
            e = self.or_expr()
            if self.take() != ("op", ")"):
                self.fail("a '(' is not closed")
        elif kind == "pin":
            self.take()
            e = Expr("pin", value=v, text=self.text)
        elif kind == "const":
            self.take()
            e = Expr("const", value=v, text=self.text)
        elif kind is None:
            self.fail("an operand is missing at the end")
        else:
            self.fail(f"an operand is missing before {v!r}")
        while self.peek() == ("op", "'"):
            self.take()
            e = Expr("not", [e], text=self.text)
        return e


def parse_function(expr):
    """Expr for a Liberty function string (quotes around it are removed); IcmilError otherwise."""
    if not isinstance(expr, str):
        raise IcmilError(f"function {expr!r} is not a string")
    s = expr.strip()
    if len(s) >= 2 and s[0] == s[-1] == '"':
        s = s[1:-1]
    return _Parser(s).parse()


def depends_on(e, pin, pins):
    """True when flipping `pin` flips e for some assignment of the other `pins`."""
    others = [p for p in pins if p != pin]
    for bits in itertools.product((0, 1), repeat=len(others)):
        vals = dict(zip(others, bits))
        if e.evaluate({**vals, pin: 0}) != e.evaluate({**vals, pin: 1}):
            return True
    return False


def _directions(lib_cell):
    name = lib_cell.get("name", "?")
    ins = [p for p, d in lib_cell["pins"].items() if d.get("direction") == "input"]
    outs = [p for p, d in lib_cell["pins"].items() if d.get("direction") in ("output", "inout")]
    return name, ins, outs


def _output_arcs(name, ins, out, func):
    e = parse_function(func)
    pins = e.pins()
    stray = [p for p in pins if p not in ins]
    if stray:
        raise IcmilError(f"{name}: function of {out} ({func}) names {', '.join(stray)}, "
                         f"not an input pin of the cell")
    if len(pins) > _MAX_PINS:
        raise IcmilError(f"{name}: function of {out} reads {len(pins)} pins; at most {_MAX_PINS} walked")
    return [(p, out) for p in ins if p in pins and depends_on(e, p, pins)]


def required_arcs(lib_cell):
    """[(related_pin, out_pin)] for every output pin with a function and each input on which that
    function depends; in the order of the cell's output pins, then its input pins."""
    name, ins, outs = _directions(lib_cell)
    arcs = []
    for out in outs:
        func = lib_cell["pins"][out].get("function")
        if func is None:
            continue
        arcs.extend(_output_arcs(name, ins, out, func))
    return arcs


def _has_group(lib_cell, rel, out):
    for a in lib_cell.get("arcs", []):
        if a.get("pin") == out and rel in str(a.get("related_pin") or "").split():
            return True
    return False


def missing_arcs(lib_cell):
    """One message per required arc (see required_arcs) with no timing group (pin = output,
    related_pin = input) in lib_cell["arcs"]. IcmilError when the cell has no output pin, an
    output has no function, or a function does not parse or names a pin that is no input."""
    name, ins, outs = _directions(lib_cell)
    if not outs:
        raise IcmilError(f"{name}: no output pin: the arcs it must have are unknown")
    missing = []
    for out in outs:
        func = lib_cell["pins"][out].get("function")
        if func is None or str(func).strip() == "":
            raise IcmilError(f"{name}: output {out} has no function: the arcs it must have are unknown")
        for rel, o in _output_arcs(name, ins, out, str(func)):
            if not _has_group(lib_cell, rel, o):
                missing.append(f"{name}: arc {rel}->{o} (function {o} = {func} depends on {rel}) "
                               f"has no timing group")
    return missing
