"""A sensor: what a designer signs off (C_S, C_R, C_P, V_ref, bits and the sizing's options), and the
sensors RACER signs off besides the example (sensors.yaml in the library folder, beside library.yaml).

A sensor comes from the command line (`racer signoff --cs 30f --cr 31f --cp 5p --vref 1.65 --bits 10
[--sequence 1 ...]`), from the library's list (`--sensor NAME`, `--sensor all`), or from a sensor file
(`--sensor FILE.yaml`: `inputs: {cs: 30f, cr: 31f, cp: 5p, vref: 1.65, bits: 10}` and optional
`options: {sequence: 1, t_reset: 300n}` keyed as racer size's options, values as they are typed).
Each is signed off in a build folder of its own, build/sensors/<name>/, which holds its sizing and
sensor.yaml (what it is, and the rows the library's list records as not yet met for it); the example
is signed off in build/ itself.
"""
import re
from pathlib import Path

from . import cells, paths, sizing
from .errors import RacerInputError
from .units import parse_si

INPUTS = (("cs", "C_S", "F"), ("cr", "C_R", "F"), ("cp", "C_P", "F"), ("vref", "V_ref", "V"), ("bits", "bits", ""))
FILE_NAME = "sensor.yaml"        # in a sensor's build folder: what it is


class Sensor:
    def __init__(self, name, inputs, options=None, why="", unmet=None, example=False):
        self.name, self.inputs, self.options = name, dict(inputs), dict(options or {})
        self.why, self.unmet, self.example = why, dict(unmet or {}), example

    def size_argv(self):
        """`racer size` arguments for this sensor (the inputs and options as typed)."""
        out = []
        for key, _, _ in INPUTS:
            out += [f"--{key}", str(self.inputs[key])]
        for k, v in self.options.items():
            out += [sizing.OPTIONS[k].flag, str(v)]
        return out

    def text(self):
        """'C_S 30 fF, C_R 31 fF, C_P 5 pF, V_ref 1.65 V, 10 bits, sequence 1'."""
        from .units import fmt_si
        i = {k: fmt_si(parse_si(self.inputs[k], k, u), u) for k, _, u in INPUTS if u}
        out = f"C_S {i['cs']}, C_R {i['cr']}, C_P {i['cp']}, V_ref {i['vref']}, {self.inputs['bits']} bits"
        for k, v in self.options.items():
            out += f", {k.replace('_', ' ')} {v}"
        return out

    def folder(self, root=None):
        """The sensor's build folder: build/ for the example, build/sensors/<name>/ for any other."""
        root = Path(root) if root else paths.build_root()
        return root if self.example else root / "sensors" / self.name

    def record(self):
        return {"name": self.name, "inputs": self.inputs, "options": self.options, "why": self.why,
                "unmet": self.unmet, "example": self.example}


def _text(v):
    return v if isinstance(v, str) else repr(v) if isinstance(v, float) else str(v)


def check(name, inputs, options, where):
    """The sensor's inputs and options parsed as racer size parses them; one-line errors naming `where`."""
    if not isinstance(inputs, dict) or set(inputs) != {k for k, _, _ in INPUTS}:
        raise RacerInputError(f"{where}: inputs must give exactly {', '.join(k for k, _, _ in INPUTS)}")
    if not isinstance(options, dict) or set(options) - set(sizing.OPTIONS):
        bad = sorted(set(options) - set(sizing.OPTIONS)) if isinstance(options, dict) else options
        raise RacerInputError(f"{where}: unknown sizing option(s) {bad} (known: {', '.join(sizing.OPTIONS)})")
    inputs = {k: _text(v) for k, v in inputs.items()}
    options = {k: _text(v) for k, v in options.items()}
    for key, _, unit in INPUTS:
        if key == "bits":
            from .size_cmd import parse_bits
            parse_bits(inputs[key])
        else:
            parse_si(inputs[key], f"{where}: {key}", unit)
    return inputs, options


def slug(inputs, options):
    """A folder name that says the sensor: cs30f_cr31f_cp5p_vref1.65_b10[_sequence1...]."""
    parts = [f"cs{inputs['cs']}", f"cr{inputs['cr']}", f"cp{inputs['cp']}", f"vref{inputs['vref']}",
             f"b{inputs['bits']}"] + [f"{k}{v}" for k, v in options.items()]
    return re.sub(r"[^A-Za-z0-9_.+-]", "", "_".join(parts))


def library_file():
    return cells.library_dir() / "sensors.yaml"


