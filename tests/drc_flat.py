"""The kit's DRC deck run a second time, for tests/test_second.py (the drc_kit rows' second measurement).

`racer drc` runs the kit's run_drc.py in KLayout's deep (hierarchical) mode and counts its report through
klayout.rdb. Here the same full deck (extra rules, no density) runs in flat mode, a run of its own in another
folder, and its report is counted by reading the XML: every <item> of the report database, whatever its
category. What it catches: a deep-mode evaluation that loses a marker, a report racer drc reads wrong or an old
report it took for this one. What it does not: a rule the deck lacks (magic's sg13g2 deck, the other engine on
this machine, differs from the kit's KLayout deck at the MIM rules: it flags MIM.i, Via4 under a MIM, which
its own comment says the rule document does not define, and its MIM.e on unrelated TopMetal1; reconciling
the two decks is still to do).
"""
import subprocess
import xml.etree.ElementTree as ET
from pathlib import Path

from racer import drc, guard
from racer import kit as kitmod

CPU_S = 7200          # a hang guard in CPU seconds (racer.guard), never a verdict


def count(gds, topcell, run_dir):
    """Markers of the kit's full deck on `topcell` of `gds`, flat mode, read from the report's XML. A run that
    writes no report, ends other than 0 (clean) or 1 (violations), or whose report does not parse, raises."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=False)
    cmd = drc.kit_drc_argv(gds, topcell, run_dir, mode="flat")     # the sign-off's command, in flat mode
    env = kitmod.tool_env()
    with open(run_dir / "run_drc.out", "w") as log:
        p = subprocess.run(guard.argv(cmd, CPU_S, env), stdout=log, stderr=subprocess.STDOUT,
                           stdin=subprocess.DEVNULL, env=env, cwd=run_dir)
    assert p.returncode in (0, 1), f"run_drc.py (flat) exit {p.returncode}: {run_dir / 'run_drc.out'}"
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    assert len(reports) == 1, f"run_drc.py (flat) wrote {len(reports)} *_full.lyrdb in {run_dir}"
    root = ET.parse(reports[0]).getroot()
    assert root.tag == "report-database", f"{reports[0]}: not a report database ({root.tag})"
    items = root.find("items")
    assert items is not None, f"{reports[0]}: no <items> section"
    n = len(items.findall("item"))
    assert (n == 0) == (p.returncode == 0), f"run_drc.py (flat) exit {p.returncode} with {n} markers"
    return n
