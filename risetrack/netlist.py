"""Device sizes of the hand-written netlists, whose fingers on vbt are written as expressions."""

import ast
import operator
import re
from pathlib import Path

PARAMETER = re.compile(r"(\w+)=(\{[^}]*\}|\S+)")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


class NetlistError(ValueError):
    pass


def evaluate(text, parameters):
    """A size as written on a device line: a plain number, or {expression} of + - * / on .param names."""
    text = text.strip()
    if not (text.startswith("{") and text.endswith("}")):
        try:
            return float(text)
        except ValueError:
            raise NetlistError(f"{text!r} is not a number") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in parameters:
                raise NetlistError(f"{text}: unknown parameter {node.id}")
            return parameters[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        raise NetlistError(f"{text}: only numbers, names and + - * / are read")

    try:
        tree = ast.parse(text[1:-1], mode="eval")
    except SyntaxError:
        raise NetlistError(f"{text}: not an expression") from None
    return walk(tree)


def parameters(folder=Path("spice")):
    """Every .param of the netlists in folder, in file order, each evaluated on those before it."""
    values = {}
    for path in sorted(Path(folder).glob("*.spice")):
        for line in path.read_text().splitlines():
            line = line.split("$", 1)[0].strip()
            if not line.lower().startswith(".param"):
                continue
            for name, text in PARAMETER.findall(line[len(".param"):]):
                values[name.lower()] = evaluate(text, values)
    return values
