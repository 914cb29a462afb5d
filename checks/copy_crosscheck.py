import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

REPORT = "build/signoff/potentiostat/report.json"
CELL_CASE = "tests/cases/glucose_cell.spice"
LIMITS = "signoff/potentiostat.limits.toml"
CORNER = "tt"

R_M_NOMINAL = 1e6  # cells/rm.spice

# The band around |I_WE| x 1 MOhm is the sum of four parts, in %:
#   0.2  R_M at tt is 1.002 MOhm (ngspice .op of cells/rm.spice on the kit models that
#        signoff includes, 325 Ohm per square at 27 C). Each 0.35 um x 35 um strip gives
#        34.8 kOhm of body and 0.96 kOhm of heads and contacts.
#   0.2  three sigma of R_M over mismatch, from 0.07 % sigma in 20 samples at tt
#   3.0  the copy error row
#   1.7  the RE error row, 10 mV of the 0.6 V cell voltage
# The sum of 5.1 % is rounded up to 6 %. The kit's process sigma of 3.5 % in sheet
# resistance and the res_high and res_low corners (+14 % and -15 %) do not enter,
# because the figures are read at tt without process variation.
TOLERANCE = 0.06

# Logic levels of POL as fractions of VDD
POL_HIGH = 0.9
POL_LOW = 0.1

# Name, VIN and MODE of each point, at |V_cell| = 0.6 V
POINTS = (
    ("pos", 1.05, "01"),
    ("neg", 2.25, "10"),
)

DECK = """copy cross-check: glucose cell with RE held at VIN and WE at VCM
.include {cell}
Vwe we 0 {vcm}
Vre re 0 {vin_pos}
Xcell ce re we glucose_cell
.control
set num_threads=1
op
let iwe_pos = -i(vwe)
print iwe_pos
alter vre dc = {vin_neg}
op
let iwe_neg = -i(vwe)
print iwe_neg
.endc
.end
"""


class CheckError(Exception):
    pass


def corner_vdd(path):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CheckError(f"cannot read the corners from {path}: {error}")
    for corner in limits.get("corner", []):
        if corner.get("name") == CORNER:
            vdd = corner.get("vdd")
            if isinstance(vdd, (int, float)) and not isinstance(vdd, bool) and vdd > 0:
                return float(vdd)
            raise CheckError(f"{path}: corner {CORNER} has no usable vdd ({vdd!r})")
    raise CheckError(f"{path}: no corner named {CORNER}")


def read_figures(path):
    try:
        with open(path) as handle:
            report = json.load(handle)
    except FileNotFoundError:
        raise CheckError(f"{path}: no such file; run signoff run signoff/potentiostat.toml first")
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"{path}: not a readable report ({error})")
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise CheckError(f"{path}: the report holds no figures")
    return figures


