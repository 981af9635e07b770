"""The one safe expression evaluator of RACER (spec limits and conditions): an AST walk, no eval.

Numbers, names, attributes of nested mappings (cell.ugf_min), + - * / ** and unary minus, and the
functions sqrt, abs, min, max, log10, exp, round(x, n) and sig(x, n) (n significant digits).
"""
import ast
import math
import operator

from .errors import RacerInputError

_BIN = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
        ast.Pow: operator.pow}
_UN = {ast.USub: operator.neg, ast.UAdd: operator.pos}


def sig(x, n):
    if x == 0 or not math.isfinite(x):
        return x
    return round(x, int(n) - 1 - math.floor(math.log10(abs(x))))


FUNCS = {"sqrt": math.sqrt, "abs": abs, "min": min, "max": max, "log10": math.log10, "exp": math.exp,
         "ceil": math.ceil, "floor": math.floor,
         "round": lambda x, n=0: round(x, int(n)), "sig": sig}


def evaluate(expr, names, what="expression"):
    if isinstance(expr, (int, float)) and not isinstance(expr, bool):
        return float(expr)
    text = str(expr)

    def bad(msg):
        return RacerInputError(f"{what} '{text}': {msg}")

    def ev(n):
        if isinstance(n, ast.Expression):
            return ev(n.body)
        if isinstance(n, ast.Constant) and isinstance(n.value, (int, float)) and not isinstance(n.value, bool):
            return float(n.value)
        if isinstance(n, ast.Name):
            if n.id not in names:
                raise bad(f"unknown name '{n.id}'")
            return names[n.id]
        if isinstance(n, ast.Attribute):
            base = ev(n.value)
            if not isinstance(base, dict) or n.attr not in base:
                raise bad(f"unknown name '{ast.unparse(n)}'")
            return base[n.attr]
        if isinstance(n, ast.BinOp) and type(n.op) in _BIN:
            return _BIN[type(n.op)](num(n.left), num(n.right))
        if isinstance(n, ast.UnaryOp) and type(n.op) in _UN:
            return _UN[type(n.op)](num(n.operand))
        if isinstance(n, ast.Call) and isinstance(n.func, ast.Name) and not n.keywords:
            if n.func.id not in FUNCS:
                raise bad(f"unknown function '{n.func.id}'")
            return FUNCS[n.func.id](*(num(a) for a in n.args))
        raise bad("only numbers, names, + - * / ** and the functions " + ", ".join(FUNCS) + " are allowed")

    def num(n):
        v = ev(n)
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise bad(f"'{ast.unparse(n)}' is not a number")
        return float(v)

    try:
        tree = ast.parse(text.strip(), mode="eval")
    except SyntaxError:
        raise bad("does not parse") from None
    try:
        v = num(tree)
    except (ZeroDivisionError, OverflowError, ValueError, TypeError) as e:
        raise bad(str(e) or type(e).__name__) from None
    if not math.isfinite(v):
        raise bad("is not finite")
    return v


def names_in(expr):
    if isinstance(expr, (int, float)):
        return set()
    try:
        tree = ast.parse(str(expr).strip(), mode="eval")
    except SyntaxError:
        return set()
    out = set()
    for n in ast.walk(tree):
        if isinstance(n, ast.Name) and not (isinstance(getattr(n, "parent", None), ast.Call)):
            out.add(n.id)
    return out - set(FUNCS)


def check(expr, what="expression"):
    """RacerInputError unless `expr` is a number or an expression of the allowed form (names unchecked)."""
    if isinstance(expr, (int, float)) and not isinstance(expr, bool):
        return
    text = str(expr)
    try:
        tree = ast.parse(text.strip(), mode="eval")
    except SyntaxError:
        raise RacerInputError(f"{what} '{text}': does not parse") from None
    for n in ast.walk(tree):
        ok = isinstance(n, (ast.Expression, ast.Name, ast.Attribute, ast.Load, ast.BinOp, ast.UnaryOp, ast.Call)
                        + tuple(_BIN) + tuple(_UN)) or (isinstance(n, ast.Constant) and isinstance(n.value, (int, float))
                                                         and not isinstance(n.value, bool))
        if isinstance(n, ast.Call) and not (isinstance(n.func, ast.Name) and n.func.id in FUNCS and not n.keywords):
            ok = False
        if not ok:
            raise RacerInputError(f"{what} '{text}': only numbers, names, + - * / ** and the functions "
                                  + ", ".join(FUNCS) + " are allowed")
