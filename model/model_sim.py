# ==============================================================================
# model_sim.py   runs the model's testbenches in Icarus
# ==============================================================================

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(1, str(Path(__file__).resolve().parent.parent / "benches"))

import spectrum  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT  = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "cisora_model.sv"
TB    = ROOT / "tb"

# Parameter names as the callers give them, and whether each is a whole number
PARAMETERS = {
    "a0_fast":            False,
    "a0_slow":            False,
    "a0_low":             False,
    "tau_fast_ns":        False,
    "tau_slow_ns":        False,
    "tau_low_ns":         False,
    "slew_fast_v_per_us": False,
    "slew_slow_v_per_us": False,
    "slew_low_v_per_us":  False,
    "t0_fast_ns":         False,
    "t0_slow_ns":         False,
    "t0_low_ns":          False,
    "start_fast_us":      False,
    "start_slow_us":      False,
    "start_low_us":       False,
    "hold_fast":          True,
    "hold_slow":          True,
    "hold_low":           True,
    "beta":               False,
}

MODES = ("fast", "slow", "low")

SETTLE_STEP_NS = 0.1       # fine enough for a 0.1 % band
LOOP_STEP_NS   = 100.0
SETTLE_ROWS    = 1000      # fewest rows in a settle.txt that holds the steps


class ModelRunError(MeasureError):
    pass


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def overrides(params, top, extra=None):
    """iverilog -P arguments for the testbench top from a parameter dict."""
    missing = sorted(set(PARAMETERS) - set(params))
    unknown = sorted(set(params) - set(PARAMETERS))
    if missing or unknown:
        raise ModelRunError(f"model parameters missing: {missing}, unknown: {unknown}")
    arguments = []
    for name, whole in PARAMETERS.items():
        value = params[name]
        if whole:
            if int(value) != value or value < 1:
                raise ModelRunError(f"{name} = {value} is not a whole number of cycles")
            text = str(int(value))
        else:
            value = float(value)
            if not math.isfinite(value) or value <= 0:
                raise ModelRunError(f"{name} = {value} is not a positive number")
            text = f"{value:.17g}"
        arguments += ["-P", f"{top}.{name.upper()}={text}"]
    for name, value in (extra or {}).items():
        arguments += ["-P", f"{top}.{name}={value}"]
    return arguments


# ------------------------------------------------------------------------------
# Icarus
# ------------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelRunError(f"{name} is not on PATH")
    return path


def simulate(top, arguments, folder):
    """Compiles the model with one testbench and runs it in folder, with its output in run.log."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(image), *arguments,
         str(MODEL), str(TB / f"{top}.sv")],
        capture_output=True, text=True)
    if compiled.returncode != 0 or not image.is_file():
        raise ModelRunError(f"iverilog failed on {top}:\n{compiled.stdout}{compiled.stderr}")

    ran = subprocess.run([tool("vvp"), "-n", str(image)], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise ModelRunError(f"vvp failed on {top} (status {ran.returncode}):\n{ran.stdout}{ran.stderr}")


def run_settle(params, mode, folder):
    """Runs the settling testbench in fast, slow or low mode and returns the path of settle.txt."""
    if mode not in MODES:
        raise ModelRunError(f"mode {mode!r} is not one of {', '.join(MODES)}")
    top = "model_settle_tb"
    path = Path(folder) / "settle.txt"
    path.unlink(missing_ok=True)
    extra = {"FAST": int(mode == "fast"), "LOW": int(mode == "low"), "STEP_NS": SETTLE_STEP_NS}
    simulate(top, overrides(params, top, extra), folder)

    if not path.is_file():
        raise ModelRunError(f"{top} wrote no {path}")
    lines = path.read_text().splitlines()
    if len(lines) < SETTLE_ROWS or lines[0].split() != ["time", "out_diff", "in_diff", "clk", "ready"]:
        raise ModelRunError(f"{path} holds {len(lines)} lines or a wrong header")
    return path


def run_loop(params, folder, amplitude=spectrum.AMPLITUDE):
    """Runs the one-bit loop with a tone of amplitude (V differential) and returns the path of its decisions."""
    top = "model_loop_tb"
    path = Path(folder) / "decisions.txt"
    path.unlink(missing_ok=True)
    if not 0 < amplitude < spectrum.FULL_SCALE:
        raise ModelRunError(f"a tone of {amplitude} V does not fit the loop's full scale")
    extra = {
        "STEP_NS":    LOOP_STEP_NS,
        "SAMPLES":    spectrum.SAMPLES,
        "TONE_BIN":   spectrum.TONE_BIN,
        "AMPLITUDE":  f"{amplitude:.17g}",
        "FULL_SCALE": spectrum.FULL_SCALE,
    }
    simulate(top, overrides(params, top, extra), folder)

    if not path.is_file():
        raise ModelRunError(f"{top} wrote no {path}")
    count = len(path.read_text().splitlines())
    if count != spectrum.SAMPLES:
        raise ModelRunError(f"{path} holds {count} decisions, not {spectrum.SAMPLES}")
    return path


def first_peak(folder):
    """The first integrator's largest output of a loop run, in V, from its log."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise ModelRunError(f"{log} is missing")
    found = re.findall(r"^y1_peak_v = (\S+)$", log.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise ModelRunError(f"{log} prints y1_peak_v {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise ModelRunError(f"{log} prints y1_peak_v as {found[0]!r}") from None
