"""racer sim: the ngspice benches of racer_core at the spec's corners and in Monte Carlo.

Per corner, view and (Monte Carlo) sample, three runs in three folders share one netlist and one
draw (checked: each prints every capacitor's value to fingerprint.txt): `ac` (each cap from an AC
current), `cal` (calibration cycle: the S3 injection and its null), `meas` (measurement cycle: the
null of C_R - C_S). The rows follow Kung, Lee, Howe:

- each null by linear solve from V_x at V_cm and at V_cm + dac_step (V_x back to its value before
  S3 opened), then confirmed by a run with the DAC at the null (residual in the detail);
- reading = V_null(meas) - V_null(cal): the calibration subtracted digitally, eq. (5)-(7);
- eq. (1) with the AC-measured C_R, C_S and C_C = (C_C/C_S)_design x C_S (the readout converts with
  the design ratio), eq1_error = (reading - eq. 1) / lsb_v, lsb_v = 2 V_ref / 2^bits;
- gain_error = (C_C/C_S)_AC / (C_C/C_S)_design - 1: the conversion's gain, whatever the difference;
- delta = V_x step per DAC volt (meas), delta_error = delta / (C_C / C_total)_AC - 1 (eq. 4);
- s3_injection = V_x step when S3 opens (cal), s3_injection_c = step x C_total / V_ref;
- Monte Carlo: reading error = (reading - true C_R - C_S) in LSB, true from each sample's AC run.
"""
import os
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import benches as B
from . import paths
from . import spec as specmod
from .errors import EXIT_FAIL, EXIT_PASS, RacerInputError
from .units import fmt_si

ROW_UNITS = {"eq1_error": "LSB", "gain_error": "ratio", "delta": "ratio", "delta_error": "ratio", "s3_injection": "V",
             "s3_injection_c": "F", "mc_error_mean": "LSB", "mc_error_sigma": "LSB", "mc_dc_sigma": "F"}
CORNER_ROWS = ("eq1_error", "gain_error", "delta", "delta_error", "s3_injection", "s3_injection_c")
MC_ROWS = ("mc_error_mean", "mc_error_sigma", "mc_dc_sigma")
NULL_RESIDUAL_MAX_LSB = 0.1     # the run at the null must land V_x within this of its target, or the
                                # linear solve is not trusted (the run counts as failed)
SIZES_KEYS = ("c_c", "c_s_drawn", "inputs", "bench", "delta", "v_dac_eq1")


def add_arguments(p):
    p.add_argument("--netlist", help="DUT netlist with .subckt racer_core (default: the view's netlist "
                                     "in the build folder)")
    p.add_argument("--view", choices=B.VIEWS, default="schematic", help="schematic (default) or extracted")
    p.add_argument("--corner", help="a spec corner or 'all' (default all; with --mc, none unless given)")
    p.add_argument("--mc", type=int, nargs="?", const=-1, metavar="N",
                   help="N Monte Carlo samples at the spec's Monte Carlo corner and sections "
                        "(--mc alone: the spec's conditions.monte_carlo.samples)")
    p.add_argument("--seed", type=int, help="Monte Carlo seed (default spec conditions.monte_carlo.seed); "
                                            "sample k runs `setseed seed+k` then `mc_source`")
    p.add_argument("--sizes", help="sizes.json (default build/racer_core/sizes.json)")
    p.add_argument("--jobs", type=int, help="parallel ngspice processes, one thread each (default min(2, nproc))")
    p.add_argument("--fault", choices=B.FAULTS,
                   help="c_c_halved: C_C units halved in a copy of the netlist; dac_sign: the DAC driven "
                        "with the inverted sign of what the readout assumes; s3_wide_nocal: S3 4x wider, "
                        "calibration not subtracted (records go to results/sim_<view>_<corner>_<fault>.json)")


# ----------------------------------------------------------------------------------------- input

def default_netlist(view):
    bd = paths.build_dir()
    if view == "schematic":
        p = bd / "netlist" / f"{paths.CELL}.spice"
        if not p.is_file():
            raise RacerInputError(f"no schematic netlist at {p}: run `racer netlist` first, or give --netlist")
        return p
    p = bd / "pex" / f"{paths.CELL}_pex.spice"
    if not p.is_file():
        raise RacerInputError(f"no extracted netlist at {p}: run `racer pex` first, or give --netlist")
    return p