def figure(figures, name):
    """The extracted figure of a spec row when the report holds one, else the schematic one."""
    for key in (f"spec.{name}", f"spec.{name}.schematic"):
        if key in figures:
            value = figures[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CheckError(f"{key} is not a number ({value!r})")
            return float(value), key
    raise CheckError(f"the report holds neither spec.{name} nor spec.{name}.schematic")


def cell_currents(cell, vcm):
    """Current from WE into the cell at each point, from ngspice with RE and WE held by ideal sources."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise CheckError("ngspice is not on PATH")
    if not os.path.isfile(cell):
        raise CheckError(f"{cell}: no such file")
    values = {f"vin_{name}": vin for name, vin, _ in POINTS}
    deck = DECK.format(cell=os.path.abspath(cell), vcm=vcm, **values)

    # A private folder and HOME keep any .spiceinit out of the run.
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "crosscheck.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        environment = dict(os.environ, HOME=folder, OMP_NUM_THREADS="1")
        try:
            run = subprocess.run([ngspice, "-b", path], cwd=folder, env=environment,
                                 capture_output=True, text=True, timeout=120)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise CheckError(f"ngspice did not run: {error}")
    output = run.stdout + run.stderr
    errors = [line.strip() for line in output.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]
    if run.returncode != 0 or errors:
        lines = errors or output.strip().splitlines() or ["no output"]
        raise CheckError(f"ngspice failed (exit {run.returncode}): {lines[0] if errors else lines[-1]}")

    currents = {}
    for name, _, _ in POINTS:
        found = re.findall(rf"^\s*iwe_{name}\s*=\s*(\S+)\s*$", output, re.MULTILINE)
        if len(found) != 1:
            raise CheckError(f"ngspice printed iwe_{name} {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise CheckError(f"ngspice printed iwe_{name} = {found[0]}, not a number")
        if not math.isfinite(value):
            raise CheckError(f"ngspice printed iwe_{name} = {found[0]}")
        currents[name] = value
    return currents


def judge(figures, currents, vdd):
    vcm = vdd / 2
    failures = []
    for name, vin, mode in POINTS:
        cell_voltage = vcm - vin
        current = currents[name]
        vrm, vrm_key = figure(figures, f"xcheck_{name}_vrm")
        pol, pol_key = figure(figures, f"xcheck_{name}_pol")
        expected = abs(current) * R_M_NOMINAL
        print(f"{name}: VIN = {vin:.3f} V, MODE = {mode}, V_cell = {cell_voltage:+.3f} V, "
              f"I_WE = {current * 1e9:+.2f} nA from the cell alone")
        print(f"{name}: V(RM) = {vrm:.6g} V from {vrm_key}, POL = {pol:.6g} V from {pol_key}")

        # The second run is judged first, so that a wrong deck cannot pass the block.
        if cell_voltage == 0 or math.copysign(1, current) != math.copysign(1, cell_voltage) or expected == 0:
            failures.append(f"{name}: the cell alone carries {current:.4g} A at V_cell = {cell_voltage:+.3f} V")
            continue

        low, high = expected * (1 - TOLERANCE), expected * (1 + TOLERANCE)
        if vrm <= 0:
            failures.append(f"{name}: V(RM) = {vrm:.6g} V is not positive, so the copy current is reversed")
        elif not low <= vrm <= high:
            failures.append(f"{name}: V(RM) = {vrm:.6g} V is {vrm / expected:.4f} of |I_WE| x R_M = "
                            f"{expected:.6g} V, outside {low:.6g} V to {high:.6g} V")
        else:
            print(f"{name}: V(RM) is {vrm / expected:.4f} of |I_WE| x R_M = {expected:.6g} V, "
                  f"within {100 * TOLERANCE:g} %")

        want_high = cell_voltage > 0
        if pol >= POL_HIGH * vdd:
            is_high = True
        elif pol <= POL_LOW * vdd:
            is_high = False
        else:
            failures.append(f"{name}: POL = {pol:.6g} V is no logic level at VDD = {vdd:g} V")
            continue
        if is_high != want_high:
            failures.append(f"{name}: POL is {'high' if is_high else 'low'} at V_cell = {cell_voltage:+.3f} V, "
                            f"expected {'high' if want_high else 'low'}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Checks the dc bench's V(RM) and POL against the cell current of a separate ngspice run.")
    parser.add_argument("--report", default=os.path.join(ROOT, REPORT))
    parser.add_argument("--cell", default=os.path.join(ROOT, CELL_CASE), help="SPICE file with glucose_cell")
    parser.add_argument("--limits", default=os.path.join(ROOT, LIMITS), help="file with the tt corner's vdd")
    args = parser.parse_args(argv)
    try:
        vdd = corner_vdd(args.limits)
        figures = read_figures(args.report)
        currents = cell_currents(args.cell, vdd / 2)
        print(f"copy cross-check: {args.report}, VDD = {vdd:g} V at {CORNER}, VCM = {vdd / 2:g} V")
        failures = judge(figures, currents, vdd)
    except CheckError as error:
        print(f"copy cross-check: FAIL: {error}")
        return 1
    for failure in failures:
        print(f"copy cross-check: FAIL: {failure}")
    if failures:
        return 1
    print(f"copy cross-check: PASS: V(RM) within {100 * TOLERANCE:g} % of |I_WE| x 1 MOhm and POL correct "
          "in both polarities")
    return 0


if __name__ == "__main__":
    sys.exit(main())
