"""racer.expr, the one safe evaluator of spec and bench expressions: what it computes, and for each kind of
error a case that fails and one just beside it that passes. Every error is one line naming `what` and
the expression."""
import math

import pytest

from racer import benches, expr
from racer.errors import RacerInputError

NAMES = {"vdd": 3.3, "n": 4, "cell": {"ugf_min": 2e6, "pm": {"deg": 60}},
         "racer_comp": {"i_total": 5e-6}, "flag": True, "label": "tt", "nothing": None, "big": 1e308}


def fails(text, what="spec rows.x.limit.min", names=NAMES):
    with pytest.raises(RacerInputError) as e:
        expr.evaluate(text, names, what)
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith(f"{what} "), msg
    if isinstance(text, str):
        assert f"'{' '.join(text.split())}'" in msg, msg
    return msg


@pytest.mark.parametrize("text, value", [
    ("vdd/2", 1.65), ("(vdd - 0.3) * 2", 6.0), ("-vdd", -3.3), ("+n", 4.0), ("-vdd**2", -(3.3 ** 2)),
    ("2**-1", 0.5), ("2**3**2", 512.0), ("1e-3 * n", 4e-3), ("1_000", 1000.0),
    ("cell.ugf_min / 2", 1e6), ("racer_comp.i_total * 2", 1e-5), ("cell.pm.deg + 0", 60.0),
    ("sqrt(n)", 2.0), ("abs(-vdd)", 3.3), ("min(3, n, 5)", 3.0), ("max(vdd)", 3.3), ("log10(1000)", 3.0),
    ("exp(0)", 1.0), ("round(2.675, 2)", 2.67), ("round(2.5)", 2.0), ("round(1234.5, -2)", 1200.0),
    ("sig(123456, 2)", 120000.0), ("sig(0.00123456, 3)", 0.00123), ("sig(-9.996, 3)", -10.0), ("sig(0, 3)", 0.0),
    ("sqrt(0)", 0.0), ("1/1e-300", 1e300), ("big * 1", 1e308), ("exp(709)", math.exp(709)),
    ("(-8) ** 2", 64.0), ("(-8) ** 1.0", -8.0), ("erfc(0)", 1.0), ("erfc(1)", 0.157299207050285),
    ("0.5 * erfc(-2 / sqrt(2))", 0.977249868051821), ("erfc(30)", math.erfc(30.0)),
])
def test_values(text, value):
    got = expr.evaluate(text, NAMES)
    assert isinstance(got, float) and got == pytest.approx(value, rel=1e-12)


def test_numbers_pass_through():
    assert expr.evaluate(5, {}) == 5.0 and isinstance(expr.evaluate(5, {}), float)
    assert expr.evaluate(-2.5e-15, {}) == -2.5e-15
    assert "True" in fails(True) and "is a bool" in fails(True)          # a bool is no number
    assert "is a NoneType" in fails(None)
    assert fails(math.inf) == "spec rows.x.limit.min 'inf': is not a finite number"
    assert fails(math.nan) == "spec rows.x.limit.min 'nan': is not a finite number"


