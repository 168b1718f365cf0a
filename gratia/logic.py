# ============================================================================
#  logic.py    cal_ctrl benches: reset, logic around the model, code spread
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from gratia import model
from gratia.waves import MeasureError, print_figures

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "logic"
CAL_CTRL = ROOT / "rtl" / "cal_ctrl.sv"
VERILATOR_FLAGS = ["--binary", "--timing", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                   f"-I{ROOT / 'model'}"]
LOGIC_FIGURES = ("cases", "error_low_ua", "error_high_ua", "quantisation_failures", "sequence_failures", "failures")
CODE_LINE = re.compile(r"^code = (\d+) armed = ([01]) cal_fail = ([01])$")


def printed(text, names):
    """Values that a testbench printed as 'name = number'; every name must be there."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match[1] in names:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{match[1]} = {match[2]} is no number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the testbench printed no {', '.join(missing)}")
    return found


def code_spread(text, count):
    """Mean, sigma and range of the codes of count calibrations."""
    codes, failed, unarmed = [], 0, 0
    for line in text.splitlines():
        if line.startswith("code = "):
            match = CODE_LINE.match(line.strip())
            if not match:
                raise MeasureError(f"unreadable calibration line: {line}")
            codes.append(int(match[1]))
            unarmed += match[2] == "0"
            failed += match[3] == "1"
    if len(codes) != count:
        raise MeasureError(f"{len(codes)} calibrations printed, {count} expected")
    values = np.array(codes, dtype=float)
    return {"code_mean": float(values.mean()), "code_sigma": float(values.std(ddof=1)),
            "code_min": int(values.min()), "code_max": int(values.max()),
            "cal_fail": failed, "unarmed": unarmed}, codes


# ----------------------------------------------------------------------------
#  Builds
# ----------------------------------------------------------------------------

def icarus(folder, top, sources):
    image = folder / f"{top}.vvp"
    subprocess.run(["iverilog", "-g2012", f"-I{ROOT / 'model'}", "-s", top, "-o", str(image), *map(str, sources)],
                   check=True, capture_output=True, text=True, timeout=300)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=1800)
    if result.returncode != 0:
        raise MeasureError(f"{top} failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    return result.stdout


def verilator(folder, top, sources):
    build = folder / f"{top}_obj"
    subprocess.run(["verilator", *VERILATOR_FLAGS, "--top-module", top, "-Mdir", str(build), "-o", top,
                    *map(str, sources)], check=True, capture_output=True, text=True, timeout=1800)
    result = subprocess.run([str(build / top)], capture_output=True, text=True, timeout=3600)
    if result.returncode != 0:
        raise MeasureError(f"{top} failed: {result.stdout[-400:]}{result.stderr[-400:]}")
    (folder / f"{top}.log").write_text(result.stdout)
    return result.stdout


def fitted_model(folder, noise=False, seed=1):
    """Block runs at the corner of the signoff header, and the model's parameters."""
    header, netlist, corner, vdd = model.signoff_corner()
    model.block_runs(folder, header, netlist)
    parameters, _ = model.fit_channel(folder, vdd)
    model.write_parameters(folder / "channel_params.sv", parameters, corner, seed=seed, noise=noise)
    return [folder / "channel_params.sv", model.MODEL, model.RECEIVER, CAL_CTRL]


# ----------------------------------------------------------------------------
#  Benches
# ----------------------------------------------------------------------------

def reset(folder):
    output = icarus(folder, "reset_tb", [BENCHES / "reset_tb.sv", CAL_CTRL])
    return {"unknown_outputs": int(printed(output, ["unknown_outputs"])["unknown_outputs"])}


def logic(folder):
    sources = fitted_model(folder)
    output = verilator(folder, "logic_tb", sources + [BENCHES / "logic_tb.sv"])
    return printed(output, LOGIC_FIGURES)


def spread(folder, count=200):
    sources = fitted_model(folder, noise=True)
    output = verilator(folder, "spread_tb", sources + [BENCHES / "spread_tb.sv"])
    figures, codes = code_spread(output, count)
    (folder / "codes.txt").write_text("".join(f"{code}\n" for code in codes))
    return figures


RUNS = {"reset": reset, "logic": logic, "spread": spread}


def main(argv):
    if len(argv) != 2 or argv[1] not in RUNS:
        print(f"usage: python3 -m gratia.logic {{{','.join(RUNS)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print(f"logic {argv[1]}: SIGNOFF_DIR is not a folder", file=sys.stderr)
        return 2
    try:
        figures = RUNS[argv[1]](folder)
    except (MeasureError, subprocess.CalledProcessError, subprocess.TimeoutExpired) as error:
        detail = getattr(error, "stderr", "") or ""
        print(f"logic {argv[1]}: {error} {detail[-800:]}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
