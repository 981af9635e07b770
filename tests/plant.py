"""The planted faults of the benches, run once a session each (tests/conftest.py's `planted` fixture).

A planted fault's `fails:` (its cell's spec, planted_faults) names the rows it drives past a limit and the
side. Its runs are the rows' own: at tt on the schematic, `racer sim` with the benches of its racer sim rows,
`racer sim --mc` with those of its Monte Carlo rows (the short form's samples, or the least racer sim takes for
`monte_carlo: least`), `racer bench` with the equation benches of its racer bench rows; each in a build folder
of its own (one run folder a worker) seeded with the sign-off's sizing and the netlists of the cell and of the
cells its benches put around it. tests/test_plant.py holds every row of the table against them; the cells' own
fault tests (test_comp.py, test_faults.py, test_bench.py) read the same runs.
"""
import json
import shutil

from racer import cells
from racer import sim as simmod
from racer import spec as specmod

TOOLS = {"racer sim": "sim", "racer sim --mc": "mc", "racer bench": "bench"}


def runs_of(spec, fault):
    """{"sim" | "mc" | "bench": [benches]} of a fault's rows (its fails:), each list in the spec's order."""
    out = {}
    for rid in spec["planted_faults"][fault].get("fails") or {}:
        r = specmod.row(spec, rid)
        got = out.setdefault(TOOLS[r["measured_by"]], [])
        got += [b for b in r["bench"] if b not in got]
    return out


def mc_samples(spec, fault):
    """The Monte Carlo samples of a fault's run: the short form's, or the least racer sim takes."""
    if spec["planted_faults"][fault].get("monte_carlo", "short") == "least":
        return simmod.MC_LEAST
    return int(specmod.form_value(spec["conditions"]["monte_carlo"]["samples"], "short"))


def cpu_of(kind, records):
    """The CPU seconds of one run's ngspice processes, from its records (detail.cpu: per bench of a corner, per
    sample of a Monte Carlo, per equation bench of racer bench)."""
    if not records:
        return 0.0
    d = next(iter(records.values()))["detail"]
    if kind == "sim":
        return sum(d["cpu"].values())
    if kind == "mc":
        return sum(sum(s["cpu"].values()) for s in d["samples"])
    per = {}
    for r in records.values():
        per[r["used"]["bench"]] = r["detail"].get("cpu", 0.0)
    return sum(per.values())


class Planted:
    """Each planted fault's runs, once a session: run(cell, fault) -> {"sim"|"mc"|"bench": {row: record},
    "cpu": {kind: seconds}, "out": {kind: stdout + stderr}, "build": folder}."""

    def __init__(self, signoff, tmp_factory, racer):
        self.signoff, self.tmp, self.racer, self.done = signoff, tmp_factory, racer, {}

    def spec(self, cell):
        return specmod.load(cell, sizes=self.signoff["sizing"] / "sizes.json")

    def build(self, cell, fault):
        b = self.tmp.mktemp(f"planted_{fault}")
        shutil.copytree(self.signoff["sizing"], b / "sizing")
        for name in (cell,) + tuple(cells.get(cell).figures.AROUND):
            shutil.copytree(self.signoff["build"] / name / "netlist", b / name / "netlist")
        return b

    def run(self, cell, fault):
        if (cell, fault) in self.done:
            return self.done[(cell, fault)]
        spec = self.spec(cell)
        build = self.build(cell, fault)
        out = {"cpu": {}, "out": {}, "build": build}
        for kind, benches in runs_of(spec, fault).items():
            listed = ",".join(benches)
            if kind == "sim":
                argv, name = ("sim", "--cell", cell, "--corner", "tt", "--bench", listed), f"sim_schematic_tt_{fault}"
            elif kind == "mc":
                argv, name = (("sim", "--cell", cell, "--mc", mc_samples(spec, fault), "--bench", listed),
                              f"sim_schematic_mc_{fault}")
            else:
                argv, name = ("bench", "--cell", cell, "--corner", "tt", "--eq", listed), f"bench_schematic_tt_{fault}"
            p = self.racer(*argv, "--fault", fault, build=build)
            out["out"][kind] = p.stdout + p.stderr
            # a fault fails a row: exit 1 (2 would be bad input, 0 a fault that fails nothing), or 0 where every row
            # of the run it fails stands in the unmet list already (racer sim reads a miss of an unmet row so)
            rows = [specmod.row(spec, rid) for rid in spec["planted_faults"][fault]["fails"]]
            unmet_only = all(r.get("unmet") for r in rows if TOOLS[r["measured_by"]] == kind)
            assert p.returncode in ((0, 1) if unmet_only else (1,)), (cell, fault, kind, p.returncode,
                                                                       p.stdout[-3000:] + p.stderr[-2000:])
            recs = json.loads((build / cell / "results" / f"{name}.json").read_text())
            out[kind] = {r["row"]: r for r in recs}
            out["cpu"][kind] = cpu_of(kind, out[kind])
        self.done[(cell, fault)] = out
        return out

    def cpu(self):
        """{(cell, fault): CPU seconds} of the runs made so far."""
        return {k: sum(v["cpu"].values()) for k, v in self.done.items()}
