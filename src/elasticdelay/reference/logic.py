"""Boolean expressions in Liberty's syntax, parsed and evaluated here.

Used by the reference for its own cell functions and by the Liberty check to read a
timing group's `when` as a boolean function over a cell's inputs (two conditions are
the same when they are true on the same input assignments, whatever their text).

Syntax: names ([A-Za-z_][A-Za-z0-9_]*), the constants 0 and 1, parentheses, `!x` and
`x'` (not), `^` (xor), `&`, `*` or juxtaposition (and), `|` or `+` (or).  Binding,
tightest first: not, xor, and, or (the order OpenSTA's Liberty expression parser
gives them).  Anything else raises LogicError naming the text.
"""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


class LogicError(ValueError):
    """A boolean expression that can't be parsed or evaluated."""


@dataclass(frozen=True)
class Expr:
    """A parsed expression: op is 'var', 'const', 'not', 'and', 'or', 'xor'."""

    op: str
    args: tuple = ()
    name: str = ""
    value: int = 0

    def variables(self) -> frozenset:
        if self.op == "var":
            return frozenset([self.name])
        out = frozenset()
        for a in self.args:
            out |= a.variables()
        return out

    def __call__(self, assign: dict) -> int:
        if self.op == "const":
            return self.value
        if self.op == "var":
            if self.name not in assign:
                raise LogicError(f"no value for {self.name} (have {sorted(assign)})")
            v = assign[self.name]
            if v not in (0, 1, True, False):
                raise LogicError(f"{self.name} = {v!r} is not 0 or 1")
            return int(v)
        vals = [a(assign) for a in self.args]
        if self.op == "not":
            return 1 - vals[0]
        if self.op == "and":
            return int(all(vals))
        if self.op == "or":
            return int(any(vals))
        if self.op == "xor":
            return sum(vals) % 2
        raise LogicError(f"unknown operator {self.op}")


def _tokens(text: str) -> list:
    out = []
    pos = 0
    text = text.strip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if m is None or m.end() == pos:
            break
        name, const, other = m.groups()
        if name is not None:
            out.append(("name", name))
        elif const is not None:
            out.append(("const", int(const)))
        elif other is not None:
            if other not in "!'^&*|+()":
                raise LogicError(f"{text!r}: unexpected character {other!r}")
            out.append(("op", other))
        pos = m.end()
    return out


class _Parser:
    def __init__(self, text: str):
        self.text = text
        self.toks = _tokens(text)
        self.i = 0

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else (None, None)

    def take(self):
        t = self.peek()
        self.i += 1
        return t

    def fail(self, why: str):
        raise LogicError(f"{self.text!r}: {why}")

    def parse(self) -> Expr:
        if not self.toks:
            self.fail("empty expression")
        e = self.or_()
        if self.i != len(self.toks):
            self.fail(f"unexpected {self.peek()[1]!r}")
        return e

    def or_(self) -> Expr:
        args = [self.and_()]
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            args.append(self.and_())
        return args[0] if len(args) == 1 else Expr("or", tuple(args))

    def _starts_factor(self) -> bool:
        k, v = self.peek()
        return k in ("name", "const") or (k == "op" and v in ("!", "("))

    def and_(self) -> Expr:
        args = [self.xor_()]
        while True:
            if self.peek() in (("op", "&"), ("op", "*")):
                self.take()
                args.append(self.xor_())
            elif self._starts_factor():          # juxtaposition
                args.append(self.xor_())
            else:
                break
        return args[0] if len(args) == 1 else Expr("and", tuple(args))

    def xor_(self) -> Expr:
        args = [self.unary()]
        while self.peek() == ("op", "^"):
            self.take()
            args.append(self.unary())
        return args[0] if len(args) == 1 else Expr("xor", tuple(args))

    def unary(self) -> Expr:
        k, v = self.peek()
        if (k, v) == ("op", "!"):
            self.take()
            e = Expr("not", (self.unary(),))
        elif (k, v) == ("op", "("):
            self.take()
            e = self.or_()
            if self.take() != ("op", ")"):
                self.fail("missing )")
        elif k == "name":
            self.take()
            e = Expr("var", name=v)
        elif k == "const":
            self.take()
            e = Expr("const", value=v)
        else:
            self.fail(f"expected a name, 0, 1, ! or ( but found {v!r}")
        while self.peek() == ("op", "'"):
            self.take()
            e = Expr("not", (e,))
        return e


def parse(text: str) -> Expr:
    """The expression `text` as an Expr (callable on {name: 0|1})."""
    if not isinstance(text, str):
        raise LogicError(f"{text!r} is not a text")
    return _Parser(text).parse()


def assignments(names) -> list[dict]:
    """Every assignment of 0/1 to `names`, the first name most significant."""
    names = list(names)
    return [dict(zip(names, bits)) for bits in itertools.product((0, 1), repeat=len(names))]


def truth_set(expr, names) -> frozenset:
    """The assignments of `names` (as tuples of 0/1 in that order) on which `expr` (an
    Expr or its text) is true.  A name of the expression outside `names` raises."""
    e = parse(expr) if isinstance(expr, str) else expr
    names = list(names)
    extra = e.variables() - set(names)
    if extra:
        raise LogicError(f"expression mentions {sorted(extra)}, not among {names}")
    return frozenset(tuple(a[n] for n in names) for a in assignments(names) if e(a))