@pytest.mark.parametrize("bad, good, says", [
    ("vdd /", "vdd / 1", "does not parse"),
    ("vdd 2", "vdd * 2", "does not parse"),
    ("vdd / 0", "vdd / 1e-300", "division by zero"),
    ("vdd / (n - 4)", "vdd / (n - 3)", "division by zero"),
    ("0 ** -1", "0 ** 1", "division by zero"),
    ("vddd", "vdd", "unknown name 'vddd' (known: big, cell, flag, label, n, nothing, racer_comp, vdd)"),
    ("cell.ugf_max", "cell.ugf_min", "unknown name 'cell.ugf_max' (known: cell.pm, cell.ugf_min)"),
    ("racer_core.i_total", "racer_comp.i_total", "unknown name 'racer_core'"),
    ("vdd.x", "vdd", "'vdd' has no fields"),
    ("cell", "cell.ugf_min", "'cell' is a group of values, not a number (name one: cell.pm, cell.ugf_min)"),
    ("cell.pm", "cell.pm.deg", "'cell.pm' is a group of values"),
    ("flag", "n", "'flag' is True, not a number"),
    ("label", "n", "'label' is 'tt', not a number"),
    ("nothing", "n", "'nothing' is None, not a number"),
    ("'3'", "3", "'3' is not a number"),
    ("sqr(4)", "sqrt(4)", "unknown function 'sqr' (known: sqrt, abs, log10, exp, min, max, round, sig, ceil, floor, erfc)"),
    ("math.sqrt(4)", "sqrt(4)", "unknown function 'math.sqrt'"),
    ("cell.ugf_min(2)", "cell.ugf_min * 2", "unknown function 'cell.ugf_min'"),
    ("sqrt(4, 2)", "sqrt(4)", "sqrt() takes 1 argument, got 2"),
    ("sig(4)", "sig(4, 1)", "sig() takes 2 arguments, got 1"),
    ("erfc(1, 2)", "erfc(1)", "erfc() takes 1 argument, got 2"),
    ("min()", "min(1)", "min() takes at least 1 argument, got 0"),
    ("round(1, x=2)", "round(1, 2)", "round() takes plain arguments only"),
    ("sqrt(-1e-300)", "sqrt(0)", "sqrt(-1e-300): math domain error"),
    ("log10(0)", "log10(1e-300)", "log10(0): math domain error"),
    ("round(1.5, 0.5)", "round(1.5, 1)", "round's digits must be a whole number, got 0.5"),
    ("sig(1.5, 0)", "sig(1.5, 1)", "sig needs at least 1 digit, got 0"),
    ("exp(710)", "exp(709)", "exp() is not a finite number"),
    ("big * 10", "big * 1", "the result is not a finite number (inf)"),
    ("big + big", "big + 0", "the result is not a finite number (inf)"),
    ("10 ** 400", "10 ** 300", "the result is not a finite number (inf)"),
    ("1e999", "1e300", "a number in it is too large (not finite)"),
    ("(-8) ** (1/3)", "8 ** (1/3)", "(-8) ** 0.333333 is not a real number"),
    ("vdd > 1", "vdd - 1", "a comparison is not allowed"),
    ("vdd // 2", "vdd / 2", "// is not allowed"),
    ("vdd % 2", "vdd * 2", "% is not allowed"),
    ("vdd if n else 1", "vdd", "if-else is not allowed"),
    ("n and vdd", "n * vdd", "and/or is not allowed"),
    ("[vdd][0]", "vdd", "is not allowed"),
    ("(1 + 2).real", "1 + 2", "attribute access only on names"),
    ("__import__('os')", "abs(1)", "unknown function '__import__'"),
    ("(lambda: 1)()", "abs(1)", "unknown function 'a call'"),
])
def test_errors_and_the_case_beside_each(bad, good, says):
    assert says in fails(bad)
    assert math.isfinite(expr.evaluate(good, NAMES))


def test_multi_line_expression_reported_on_one_line():
    msg = fails("vdd\n/ 0")
    assert msg == "spec rows.x.limit.min 'vdd / 0': division by zero"


def test_not_a_string_or_number():
    assert "is a list, not a number or an expression" in fails([1])


def test_names_in():
    assert expr.names_in("cell.ugf_min * vdd / sqrt(n) + max(racer_comp.i_total, 1)") == {"cell", "vdd", "n",
                                                                                        "racer_comp"}
    assert expr.names_in("sqrt(2)") == set() and expr.names_in(3.3) == set() and expr.names_in("x") == {"x"}
    with pytest.raises(RacerInputError) as e:
        expr.names_in("vdd /", "spec conditions.v_cm")
    assert str(e.value) == "spec conditions.v_cm 'vdd /': does not parse"
    with pytest.raises(RacerInputError):
        expr.names_in(None)


def test_bench_conditions_use_it():
    """A cell's bench conditions are expressions over the sizing and the corner, in order (a later one may
    use an earlier one): racer.benches.conditions evaluates them with racer.expr."""
    from conftest import example_sizes
    from racer import spec as specmod
    sizes = example_sizes()
    spec = specmod.load("racer_core", sizes=sizes)
    spec["conditions"] = {"v_cm": "vdd/2", "v_ref": "v_ref * vdd / supply_v", "t_phase": "1e-6 * vdd / 3.3",
                          "edge": "t_phase / 100", "reltol": 1e-6}
    corner = specmod.corner(spec, "ss_hot", sizes)
    cond = benches.conditions(spec, corner, sizes)
    assert cond["t_phase"] == pytest.approx(1e-6 * 3.0 / 3.3) and cond["edge"] == pytest.approx(cond["t_phase"] / 100)
    assert cond["v_ref"] == pytest.approx(1.5) and cond["v_cm"] == pytest.approx(1.5)
    spec["conditions"]["edge"] = "t_phaze / 100"
    with pytest.raises(RacerInputError) as e:
        benches.conditions(spec, corner, sizes)
    assert str(e.value).startswith("spec condition edge 't_phaze / 100': unknown name 't_phaze'")
