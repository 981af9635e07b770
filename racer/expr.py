"""racer.expr: RACER's one safe expression evaluator (spec limits and conditions, bench conditions).

An expression is read with Python's parser and walked node by node (no eval): numbers, names,
attribute access into nested mappings (`cell.ugf_min` reads names["cell"]["ugf_min"]), + - * / **,
unary minus and plus, parentheses, and the functions of FUNCTIONS. Nothing else parses: no
comparisons, strings, indexing, keyword arguments or other calls. Every failure is one
RacerInputError line that names `what` and the expression.
"""
import ast
import math
import operator
from collections.abc import Mapping

from .errors import RacerInputError


def _round(x, n=0):
    """x to n decimal places, as Python's round (n a whole number)."""
    return float(round(x, _whole(n, "round")))


def _sig(x, n):
    """x rounded to n significant digits (n a whole number, at least 1)."""
    n = _whole(n, "sig")
    if n < 1:
        raise ValueError(f"sig needs at least 1 digit, got {n}")
    return float(f"{x:.{n}g}")


def _whole(n, fn):
    if n != int(n):
        raise ValueError(f"{fn}'s digits must be a whole number, got {n:g}")
    return int(n)


def _minmax(fn):
    def f(*args):
        if not args:
            raise ValueError(f"{fn.__name__} needs at least one argument")
        return fn(args)
    return f


# name -> (function, least and most arguments)
FUNCTIONS = {
    "sqrt": (math.sqrt, 1, 1), "abs": (abs, 1, 1), "log10": (math.log10, 1, 1), "exp": (math.exp, 1, 1),
    "min": (_minmax(min), 1, None), "max": (_minmax(max), 1, None),
    "round": (_round, 1, 2), "sig": (_sig, 2, 2), "ceil": (math.ceil, 1, 1), "floor": (math.floor, 1, 1),
    "erfc": (math.erfc, 1, 1),
}

_BINARY = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
           ast.Pow: None}
_UNARY = {ast.USub: operator.neg, ast.UAdd: operator.pos}
_ALLOWED = "numbers, names, + - * / **, parentheses and " + ", ".join(FUNCTIONS)
_KNOWN_SHOWN = 8
_NAMED = {"FloorDiv": "//", "Mod": "%", "MatMult": "@", "BitAnd": "&", "BitOr": "|", "BitXor": "^",
          "LShift": "<<", "RShift": ">>", "Invert": "~", "Not": "not", "Compare": "a comparison",
          "And": "and/or", "Or": "and/or", "IfExp": "if-else", "Subscript": "indexing", "Lambda": "lambda",
          "Tuple": "a tuple", "List": "a list", "Dict": "a dict", "Set": "a set", "JoinedStr": "an f-string"}


class _Fail(Exception):
    """A reason, turned into the one-line RacerInputError by evaluate()."""


def _is_number(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool)


def _one_line(expr):
    return " ".join(str(expr).split())


def _parse(expr):
    try:
        return ast.parse(_one_line(expr), mode="eval")
    except (SyntaxError, ValueError):
        raise _Fail("does not parse") from None
    except (RecursionError, MemoryError):
        raise _Fail("is nested too deeply") from None


def _dotted(node):
    """'a.b.c' of a Name/Attribute chain, or None."""
    if isinstance(node, ast.Name):
        return node.id
    if isinstance(node, ast.Attribute):
        base = _dotted(node.value)
        return None if base is None else f"{base}.{node.attr}"
    return None


def _known(mapping, prefix=""):
    keys = sorted(str(k) for k in mapping)
    shown = ", ".join(prefix + k for k in keys[:_KNOWN_SHOWN])
    return (shown + (f", ... ({len(keys)} in all)" if len(keys) > _KNOWN_SHOWN else "")) or "none"


def _lookup(node, names):
    """The value of a Name or Attribute chain in the nested mappings `names` (a number or a mapping)."""
    if isinstance(node, ast.Name):
        if node.id not in names:
            raise _Fail(f"unknown name '{node.id}' (known: {_known(names)})")
        return names[node.id]
    if not isinstance(node, ast.Attribute) or _dotted(node) is None:
        raise _Fail("attribute access only on names")
    base = _lookup(node.value, names)
    where = _dotted(node.value)
    if not isinstance(base, Mapping):
        raise _Fail(f"'{where}' has no fields (it is not a mapping), so '{_dotted(node)}' is unknown")
    if node.attr not in base:
        raise _Fail(f"unknown name '{_dotted(node)}' (known: {_known(base, where + '.')})")
    return base[node.attr]


def _finite(x, what):
    if isinstance(x, complex) or not math.isfinite(x):
        raise _Fail(f"{what} is not a finite number ({x})")
    return float(x)


def _power(a, b):
    if a == 0 and b < 0:
        raise ZeroDivisionError("zero to a negative power")
    try:
        return math.pow(a, b)
    except OverflowError:
        return math.inf


