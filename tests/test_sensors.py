"""The sensors RACER signs off besides the example (cells/sensors.yaml, at the envelope's edges): each signed
off end to end in its own build folder in the sensor form (the schematic at tt and the two extremes, the
extracted view at tt); every check row passes or stands in the unmet list as sensors.yaml records it; and each
sensor's measured figures against the sizing's hand figures for it (a factor of 2, a swapped sign, min for max)."""
import json

import pytest
import yaml

from racer import sensors as sensmod
from racer import spec as specmod

SENSORS = sensmod.listed()


def test_three_sensors_at_the_envelopes_edges():
    from racer import sizing
    from racer.units import parse_si
    assert len(SENSORS) >= 3
    def fF(x):
        return round(parse_si(x) * 1e15, 6)
    got = {(fF(s.inputs["cs"]), fF(s.inputs["cr"]), fF(s.inputs["cp"]), int(s.inputs["bits"]),
            int(s.options.get("sequence", 9))) for s in SENSORS.values()}
    assert (30, 31, 5000, 10, 9) in got and (200, 190, 2000, 12, 1) in got
    env = {k: [round(v * (1e15 if k != "bits" else 1), 6) for v in x[2:4]] for k, x in sizing.ENVELOPE.items()}
    for cs, cr, cp, bits, seq in got:                  # each at an edge: C_P or bits or C_S at a bound
        edges = [cp in env["c_p"], bits in env["bits"], cs in env["c_s"] or cr in env["c_r"]]
        assert sum(edges) >= 1, (cs, cr, cp, bits)
    assert {seq for *_, seq in got} == {1, 6, 9}


def test_every_sensor_signs_off(sensors_signoff):
    assert sensors_signoff["rc"] == 0, sensors_signoff["out"][-4000:]
    text = sensors_signoff["report"].read_text()
    for name, sn in SENSORS.items():
        rep = sn.folder(sensors_signoff["build"]) / "signoff.md"
        assert rep.is_file(), name
        body = rep.read_text()
        assert "**VERDICT: PASS" in body and f"sensor {name}" in body and sn.text() in body, name
        assert f"## Sensor {name}" in text


@pytest.mark.parametrize("name", list(SENSORS))
def test_sensor_rows_pass_or_stand_unmet_as_recorded(sensors_signoff, name):
    sn = SENSORS[name]
    folder = sn.folder(sensors_signoff["build"])
    sizes = json.loads((folder / "sizing" / "sizes.json").read_text())
    rec = yaml.safe_load((folder / "sensor.yaml").read_text())
    assert rec["name"] == name and rec["unmet"] == sn.unmet and rec["form"] == "sensor"
    assert sizes["inputs"]["c_p"] == pytest.approx(float(sn.inputs["cp"].replace("p", "e-12")))
    import os
    old = os.environ.get("RACER_BUILD")
    os.environ["RACER_BUILD"] = str(folder)
    try:
        for cell in ("racer_core", "racer_comp"):
            spec = specmod.load(cell, sizes=sizes)
            lines, unmet = specmod.evaluate(spec, specmod.load_records(folder / cell / "results"), "sensor")
            assert not specmod.failures(lines), specmod.table(specmod.failures(lines))
            recorded = {k.split("/")[1] for k in sn.unmet if k.startswith(cell + "/")}
            missed = {ln["row"] for ln in lines if ln["verdict"] == "unmet" and ln["kind"] == "check"}
            assert missed <= recorded | {r["id"] for r in spec["rows"] if r.get("unmet") and not
                                         r["unmet"].startswith("sensor ")}, (cell, missed, recorded)
            assert {r for r in recorded if r in missed} == recorded, f"{cell}: recorded unmet now met: {recorded - missed}"
    finally:
        if old is None:
            os.environ.pop("RACER_BUILD", None)
        else:
            os.environ["RACER_BUILD"] = old


def _value(folder, cell, row, corner, view="schematic"):
    for r in specmod.load_records(folder / cell / "results"):
        if r["row"] == row and r.get("corner") == corner and r.get("view") == view:
            return r["value"]
    raise AssertionError(f"no {cell}/{row} at {corner} {view}")


@pytest.mark.parametrize("name", list(SENSORS))
def test_sensor_figures_against_its_hand_figures(sensors_signoff, name):
    """Measured at tt (schematic) against the sizing's hand figures for this sensor: delta (eq. 4), the
    comparator's static current, its UGF at tt and at ss_hot (the corner model), the reset settling within
    the sized reset time, the sign of the conversion gain (the sequence's g)."""
    folder = SENSORS[name].folder(sensors_signoff["build"])
    s = json.loads((folder / "sizing" / "sizes.json").read_text())
    comp = s["cells"]["racer_comp"]
    assert 0.85 < _value(folder, "racer_core", "delta", "tt") / s["delta"] < 1.15
    assert 0.9 < _value(folder, "racer_comp", "i_quiescent", "tt") / comp["figures"]["i_total"] < 1.1
    for c in ("tt", "ss_hot"):
        ratio = _value(folder, "racer_comp", "ugf", c) / comp["corners"][c]["ugf"]
        assert 0.6 < ratio < 1.2, (c, ratio)                          # the model reads about 0.83 of it
    settle = _value(folder, "racer_comp", "reset_settling", "ss_hot")
    assert s["options"]["t_reset"] / 20 < settle <= s["options"]["t_reset"]
    assert _value(folder, "racer_comp", "ugf", "ff_cold") > _value(folder, "racer_comp", "ugf", "ss_hot")   # min for max


