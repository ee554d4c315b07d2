"""The whole lane's transient as the pulse and lane runs write it, and the samples they read from it."""

import re

import numpy as np

import spice_run

SAVED = ["padp", "padn", "clk", "xlane.ck", "xlane.ckb", "xlane.ckp", "xlane.ckpb", "xlane.xp", "xlane.xn",
         "xlane.intpe", "xlane.intne", "xlane.intpo", "xlane.intno", "xlane.xpe.qe", "xlane.xpo.qe",
         "xlane.hqe", "xlane.hqo", "xlane.ckd", "wclk"] + [f"dout_{n}" for n in range(8)]

PWL = re.compile(r"^(\S+) (\S+) (\S+) PWL\((.*)\)$")
SMOOTHED = "s_"
MAX_STEP = "10p"
REFERENCE_STEP = "10p"
OPTIONS = ".option trtol=14"


def transient(setting, name, body, stop, extra_saves=(), saved=SAVED, reference=False, title=None):
    """Run one transient deck of the lane; returns its table and its own CPU seconds. reference runs it with the
    options it had before its cost was cut, for the comparison of benches/lane_cost.py only."""
    saves = [f"v({node})" for node in saved] + list(extra_saves)
    # KLU solves the lane's matrix about a fifth faster than the default, to within 10 uV on the integrators
    options = [".option klu"] + ([] if reference else [OPTIONS])
    lines = setting.head(f"magpie-tap {title or name}") + body + options + [
        f".tran 2p {stop:.4e} 0 {REFERENCE_STEP if reference else MAX_STEP}",
        ".save " + " ".join(saves),
        # rusage writes the run's time points and Newton iterations to its log
        ".control", "set num_threads=1", "run", "rusage all", "set wr_singlescale", "set wr_vecnames",
        f"wrdata {name}.dat " + " ".join(saves), ".endc", ".end"]
    log, cpu = spice_run.run("\n".join(lines), setting.folder, name, reuse=setting.reuse)
    return spice_run.read_table(setting.folder / f"{name}.dat", bare=True), cpu


def smooth(lines):
    """PWL sources as B sources through the same points. The waveform is the same, but ngspice sets no
    breakpoint at each knot, where it would cut its step to a tenth of the distance to the next one: with the
    pad noise's knots every 50 ps and the four clocks' edges, those cuts gave the lane nearly half its time points."""
    out = []
    for line in lines:
        found = PWL.match(line)
        if not found:
            out.append(line)
            continue
        name, plus, minus, points = found.groups()
        kind = "i" if name.lower().startswith("i") else "v"
        values = ", ".join(value.strip("{}") for value in points.split())
        out.append(f"b{SMOOTHED}{name} {plus} {minus} {kind}=pwl(time, {values})")
    return out


def instants(table, clock, vdd):
    return spice_run.crossings(table["time"], table[clock], vdd / 2, rising=True)


def sample(table, node_p, node_n, times):
    return np.interp(times, table["time"], table[node_p] - table[node_n])


def path_samples(table, vdd):
    """Integrator samples of both paths in time order: (times, main values, early values, paths)."""
    rows = []
    for path, main_clock, early_clock in (("e", "xlane.ckb", "xlane.ckpb"), ("o", "xlane.ck", "xlane.ckp")):
        main_times = instants(table, main_clock, vdd)
        early_times = instants(table, early_clock, vdd)
        # each main instant pairs with the early one a quarter period before it
        early_for_main = np.array([early_times[early_times < t][-1] if np.any(early_times < t) else np.nan for t in main_times])
        main = sample(table, f"xlane.intp{path}", f"xlane.intn{path}", main_times)
        early = sample(table, f"xlane.intp{path}", f"xlane.intn{path}", early_for_main)
        rows += [(t, m, e, path) for t, m, e in zip(main_times, main, early)]
    rows.sort()
    return (np.array([r[0] for r in rows]), np.array([r[1] for r in rows]), np.array([r[2] for r in rows]),
            np.array([r[3] for r in rows]))


def statistics(log):
    """ngspice's own counts from a run's log (rusage all): {name: value} for the transient."""
    found = {}
    for key, name in (("Transient timepoints", "time_points"), ("Transient iterations", "iterations"),
                      ("Rejected timepoints", "rejected")):
        match = re.search(rf"(?m)^{key}\s*=\s*([0-9.eE+-]+)\s*$", log)
        if not match:
            raise spice_run.SimulationFailed(f"the run's log has no '{key}'")
        found[name] = float(match.group(1))
    return found