def load_sizes(path):
    p = Path(path) if path else paths.sizes_path()
    sizes = paths.load_sizes(p)
    missing = [k for k in SIZES_KEYS if k not in sizes]
    if missing:
        raise RacerInputError(f"{p}: not a racer sizes.json (no {', '.join(missing)})")
    return sizes, p


def jobs_count(n):
    if n is None:
        return max(1, min(2, os.cpu_count() or 1))
    if n < 1:
        raise RacerInputError(f"--jobs must be at least 1, got {n}")
    return n


def plan_runs(args, spec):
    """[(corner, sample or None, seed or None, (mos, cap) sections or None)] to run."""
    runs = []
    corner_arg = args.corner if args.corner is not None else (None if args.mc is not None else "all")
    if corner_arg is not None:
        for c in (B.corner_names(spec) if corner_arg == "all" else [corner_arg]):
            B.corner(spec, c)                                   # an unknown name is bad input
            runs.append((c, None, None, None))
    if args.mc is not None:
        mc = B.monte_carlo(spec)
        if args.mc == -1:
            args.mc = int(mc["samples"])
        if args.mc < 2:
            raise RacerInputError(f"--mc needs at least 2 samples for a sigma, got {args.mc}")
        seed = int(mc["seed"]) if args.seed is None else args.seed
        if seed < 0:
            raise RacerInputError(f"--seed must be >= 0, got {seed}")
        B.corner(spec, mc["corner"])
        sections = B.mc_sections(mc)
        runs += [(mc["corner"], k, seed + k, sections) for k in range(args.mc)]
    elif args.seed is not None:
        raise RacerInputError("--seed applies to --mc only")
    return runs


# ---------------------------------------------------------------------------------------- figures

def null_of(values, step):
    """(delta, null in DAC volts, residual of the run at the null in DAC volts) of one cycle."""
    delta = (values["v3"] - values["v2"]) / step
    null = -(values["v2"] - values["v0"]) / delta
    resid = (values["w3"] - values["w0"]) / delta
    return delta, null, resid


def figures(ac, cal, meas, cond, sizes, fault=None):
    """Every figure of one corner/view/sample from the three runs' measures (SI units)."""
    step, v_ref = cond["dac_step"], cond["v_ref"]
    bits = int(sizes["inputs"]["bits"])
    ratio = sizes["c_c"] / sizes["c_s_drawn"]            # (C_C/C_S)_design: what the readout converts with
    lsb_v = 2 * v_ref / 2 ** bits
    d_cal, null_cal, resid_cal = null_of(cal, step)
    d_meas, null_meas, resid_meas = null_of(meas, step)
    subtract = fault != "s3_wide_nocal"
    reading = null_meas - (null_cal if subtract else 0.0)
    c_s, c_r, c_c, c_tot = ac["c_s"], ac["c_r"], ac["c_c"], ac["c_total"]
    eq1 = v_ref * (c_r - c_s) / (ratio * c_s)
    lsb_c = lsb_v * ratio * c_s / v_ref
    inj = cal["v1"] - cal["v0"]
    delta_eq4 = c_c / c_tot
    return {
        "eq1_error": (reading - eq1) / lsb_v,
        "gain_error": (c_c / c_s) / ratio - 1,
        "delta": d_meas,
        "delta_error": d_meas / delta_eq4 - 1,
        "s3_injection": inj,
        "s3_injection_c": inj * c_tot / v_ref,
        "eq1_error_v": reading - eq1,
        "reading_v": reading, "null_meas_v": null_meas, "null_cal_v": null_cal,
        "calibration_subtracted": subtract,
        "eq1_v": eq1, "eq1_true_cc_v": v_ref * (c_r - c_s) / c_c, "eq1_hand_v": sizes["v_dac_eq1"],
        "delta_cal": d_cal, "delta_eq4_ac": delta_eq4, "delta_hand": sizes["delta"],
        "null_residual_cal_lsb": resid_cal / lsb_v, "null_residual_meas_lsb": resid_meas / lsb_v,
        "c_s": c_s, "c_r": c_r, "c_c": c_c, "c_total": c_tot, "true_dc": c_r - c_s,
        "reading_dc": reading * ratio * c_s / v_ref,
        "cc_over_cs_true": c_c / c_s, "cc_over_cs_design": ratio,
        "lsb_v": lsb_v, "lsb_c": lsb_c, "v_ref": v_ref, "bits": bits,
        "vx_cal": {k: cal[k] for k in ("v0", "v1", "v2", "v3", "w0", "w3")},
        "vx_meas": {k: meas[k] for k in ("v0", "v1", "v2", "v3", "w0", "w3")},
    }


