import re
from dataclasses import dataclass, field
from pathlib import Path


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attrs: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def attr(self, name, default=None):
        for key, value in self.attrs:
            if key == name:
                return value
        return default

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        for group in self.groups:
            if group.kind == kind and (name is None or (group.args and group.args[0] == name)):
                return group
        return None

    @property
    def name(self):
        return self.args[0] if self.args else ""


_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def _tokens(text):
    position = 0
    line = 1
    for match in _TOKEN.finditer(text):
        if match.start() != position:
            raise LibertyError(f"line {line}: cannot read {text[position:match.start()][:20]!r}")
        position = match.end()
        token = match.group()
        line += token.count("\n")
        if token[0].isspace() or token.startswith("/*") or token.startswith("//") or token == "\\\n":
            continue
        yield token, line
    if position != len(text):
        raise LibertyError(f"line {line}: cannot read the end of the text")


def _value(token):
    return token[1:-1] if token.startswith('"') else token


def parse(text):
    tokens = list(_tokens(text))
    index = 0

    def take(expected=None):
        nonlocal index
        if index >= len(tokens):
            raise LibertyError("unexpected end of the text")
        token, line = tokens[index]
        if expected is not None and token != expected:
            raise LibertyError(f"line {line}: expected {expected!r}, found {token!r}")
        index += 1
        return token

    def peek():
        return tokens[index][0] if index < len(tokens) else None

    def body(group):
        while peek() != "}":
            name = take()
            if peek() == ":":
                take(":")
                parts = []
                while peek() != ";":
                    parts.append(_value(take()))
                    if peek() is None:
                        raise LibertyError(f"attribute {name} has no ';'")
                take(";")
                group.attrs.append((name, " ".join(parts)))
                continue
            take("(")
            args = []
            while peek() != ")":
                token = take()
                if token != ",":
                    args.append(_value(token))
            take(")")
            if peek() == "{":
                take("{")
                child = Group(name, args)
                body(child)
                take("}")
                group.groups.append(child)
            else:
                if peek() == ";":
                    take(";")
                group.attrs.append((name, args))

    take_kind = take()
    take("(")
    args = []
    while peek() != ")":
        token = take()
        if token != ",":
            args.append(_value(token))
    take(")")
    take("{")
    root = Group(take_kind, args)
    body(root)
    take("}")
    return root


def numbers(text):
    return [float(item) for item in re.split(r"[,\s]+", text.strip()) if item]


def _cell_block(text, name):
    match = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text, re.M)
    if match is None:
        raise LibertyError(f"cell {name} is not in the library")
    depth = 0
    for position in range(match.end() - 1, len(text)):
        character = text[position]
        if character == "{":
            depth += 1
        elif character == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():position + 1]
    raise LibertyError(f"cell {name} is not closed")


def read(path, cells):
    """The library group with only its header and the named cells, parsed."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such Liberty file")
    text = path.read_text()
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    header = text[:first.start()] if first else text.rstrip().rstrip("}")
    blocks = [_cell_block(text, name) for name in cells]
    return parse(header + "\n".join(blocks) + "\n}\n")


def _format(value):
    if isinstance(value, float):
        return f"{value:.10f}"
    return str(value)


def _quoted(item):
    text = _format(item)
    return text if re.fullmatch(r"[-+0-9.eE]+", text) else f'"{text}"'


def dump(group, indent=0):
    pad = "    " * indent
    args = ", ".join(_quoted(arg) for arg in group.args)
    lines = [f"{pad}{group.kind} ({args}) {{"]
    for name, value in group.attrs:
        if isinstance(value, list):
            lines.append(f"{pad}    {name}(" + ", ".join(_quoted(item) for item in value) + ");")
        else:
            lines.append(f"{pad}    {name} : {_quoted(value)};")
    for child in group.groups:
        lines.extend(dump(child, indent + 1).split("\n"))
    lines.append(f"{pad}}}")
    return "\n".join(lines)