def listed():
    """{name: Sensor} of the library's sensors.yaml (empty when there is none)."""
    from . import spec as specmod
    p = library_file()
    if not p.is_file():
        return {}
    data = specmod.read_yaml(p)
    out = {}
    for name, d in ((data or {}).get("sensors") or {}).items():
        where = f"{p.name}: sensor {name}"
        if not re.fullmatch(r"[A-Za-z0-9_]+", str(name)) or not isinstance(d, dict):
            raise RacerInputError(f"{where}: a name of letters, digits and _ with a mapping")
        if set(d) - {"why", "inputs", "options", "unmet"}:
            raise RacerInputError(f"{where}: only why, inputs, options and unmet are known")
        inputs, options = check(name, d.get("inputs"), d.get("options") or {}, where)
        unmet = d.get("unmet") or {}
        for k, v in unmet.items():
            if not re.fullmatch(r"[A-Za-z0-9_]+/[A-Za-z0-9_]+", str(k)) or not isinstance(v, str) or len(v) < 20:
                raise RacerInputError(f"{where}: unmet maps <cell>/<row> to why it is not met yet (a sentence)")
        out[name] = Sensor(name, inputs, options, d.get("why", ""), unmet)
    return out


def from_file(path):
    from . import spec as specmod
    p = paths.need_file(path, "--sensor file")
    data = specmod.read_yaml(p)
    if not isinstance(data, dict) or set(data) - {"name", "why", "inputs", "options"}:
        raise RacerInputError(f"--sensor {p}: a mapping of inputs (cs, cr, cp, vref, bits) and options")
    inputs, options = check(p.name, data.get("inputs"), data.get("options") or {}, f"--sensor {p}")
    name = str(data.get("name") or slug(inputs, options))
    if not re.fullmatch(r"[A-Za-z0-9_.+-]+", name):
        raise RacerInputError(f"--sensor {p}: name must be letters, digits and _ . + -")
    return Sensor(name, inputs, options, data.get("why", ""))


def example():
    """The top cell's default example as a sensor (signed off in build/ itself)."""
    from . import spec as specmod
    ex = specmod.load(cells.top())["example"]
    inputs = {"cs": _text(ex["c_s"]), "cr": _text(ex["c_r"]), "cp": _text(ex["c_p"]), "vref": _text(ex["v_ref"]),
              "bits": _text(ex["bits"])}
    options = {"sequence": _text(ex["sequence"])} if ex.get("sequence") is not None else {}
    return Sensor("example", inputs, options, "the top cell's default example", example=True)


def from_args(args):
    """[Sensor] a sign-off takes: --sensor NAME / FILE / all, or --cs ... --bits with options, or the example."""
    typed = {k: getattr(args, k, None) for k, _, _ in INPUTS}
    opts = {k: getattr(args, f"opt_{k}", None) for k in sizing.OPTIONS}
    opts = {k: v for k, v in opts.items() if v is not None}
    given = [k for k, v in typed.items() if v is not None]
    if args.sensor is not None:
        if given or opts:
            raise RacerInputError("--sensor names the sensor: give it, or --cs ... --bits, not both")
        table = listed()
        if args.sensor == "all":
            if not table:
                raise RacerInputError(f"--sensor all: no sensors in {library_file()}")
            return list(table.values())
        if args.sensor in table:
            return [table[args.sensor]]
        if args.sensor.endswith((".yaml", ".yml")) or Path(args.sensor).exists():
            return [from_file(args.sensor)]
        raise RacerInputError(f"--sensor {args.sensor}: not a sensor of {library_file().name} "
                              f"({', '.join(table) or 'none'}), 'all' or a sensor file")
    if given:
        missing = [f"--{k}" for k, v in typed.items() if v is None]
        if missing:
            raise RacerInputError(f"a sensor needs --cs, --cr, --cp, --vref and --bits: missing {', '.join(missing)}")
        inputs, options = check("sensor", typed, opts, "sensor")
        return [Sensor(slug(inputs, options), inputs, options, "given on the command line")]
    if opts:
        ex = example()
        ex.options.update({k: str(v) for k, v in opts.items()})
        ex.name, ex.example, ex.why = slug(ex.inputs, ex.options), False, "the example with other options"
        return [ex]
    return [example()]


def in_build(root=None):
    """The sensor record of a build folder (its sensor.yaml), or None (the example's build, or none)."""
    from . import spec as specmod
    p = Path(root or paths.build_root()) / FILE_NAME
    if not p.is_file():
        return None
    data = specmod.read_yaml(p)
    if not isinstance(data, dict) or not isinstance(data.get("unmet", {}), dict):
        raise RacerInputError(f"{p}: not a sensor record of racer signoff")
    return data