def check_figures(f):
    """Problems that make the figures untrustworthy."""
    out = []
    for k in ("null_residual_cal_lsb", "null_residual_meas_lsb"):
        if not abs(f[k]) <= NULL_RESIDUAL_MAX_LSB:
            out.append(f"the run at the null missed V_x's target by {f[k]:.3g} LSB ({k})")
    return out


def verdict(spec, row, value):
    return specmod.verdict(specmod.row(spec, row), value)


# -------------------------------------------------------------------------------------------- run

def run(args):
    spec = B.load_spec()
    sizes, sizes_p = load_sizes(args.sizes)
    view = args.view
    netlist_p = Path(args.netlist) if args.netlist else default_netlist(view)
    blocks, ports = B.read_netlist(netlist_p)
    nodes = B.dut_nodes(ports)
    blocks, fault_note = B.apply_fault(blocks, ports, args.fault)
    dut = B.dut_text(blocks, netlist_p, fault_note)
    netlist = {"source": str(netlist_p), "nodes": nodes}
    plan = plan_runs(args, spec)
    jobs = jobs_count(args.jobs)
    limits = B.row_limits(spec)
    dac_sign = -1 if args.fault == "dac_sign" else 1
    init = B.spiceinit()
    sim_dir = paths.build_dir() / "sim"
    suffix = f"_{args.fault}" if args.fault else ""

    tasks = []                                   # (key, bench, folder)
    for cname, sample, seed, sections in plan:
        ci = B.corner(spec, cname)
        cond = B.conditions(spec, ci)
        for bench in B.BENCHES:
            folder = sim_dir / (f"{bench}_{cname}_{view}" + (f"_{sample:03d}" if sample is not None else "")
                                + suffix)
            deck = B.render(bench, corner_info=ci, cond=cond, sizes=sizes, netlist=netlist, view=view,
                            sample=sample, seed=seed, sections=sections, dac_sign=dac_sign)
            B.write_run(folder, deck, dut, init)
            tasks.append(((cname, sample), bench, folder))
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        outs = list(ex.map(lambda t: B.run_ngspice(t[2], B.EXPECT[t[1]]), tasks))
    by_key = {}
    for (key, bench, _), out in zip(tasks, outs):
        by_key.setdefault(key, {})[bench] = out

    problems, figs = [], {}
    for cname, sample, seed, sections in plan:
        runs = by_key[(cname, sample)]
        bad = [f"{Path(r['folder']).name}: {p}" for r in runs.values() for p in r["problems"]]
        fps = [r["fingerprint"] for r in runs.values()]
        if not bad and (None in fps or len(set(fps)) != 1):
            bad.append(f"{cname} sample {sample}: the benches did not draw the same circuit (fingerprint.txt)")
        if not bad:
            cond = B.conditions(spec, B.corner(spec, cname))
            try:
                f = figures(runs["ac"]["values"], runs["cal"]["values"], runs["meas"]["values"], cond, sizes,
                            args.fault)
            except ZeroDivisionError:
                bad.append(f"{cname} sample {sample}: a zero delta or C_S (the DAC does not reach V_x)")
            else:
                bad += [f"{cname} sample {sample}: {p}" for p in check_figures(f)]
                f["seconds"] = {b: round(r["seconds"], 3) for b, r in runs.items()}
                f["folders"] = {b: r["folder"] for b, r in runs.items()}
                figs[(cname, sample)] = f
        problems += bad

    base_used = {"netlist": str(netlist_p), "sizes": str(sizes_p), "fault": args.fault, "view": view,
                 "design_cc_over_cs": sizes["c_c"] / sizes["c_s_drawn"], "bits": int(sizes["inputs"]["bits"])}
    records = []
    for cname, sample, seed, sections in plan:
        f = figs.get((cname, sample))
        if f is None or sample is not None:
            continue
        ci = B.corner(spec, cname)
        for row in CORNER_ROWS:
            used = dict(base_used, conditions=B.conditions(spec, ci), corner=ci, limit=limits.get(row, {}),
                        sections=[ci["mos"], ci["cap"]])
            records.append({"row": row, "corner": cname, "view": view, "value": f[row], "unit": ROW_UNITS[row],
                            "used": used, "detail": f})

    mc_keys = [(c, s) for c, s, _, _ in plan if s is not None]
    if mc_keys:
        mc = B.monte_carlo(spec)
        samples = [dict(sample=s, seed=seed, **{k: figs[(c, s)][k] for k in (
            "eq1_error", "true_dc", "reading_dc", "s3_injection", "delta", "c_s", "c_r", "c_c", "c_total",
            "lsb_c", "null_cal_v", "null_meas_v", "seconds", "folders")})
            for c, s, seed, _ in plan if s is not None and (c, s) in figs]
        if len(samples) == len(mc_keys):
            errs = [x["eq1_error"] for x in samples]
            dcs = [x["true_dc"] for x in samples]
            injs = [x["s3_injection"] for x in samples]
            if not statistics.stdev(dcs) > 0:
                problems.append("Monte Carlo: the true C_R - C_S does not vary: cmim mismatch is not active")
            if not statistics.stdev(injs) > 0:
                problems.append("Monte Carlo: the S3 injection does not vary: MOS mismatch is not active")
            values = {"mc_error_mean": statistics.fmean(errs), "mc_error_sigma": statistics.stdev(errs),
                      "mc_dc_sigma": statistics.stdev(dcs)}
            ci = B.corner(spec, mc["corner"])
            detail = {"samples": samples, "true_dc_mean": statistics.fmean(dcs),
                      "s3_injection_mean": statistics.fmean(injs), "s3_injection_sigma": statistics.stdev(injs),
                      "error_min": min(errs), "error_max": max(errs)}
            for row in MC_ROWS:
                used = dict(base_used, conditions=B.conditions(spec, ci), corner=ci, limit=limits.get(row, {}),
                            sections=list(B.mc_sections(mc)), samples=len(mc_keys),
                            seed=plan[len(plan) - len(mc_keys)][2], mc_corner=mc["corner"],
                            seeding="sample k: setseed seed+k, then mc_source")
                records.append({"row": row, "corner": mc["corner"], "view": view, "value": values[row],
                                "unit": ROW_UNITS[row], "used": used, "detail": detail})

    # the table
    print(f"racer sim: view {view}, netlist {netlist_p}"
          + (f", fault {args.fault}: {fault_note or 'in the readout'}" if args.fault else ""))
    print(f"{'row':<16}{'corner':<9}{'value':>18}  {'limit':<24}verdict")
    failed = []
    for r in records:
        v = verdict(spec, r["row"], r["value"])
        if v == "fail":
            failed.append(f"{r['row']} {r['corner']} {r['view']}")
        val = fmt_si(r["value"], r["unit"], 5) if r["unit"] in ("V", "F") else f"{r['value']:.5g} {r['unit']}"
        print(f"{r['row']:<16}{r['corner']:<9}{val:>18}  {specmod.limit_text(specmod.row(spec, r['row'])):<24}"
              f"{v.upper() if v == 'fail' else v}")
    for cname, sample, _, _ in plan:
        f = figs.get((cname, sample))
        if f and sample is None:
            print(f"  {cname}: eq1_error {f['eq1_error_v'] * 1e6:+.2f} uV, reading {f['reading_v'] * 1e3:.4f} mV, "
                  f"eq.1 {f['eq1_v'] * 1e3:.4f} mV; C_S {f['c_s'] * 1e15:.3f} fF, C_R {f['c_r'] * 1e15:.3f} fF, "
                  f"C_C {f['c_c'] * 1e15:.3f} fF, C_total {f['c_total'] * 1e15:.1f} fF; "
                  "s " + " ".join(f"{b} {f['seconds'][b]:.2f}" for b in B.BENCHES))
    if mc_keys and figs:
        tot = {b: sum(figs[k]["seconds"][b] for k in mc_keys if k in figs) for b in B.BENCHES}
        print(f"  Monte Carlo: {len(mc_keys)} samples, ngspice s " + " ".join(f"{b} {tot[b]:.1f}" for b in B.BENCHES)
              + f" on {jobs} job(s)")
    for p in problems:
        print(f"racer sim: {p}", file=sys.stderr)

    # one results file per view and corner (and one for the Monte Carlo): a later run of one corner
    # replaces only that corner's records; a fault's records carry the fault in the name
    for c in dict.fromkeys(c for c, s, _, _ in plan if s is None):
        recs = [r for r in records if r["row"] in CORNER_ROWS and r["corner"] == c]
        if recs:
            print(f"results: {paths.write_results(f'sim_{view}_{c}{suffix}', recs)}")
    recs = [r for r in records if r["row"] in MC_ROWS]
    if recs:
        print(f"results: {paths.write_results(f'sim_{view}_mc{suffix}', recs)}")
    if failed:
        print("fails: " + "; ".join(failed))
    return EXIT_FAIL if (problems or failed) else EXIT_PASS
