from __future__ import annotations

import re

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])|(.))")


class FunctionError(ValueError):
    """A function string that is not Liberty syntax."""


def _tokens(text: str) -> list[str]:
    out = []
    pos = 0
    text = text.strip().strip('"')
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m or m.end() == pos:
            break
        pos = m.end()
        name, const, op = m.groups()
        if name:
            out.append(("name", name))
        elif const:
            out.append(("const", const))
        elif op in "|+^&*!'()":
            out.append(("op", op))
        elif op.strip():
            raise FunctionError(f"unexpected '{op}' in {text!r}")
    return out


# Liberty's precedence, loosest first: | +, ^, & * and juxtaposition, then prefix ! and postfix '
class _Parser:
    def __init__(self, text: str):
        self.text = text
        self.toks = _tokens(text)
        self.i = 0

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else (None, None)

    def take(self):
        tok = self.peek()
        self.i += 1
        return tok

    def parse(self):
        if not self.toks:
            raise FunctionError(f"empty function {self.text!r}")
        node = self.or_()
        if self.i != len(self.toks):
            raise FunctionError(f"trailing {self.peek()[1]!r} in {self.text!r}")
        return node

    def or_(self):
        node = self.xor()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            node = ("or", node, self.xor())
        return node

    def xor(self):
        node = self.and_()
        while self.peek() == ("op", "^"):
            self.take()
            node = ("xor", node, self.and_())
        return node

    def and_(self):
        node = self.unary()
        while True:
            kind, val = self.peek()
            if (kind, val) in (("op", "&"), ("op", "*")):
                self.take()
            elif kind in ("name", "const") or (kind, val) in (("op", "!"), ("op", "(")):
                pass  # juxtaposition is and
            else:
                return node
            node = ("and", node, self.unary())

    def unary(self):
        kind, val = self.take()
        if (kind, val) == ("op", "!"):
            node = ("not", self.unary())
        elif (kind, val) == ("op", "("):
            node = self.or_()
            if self.take() != ("op", ")"):
                raise FunctionError(f"missing ')' in {self.text!r}")
        elif kind == "name":
            node = ("var", val)
        elif kind == "const":
            node = ("const", val == "1")
        else:
            raise FunctionError(f"unexpected {val!r} in {self.text!r}")
        while self.peek() == ("op", "'"):
            self.take()
            node = ("not", node)
        return node


def parse(text: str):
    return _Parser(text).parse()


def variables(tree) -> set[str]:
    if tree[0] == "var":
        return {tree[1]}
    if tree[0] == "const":
        return set()
    return set().union(*(variables(t) for t in tree[1:]))


def evaluate(tree, values: dict[str, bool]) -> bool:
    op = tree[0]
    if op == "var":
        try:
            return bool(values[tree[1]])
        except KeyError:
            raise FunctionError(f"no value for pin {tree[1]}") from None
    if op == "const":
        return tree[1]
    if op == "not":
        return not evaluate(tree[1], values)
    a, b = evaluate(tree[1], values), evaluate(tree[2], values)
    return {"and": a and b, "or": a or b, "xor": a != b}[op]
