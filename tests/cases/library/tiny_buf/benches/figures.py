"""tiny_buf's bench (a test cell): an input step through both inverters; the rows of its spec."""
from racer import benches as B

EXPECT = {"step": ("y_low", "y_high")}
FAULTS = {}                 # its planted fault is drawn in the layout only
AROUND = ()
AROUND_NODE = {}
BENCH_NODE = str.lower
MC_SAMPLE_KEYS = ()


def check_sizes(sizes, where):
    pass


def values(sizes, fault=None):
    return {}


def cond_values(cond, fault=None, sizes=None):
    t = cond["t_half"]
    return {"t_half": B.fmt(t), "t_rise": B.fmt(t + cond["edge"]), "t_stop": B.fmt(2 * t),
            "t_step": B.fmt(cond["edge"] / 10), "v_half": B.fmt(cond["vdd"] / 2)}


def apply_fault(blocks, ports, fault, cell):
    return blocks, None


def figures(runs, cond, sizes, fault=None):
    m = runs["step"]
    half = cond["vdd"] / 2
    return {"follows": 1.0 if m["y_low"] < half < m["y_high"] else 0.0, "y_delay": m.get("y_delay"),
            "y_low": m["y_low"], "y_high": m["y_high"]}


mc_figures = figures


def check_figures(f):
    return []


def one_line(name, f):
    return f"{name}: Y {f['y_low']:.3f} V after A low, {f['y_high']:.3f} V after A high"


def monte_carlo(samples, spec):
    return {}, {}, []