def _ev(node, names):
    if isinstance(node, ast.Expression):
        return _ev(node.body, names)
    if isinstance(node, ast.Constant):
        if not _is_number(node.value):
            raise _Fail(f"{node.value!r} is not a number")
        if not math.isfinite(node.value):
            raise _Fail("a number in it is too large (not finite)")
        return float(node.value)
    if isinstance(node, (ast.Name, ast.Attribute)):
        v = _lookup(node, names)
        name = _dotted(node)
        if isinstance(v, Mapping):
            raise _Fail(f"'{name}' is a group of values, not a number (name one: {_known(v, name + '.')})")
        if not _is_number(v):
            raise _Fail(f"'{name}' is {v!r}, not a number")
        return _finite(v, f"'{name}'")
    if isinstance(node, ast.BinOp) and type(node.op) in _BINARY:
        a, b = _ev(node.left, names), _ev(node.right, names)
        try:
            return _finite((_BINARY[type(node.op)] or _power)(a, b), "the result")
        except ValueError:                   # math.pow: a negative number to a fractional power
            raise _Fail(f"({a:g}) ** {b:g} is not a real number") from None
    if isinstance(node, ast.UnaryOp) and type(node.op) in _UNARY:
        return _UNARY[type(node.op)](_ev(node.operand, names))
    if isinstance(node, ast.Call):
        fname = _dotted(node.func) or "a call"
        if not isinstance(node.func, ast.Name) or fname not in FUNCTIONS:
            raise _Fail(f"unknown function '{fname}' (known: {', '.join(FUNCTIONS)})")
        if node.keywords or any(isinstance(a, ast.Starred) for a in node.args):
            raise _Fail(f"{fname}() takes plain arguments only")
        fn, least, most = FUNCTIONS[fname]
        n = len(node.args)
        if n < least or (most is not None and n > most):
            want = str(least) if least == most else f"{least} to {most}" if most else f"at least {least}"
            raise _Fail(f"{fname}() takes {want} argument{'' if want in ('1', 'at least 1') else 's'}, got {n}")
        args = [_ev(a, names) for a in node.args]
        try:
            return _finite(fn(*args), f"{fname}()")
        except OverflowError:
            raise _Fail(f"{fname}() is not a finite number") from None
        except ValueError as e:
            raise _Fail(f"{fname}({', '.join(f'{a:g}' for a in args)}): {e}") from None
    kind = type(getattr(node, "op", node)).__name__
    raise _Fail(f"{_NAMED.get(kind, kind)} is not allowed (only {_ALLOWED})")


def evaluate(expr, names, what="expression"):
    """The value of `expr` (a number passes through as a float) over `names` (name -> number or a
    nested mapping of them). RacerInputError of one line naming `what` and the expression on any
    failure: syntax, an unknown name or function, division by zero, a non-finite result, a value
    that is not a number."""
    if _is_number(expr):
        if not math.isfinite(expr):
            raise RacerInputError(f"{what} '{expr}': is not a finite number")
        return float(expr)
    try:
        if not isinstance(expr, str):
            raise _Fail(f"is a {type(expr).__name__}, not a number or an expression")
        return _ev(_parse(expr), names)
    except _Fail as e:
        raise RacerInputError(f"{what} '{_one_line(expr)}': {e}") from None
    except ZeroDivisionError:
        raise RacerInputError(f"{what} '{_one_line(expr)}': division by zero") from None
    except RecursionError:
        raise RacerInputError(f"{what} '{_one_line(expr)}': is nested too deeply") from None


def names_in(expr, what="expression"):
    """The top-level names `expr` uses ('cell' of cell.ugf_min; not the functions); a number uses
    none. RacerInputError when it does not parse."""
    if _is_number(expr):
        return set()
    try:
        if not isinstance(expr, str):
            raise _Fail(f"is a {type(expr).__name__}, not a number or an expression")
        tree = _parse(expr)
    except _Fail as e:
        raise RacerInputError(f"{what} '{_one_line(expr)}': {e}") from None
    calls = {id(n.func) for n in ast.walk(tree) if isinstance(n, ast.Call)}
    return {n.id for n in ast.walk(tree) if isinstance(n, ast.Name) and id(n) not in calls}


def check(expr, what="expression"):
    """RacerInputError (one line) unless `expr` is a number or an expression of the allowed form: the
    check of a spec before any sizing gives its names values."""
    if _is_number(expr):
        return
    try:
        if not isinstance(expr, str):
            raise _Fail(f"is a {type(expr).__name__}, not a number or an expression")
        tree = _parse(expr)
        for node in ast.walk(tree):
            if isinstance(node, ast.Call):
                fname = _dotted(node.func) or "a call"
                if not isinstance(node.func, ast.Name) or fname not in FUNCTIONS:
                    raise _Fail(f"unknown function '{fname}' (known: {', '.join(FUNCTIONS)})")
            elif isinstance(node, ast.Constant):
                if not _is_number(node.value):
                    raise _Fail(f"{node.value!r} is not a number")
            elif isinstance(node, ast.BinOp):
                if type(node.op) not in _BINARY:
                    raise _Fail(f"{_NAMED.get(type(node.op).__name__, type(node.op).__name__)} is not allowed "
                                f"(only {_ALLOWED})")
            elif isinstance(node, ast.UnaryOp):
                if type(node.op) not in _UNARY:
                    raise _Fail(f"{_NAMED.get(type(node.op).__name__, type(node.op).__name__)} is not allowed "
                                f"(only {_ALLOWED})")
            elif not isinstance(node, (ast.Expression, ast.Name, ast.Attribute, ast.Load) + tuple(_BINARY)
                                + tuple(_UNARY)):
                kind = type(node).__name__
                raise _Fail(f"{_NAMED.get(kind, kind)} is not allowed (only {_ALLOWED})")
    except _Fail as e:
        raise RacerInputError(f"{what} '{_one_line(expr)}': {e}") from None
