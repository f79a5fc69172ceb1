# ==============================================================================
# model.py   model fit from block runs, against the transistors
# ==============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent / "benches"))

import figures  # noqa: E402
from measure import (MeasureError, clock_edges, column, edge_delays, read_columns,  # noqa: E402
                     slew_rate, tail_time_constant)
import model_sim  # noqa: E402
import spectrum  # noqa: E402

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
BETA    = 0.62       # Ci / (Ci + Cs + input capacitance)
HOLD    = {"fast": 1, "slow": 1, "low": 1}
PERIOD  = {"fast": 1e-6, "slow": 4e-6, "low": 16e-6}
SELECT  = {"fast": (1, 0), "slow": (0, 0), "low": (0, 1)}     # fastsel, lowsel
SWING   = 1.2        # V differential, the output range held by the swing rows
LEVELS  = (-6, -5, -4, -3, -2, -1)   # dBFS, tones of the loop's input-level sweep


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# ------------------------------------------------------------------------------
# Decks through the sign-off's header and netlist
# ------------------------------------------------------------------------------

def defined_subcircuits(path):
    return defined_subcircuits_of(Path(path).read_text().splitlines())


def defined_subcircuits_of(lines):
    return {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt ") and len(line.split()) > 1}


def inline(path, skip, seen=()):
    """The deck's lines with every include read in place and the netlist's own cells left out."""
    path = Path(path).resolve()
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    lines, skipping = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".include":
            target = (path.parent / words[1].strip("'\"")).resolve()
            if not target.is_file():
                raise MeasureError(f"{path} includes {target}, which is missing")
            lines += inline(target, skip, (*seen, path))
            continue
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in skip:
            skipping = True
        if not skipping:
            lines.append(line.replace("$ROOT", str(ROOT)))
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return lines


def kit_cells(lines, defined):
    """Subcircuits of the kit's standard cells that the lines use and the netlist does not define."""
    wanted = set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", "\n".join(lines).lower())) - defined
    if not wanted:
        return []
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise MeasureError(f"{library} is missing")
    found, keeping = [], False
    for line in library.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in wanted:
            keeping = True
            wanted.discard(words[1].lower())
        if keeping:
            found.append(line)
            if words and words[0].lower() == ".ends":
                keeping = False
    if wanted:
        raise MeasureError(f"the kit defines no {', '.join(sorted(wanted))}")
    return found


def simulate(name, deck, folder, params=None):
    """Runs one bench deck in its own folder below folder, and returns that folder."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's files")
    defined = defined_subcircuits(netlist)
    body = inline(BENCHES / deck, defined)
    body += kit_cells(body, defined | defined_subcircuits_of(body))
    settings = [f".param {key}={value}" for key, value in (params or {}).items()]
    text = [f"* {name} for the model fit", f".include {header}", f".include {netlist}", *body[1:], *settings, ".end"]
    (run / "run.sp").write_text("\n".join(text) + "\n")
    with open(run / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT).returncode
    output = (run / "run.log").read_text(errors="replace")
    if status != 0 or re.search(r"^\s*Error", output, re.MULTILINE | re.IGNORECASE):
        raise MeasureError(f"ngspice failed on {deck}, see {run / 'run.log'}")
    return run


# ------------------------------------------------------------------------------
# Block runs and their fits
# ------------------------------------------------------------------------------

def fit_open_loop(run):
    found = figures.open_loop_figures(read_columns(run / "ac.txt"))
    return {"a0": 10 ** (found["gain_db"] / 20), "ugb": found["unity_hz"], "pm": found["pm_deg"]}


def fit_step(run):
    """Time constant and slew rate of the phi2 that starts at the run's last falling clock edge."""
    table = read_columns(run / "step.txt")
    times, out = column(table, "time"), column(table, "out_diff")
    start = clock_edges(table)[1][-1]
    return {"tau": tail_time_constant(times, out, start), "slew": slew_rate(times, out, start)}


def fit_phase(run):
    table = read_columns(run / "phase.txt")
    delays = edge_delays(column(table, "time"), column(table, "clk"), column(table, "phi2e"))
    return sum(delays) / len(delays)


def fit_startup(run):
    """Start-up of the en step in each mode: case 1 is fast, case 5 slow and case 9 low."""
    found = dict(figures.start_times(read_columns(run / "startup.txt")))
    cases = {"fast": "case1", "slow": "case5", "low": "case9"}
    if any(case not in found for case in cases.values()):
        raise MeasureError("the start-up run holds no en step case in one of the modes")
    return {mode: found[case] for mode, case in cases.items()}


def swing_level(peaks, limit=SWING):
    """The highest tone level (dBFS) of a sweep whose first-integrator peak stays within limit.

    Every lower level must stay within it too, so a level above a failing one never counts.
    """
    if not peaks:
        raise MeasureError("the level sweep holds no run")
    best = None
    for level, peak in sorted(peaks.items()):
        if peak > limit:
            break
        best = level
    if best is None:
        raise MeasureError(f"the first integrator passes {limit} V at every level of the sweep")
    return best


def settle_error_pct(model, circuit):
    """Size of the model's settling error against the transistors', in percent."""
    if model <= 0 or circuit <= 0:
        raise MeasureError("a settling time is not positive")
    return 100 * abs(model / circuit - 1)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    params = {"beta": BETA}

    for mode in ("fast", "slow", "low"):
        fastsel, lowsel = SELECT[mode]
        loop = fit_open_loop(simulate(f"ac_{mode}", f"ac_{mode}.sp", folder))
        step = fit_step(simulate(f"step_{mode}", "model_step.sp", folder,
                                 {"fastsel": fastsel, "lowsel": lowsel, "per": PERIOD[mode]}))
        params[f"a0_{mode}"] = loop["a0"]
        params[f"tau_{mode}_ns"] = step["tau"] * 1e9
        params[f"slew_{mode}_v_per_us"] = step["slew"] * 1e-6
        params[f"hold_{mode}"] = HOLD[mode]
        report(f"a0_{mode}_db", 20 * math.log10(loop["a0"]))
        report(f"ugb_{mode}_mhz", loop["ugb"] / 1e6)
        report(f"pm_{mode}_deg", loop["pm"])
        report(f"single_pole_tau_{mode}_ns", 1e9 / (2 * math.pi * BETA * loop["ugb"]))
        report(f"tau_{mode}_ns", step["tau"] * 1e9)
        report(f"slew_{mode}_v_per_us", step["slew"] * 1e-6)

    delay = fit_phase(simulate("phase", "model_phase.sp", folder))
    report("t0_ns", delay * 1e9)
    starts = fit_startup(simulate("startup", "startup.sp", folder))
    for mode in ("fast", "slow", "low"):
        params[f"t0_{mode}_ns"] = delay * 1e9
        params[f"start_{mode}_us"] = starts[mode] * 1e6
        report(f"start_{mode}_us", starts[mode] * 1e6)

    # Model against transistors, each in its own run. Fast mode is the row;
    # slow and low are printed beside it.
    for mode in ("fast", "slow", "low"):
        model_run = folder / f"settle_model_{mode}"
        model_run.mkdir(parents=True, exist_ok=True)
        model_sim.run_settle(params, mode, model_run)
        model_settle = max(figures.settle_times(model_run))
        circuit_settle = max(figures.settle_times(simulate(f"settle_{mode}", f"settle_{mode}.sp", folder)))
        suffix = "" if mode == "fast" else f"_{mode}"
        report(f"model_settle{suffix}_ns", model_settle * 1e9)
        report(f"transistor_settle{suffix}_ns", circuit_settle * 1e9)
        report(f"settle_error{suffix}_pct", settle_error_pct(model_settle, circuit_settle))

    # One-bit second-order loop with the model as its first integrator
    loop_run = folder / "loop"
    loop_run.mkdir(parents=True, exist_ok=True)
    decisions = spectrum.read_decisions(model_sim.run_loop(params, loop_run), spectrum.SAMPLES)
    frequencies, levels = spectrum.spectrum_dbfs(decisions)
    spectrum.write_spectrum(folder / "spectrum.txt", frequencies, levels)
    report("tone_dbfs", spectrum.tone_dbfs(decisions))
    report("sqnr_db", spectrum.sqnr_db(decisions))
    report("sqnr_ideal_db", spectrum.sqnr_db(spectrum.ideal_loop()))
    report("y1_peak_v", model_sim.first_peak(loop_run))

    # Input level that keeps the first integrator inside the swing rows' range
    peaks = {}
    for level in LEVELS:
        sweep_run = folder / f"loop_{-level}dbfs"
        sweep_run.mkdir(parents=True, exist_ok=True)
        model_sim.run_loop(params, sweep_run, spectrum.FULL_SCALE * 10 ** (level / 20))
        peaks[level] = model_sim.first_peak(sweep_run)
        print(f"y1 peak at {level} dBFS: {peaks[level]:.4f} V")
    report("swing_input_dbfs", swing_level(peaks))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