# ---------------------------------------------------------------- the one command's bad input: nothing written

from conftest import racer  # noqa: E402


def _files(folder):
    return sorted(str(p.relative_to(folder)) for p in folder.rglob("*")) if folder.exists() else []


@pytest.mark.parametrize("argv,words", [
    (["--cs", "30f"], "a sensor needs --cs, --cr, --cp, --vref and --bits"),
    (["--sensor", "nosuch"], "not a sensor of sensors.yaml"),
    (["--sensor", "all", "--cs", "30f"], "give it, or --cs ... --bits, not both"),
    (["--cs", "300f", "--cr", "310f", "--cp", "1p", "--vref", "1.65", "--bits", "12"], "outside the envelope"),
    (["--cs", "30f", "--cr", "31f", "--cp", "5p", "--vref", "1.65", "--bits", "10"], "no averaging count"),
    (["--cs", "30x", "--cr", "31f", "--cp", "5p", "--vref", "1.65", "--bits", "10"], "cs"),
    (["--sensor", "all", "--report", "x.md"], "--report names one report"),
    (["--form", "nosuch"], "unknown form"),
    (["--long", "--form", "sensor"], "give one"),
], ids=["partial", "unknown-name", "name-and-flags", "outside-envelope", "refused-sizing", "bad-value", "report-all",
        "form", "long-and-form"])
def test_bad_sensor_is_one_line_and_writes_nothing(tmp_path, argv, words):
    p = racer("signoff", *argv, build=tmp_path / "b")
    assert p.returncode == 2 and "Traceback" not in p.stderr, p.stderr
    assert len(p.stderr.strip().splitlines()) == 1 and words in p.stderr, p.stderr
    assert _files(tmp_path / "b") == []


def test_a_bad_sensor_file_is_one_line(tmp_path):
    f = tmp_path / "s.yaml"
    f.write_text("inputs: {cs: 30f, cr: 31f, cp: 5p, vref: 1.65}\n")
    p = racer("signoff", "--sensor", str(f), build=tmp_path / "b")
    assert p.returncode == 2 and "inputs must give exactly" in p.stderr and len(p.stderr.splitlines()) == 1
    f.write_text("inputs: {cs: 30f, cr: 31f, cp: 5p, vref: 1.65, bits: 10}\noptions: {nokit: 1}\n")
    p = racer("signoff", "--sensor", str(f), build=tmp_path / "b")
    assert p.returncode == 2 and "unknown sizing option" in p.stderr
    assert _files(tmp_path / "b") == []


def test_the_examples_signoff_keeps_a_sizing_it_was_not_asked_for(tmp_path):
    """A designer's own sizing in build/sizing: `racer signoff` (the example) refuses to size over it and
    names the way (the sensor's own command); the sizing stays byte for byte."""
    b = tmp_path / "b"
    mine = ["--cs", "30f", "--cr", "31f", "--cp", "5p", "--vref", "1.65", "--bits", "10", "--averages-max", "64"]
    assert racer("size", *mine, "--out", b / "sizing", build=b).returncode == 0
    before = (b / "sizing" / "sizes.json").read_bytes()
    p = racer("signoff", build=b)
    assert p.returncode == 2 and "not the example's" in p.stderr and "racer signoff" in p.stderr, p.stderr
    assert (b / "sizing" / "sizes.json").read_bytes() == before
    assert sorted(x.name for x in b.iterdir()) == ["sizing"]


def test_margin_is_the_share_of_room_left():
    """The report's tightest row: the distance to the nearer edge over half a window, or over a one-sided
    limit's size; none for an equality row."""
    assert specmod.margin({"limit": {"min": 0.8, "max": 1.2}}, 1.1) == pytest.approx(0.5)
    assert specmod.margin({"limit": {"min": 0.8, "max": 1.2}}, 0.85) == pytest.approx(0.25)
    assert specmod.margin({"limit": {"max": 200e-6}}, 150e-6) == pytest.approx(0.25)
    assert specmod.margin({"limit": {"min": 60}}, 87) == pytest.approx(0.45)
    assert specmod.margin({"limit": {"min": 1, "max": 1}}, 1) is None
    assert specmod.margin({"limit": {"max": 1}}, None) is None
