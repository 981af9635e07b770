"""racer.kit.need, the one check of the kit's files a step needs: the installed kit has them all; a
kit missing one is one line naming the first missing file and PDK_ROOT."""
import pytest

from racer import kit
from racer.errors import RacerInputError

SIGNOFF = ("xschemrc", "run_drc", "run_lvs", "models", "osdi")     # what `racer signoff` checks first


def test_installed_kit_has_every_file():
    got = kit.need(*kit.KIT_FILES)
    assert [p.name for p in got] == ["xschemrc", "run_drc.py", "run_lvs.py", "cornerMOShv.lib", "psp103.osdi",
                                     "tech"]
    assert all(p.is_file() for p in got[:-1]) and got[-1].is_dir()


def test_first_missing_file_is_named_with_pdk_root(tmp_path, monkeypatch):
    k = tmp_path / "ihp-sg13g2"
    (k / "libs.tech" / "xschem").mkdir(parents=True)
    (k / "libs.tech" / "xschem" / "xschemrc").write_text("# rc\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert kit.need("xschemrc") == [k / "libs.tech" / "xschem" / "xschemrc"]
    with pytest.raises(RacerInputError) as e:
        kit.need(*SIGNOFF)
    drc = k / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    assert str(e.value) == f"the kit's DRC runner {drc} is missing (PDK_ROOT={tmp_path})"
    drc.parent.mkdir(parents=True)
    drc.write_text("")
    with pytest.raises(RacerInputError) as e:
        kit.need("run_drc", "osdi", "models")
    assert "the kit's ngspice OSDI model" in str(e.value) and "psp103.osdi" in str(e.value)
    assert kit.need("klayout_tech") == [k / "libs.tech" / "klayout" / "tech"]
    drc.parent.rename(tmp_path / "moved")
    (k / "libs.tech" / "klayout" / "tech").rmdir()
    with pytest.raises(RacerInputError) as e:
        kit.need("klayout_tech")
    assert "the kit's KLayout technology folder" in str(e.value) and "\n" not in str(e.value)


def test_no_kit_under_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RacerInputError) as e:
        kit.need("models")
    assert str(e.value) == f"kit 'ihp-sg13g2' not found under PDK_ROOT={tmp_path}"


def test_unknown_file_name_is_a_programming_error():
    with pytest.raises(ValueError):
        kit.need("run_drc.py")
