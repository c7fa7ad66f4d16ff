"""Integer parameters of the sequencer as the logic is built, read from its SystemVerilog."""

import ast
import re
from pathlib import Path

RTL = Path(__file__).resolve().parents[1] / "rtl"

DECLARATION = re.compile(r"\b(?:local)?parameter\s+(?:int\s+(?:unsigned\s+)?|integer\s+)?([A-Z][A-Z0-9_]*)\s*=\s*([^,;\n]+)")
LITERAL = re.compile(r"\b\d*\s*'\s*([sS]?[dDhHbBoO])\s*([0-9a-fA-F_]+)")
BASES = {"d": 10, "h": 16, "b": 2, "o": 8}


class RtlError(ValueError):
    pass


def source(path):
    path = Path(path)
    if not path.is_file():
        raise RtlError(f"{path} is missing")
    text = path.read_text()
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def module(text, name, path):
    """The text of one module, from its keyword to endmodule."""
    match = re.search(rf"\bmodule\s+{name}\b(.*?)\bendmodule\b", text, flags=re.S)
    if match is None:
        raise RtlError(f"module {name} is not in {path}")
    return match.group(1)


def balanced(text):
    """Drop closing brackets left over from the end of a parameter list."""
    text = text.strip()
    while text.count(")") > text.count("(") and text.endswith(")"):
        text = text[:-1].strip()
    return text


def declarations(text):
    return {name: balanced(value) for name, value in DECLARATION.findall(text)}


def evaluate(expression, scope, where):
    """An integer expression of literals, +, -, * and names of scope."""
    def sized(match):
        base = BASES[match.group(1)[-1].lower()]
        try:
            return str(int(match.group(2).replace("_", ""), base))
        except ValueError:
            raise RtlError(f"{where} = {expression!r} holds a garbled literal") from None

    plain = LITERAL.sub(sized, expression)
    try:
        tree = ast.parse(plain, mode="eval")
    except SyntaxError:
        raise RtlError(f"{where} = {expression!r} is not an integer expression") from None

    def value(node):
        if isinstance(node, ast.Constant) and type(node.value) is int:
            return node.value
        if isinstance(node, ast.Name) and node.id in scope:
            return scope[node.id]()
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -value(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult)):
            left, right = value(node.left), value(node.right)
            return left + right if isinstance(node.op, ast.Add) else left - right if isinstance(node.op, ast.Sub) else left * right
        raise RtlError(f"{where} = {expression!r} is not an integer expression")
    return value(tree.body)


class Parameters:
    """Parameters of a module with the values its parent gives it."""

    def __init__(self, own, parent=None, overrides=None, where="rtl"):
        self.own = own
        self.parent = parent
        self.overrides = overrides or {}
        self.where = where

    def names(self):
        return set(self.own)

    def __contains__(self, name):
        return name in self.own

    def __getitem__(self, name):
        if name not in self.own:
            raise RtlError(f"parameter {name} is not in {self.where}")
        if name in self.overrides:
            return evaluate(self.overrides[name], self.parent.scope(), f"the override of {name}")
        return evaluate(self.own[name], self.scope(), f"{self.where} {name}")

    def scope(self):
        return {name: (lambda name=name: self[name]) for name in self.own}


def instance_overrides(text, child):
    """The .NAME(expression) list of a child's instance, or nothing."""
    match = re.search(rf"\b{child}\s*#\s*\(", text)
    if match is None:
        return {}
    depth, start = 1, match.end()
    for end in range(start, len(text)):
        depth += {"(": 1, ")": -1}.get(text[end], 0)
        if depth == 0:
            break
    else:
        raise RtlError(f"the parameter list of {child} does not close")
    items = re.findall(r"\.\s*(\w+)\s*\(([^()]*(?:\([^()]*\)[^()]*)*)\)", text[start:end])
    return {name: value.strip() for name, value in items}


def sequencer(folder=RTL):
    """pll_seq's parameters as pll_ctrl instantiates it."""
    folder = Path(folder)
    seq_path, ctrl_path = folder / "pll_seq.sv", folder / "pll_ctrl.sv"
    ctrl_text = module(source(ctrl_path), "pll_ctrl", ctrl_path)
    seq_text = module(source(seq_path), "pll_seq", seq_path)
    ctrl = Parameters(declarations(ctrl_text), where=str(ctrl_path))
    overrides = instance_overrides(ctrl_text, "pll_seq")
    own = declarations(seq_text)
    unknown = sorted(set(overrides) - set(own))
    if unknown:
        raise RtlError(f"pll_ctrl overrides {', '.join(unknown)}, which pll_seq does not declare")
    return Parameters(own, ctrl, overrides, where=str(seq_path))


def pattern(folder, file, expression, what):
    """The integer groups of one pattern that must occur in a file."""
    path = Path(folder) / file
    match = re.search(expression, source(path))
    if match is None:
        raise RtlError(f"{what} is not found in {path}")
    return [evaluate(group, {}, what) for group in match.groups()]
