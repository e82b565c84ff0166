"""Liberty boolean functions: parsing and evaluation."""

import re

from .errors import LibertyError

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])(?![A-Za-z0-9_])|(.))")
OR = ("|", "+")
AND = ("&", "*")


def tokens(text):
    found = []
    for match in TOKEN.finditer(text):
        name, constant, symbol = match.groups()
        if name:
            found.append(("name", name))
        elif constant:
            found.append(("const", int(constant)))
        elif symbol:
            found.append(("op", symbol))
    return found


class Parser:
    def __init__(self, text):
        self.text = text
        self.tokens = tokens(text)
        self.position = 0

    def fail(self, reason):
        raise LibertyError(f"function {self.text!r}: {reason}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        if not self.tokens:
            self.fail("empty")
        tree = self.disjunction()
        if self.position != len(self.tokens):
            self.fail(f"unexpected {self.peek()[1]!r}")
        return tree

    def disjunction(self):
        terms = [self.conjunction()]
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            terms.append(self.conjunction())
        return terms[0] if len(terms) == 1 else ("or", *terms)

    def starts_operand(self):
        kind, value = self.peek()
        return kind in ("name", "const") or (kind == "op" and value in ("(", "!"))

    def conjunction(self):
        terms = [self.exclusive()]
        while True:
            kind, value = self.peek()
            if kind == "op" and value in AND:
                self.take()
            elif not self.starts_operand():
                break
            terms.append(self.exclusive())
        return terms[0] if len(terms) == 1 else ("and", *terms)

    def exclusive(self):
        terms = [self.unary()]
        while self.peek() == ("op", "^"):
            self.take()
            terms.append(self.unary())
        return terms[0] if len(terms) == 1 else ("xor", *terms)

    def unary(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.unary())
        tree = self.primary()
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree

    def primary(self):
        kind, value = self.take()
        if kind == "name":
            return ("pin", value)
        if kind == "const":
            return ("const", value)
        if (kind, value) == ("op", "("):
            tree = self.disjunction()
            if self.take() != ("op", ")"):
                self.fail("missing )")
            return tree
        self.fail(f"unexpected {value!r}" if value is not None else "ends early")


class Function:
    def __init__(self, text):
        self.text = text
        self.tree = Parser(text).parse()

    def support(self):
        names = []

        def walk(node):
            if node[0] == "pin":
                if node[1] not in names:
                    names.append(node[1])
            elif node[0] != "const":
                for child in node[1:]:
                    walk(child)

        walk(self.tree)
        return tuple(names)

    def __call__(self, values):
        def value(node):
            kind = node[0]
            if kind == "pin":
                if node[1] not in values:
                    raise LibertyError(f"function {self.text!r}: no value for {node[1]}")
                return int(bool(values[node[1]]))
            if kind == "const":
                return node[1]
            if kind == "not":
                return 1 - value(node[1])
            results = [value(child) for child in node[1:]]
            if kind == "and":
                return int(all(results))
            if kind == "or":
                return int(any(results))
            return sum(results) % 2

        return value(self.tree)
