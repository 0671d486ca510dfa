import argparse
import subprocess
import sys

from sram_meas import logic
from sram_meas.model_blocks import (DEFAULT_CODE, ROOT, Point, offsets, parameters, point_header,
                                    run_deck, short_column, signoff_run, write_parameters)
from sram_trim.procedure import NoCodeError, PassMapError, pick_code, read_pass_maps

COLUMN_BENCH = ROOT / "benches" / "trim.sp"
PATTERN = ROOT / "benches" / "pattern.csv"

# The specification's range of VDDL and temperature, over which a chip keeps one code.
VDDL_RANGE = (0.72, 0.88)
TEMP_RANGE = (-20.0, 85.0)

# The procedure's threshold is twice 6 sigma of the specification's offset sigma bound, the
# same 120 mV as the split row.
OFFSET_SIGMA_MV = 10.0
THRESHOLD_MV = 2 * 6 * OFFSET_SIGMA_MV

DEFAULT_NAMES = {"errors": "errors_default", "clk_to_q_ns": "clk_to_q_default_ns", "split_mv": "split_default_mv"}


def grid(process, own):
    """The four corners of the supply and temperature range, and the corner's own point."""
    points = [Point(process, vddl, temp) for vddl in VDDL_RANGE for temp in TEMP_RANGE]
    if own not in points:
        points.append(own)
    return points


def pick_calibrated(passmaps, process, calibrate):
    """The procedure's pick, checked by calibrate(pick), the transistor split of the worst cell.

    Where that split falls short of the threshold, the model has overstated it, so the code is
    refused at every point and the procedure picks again.
    """
    refused = []
    while True:
        pick = pick_code(passmaps, OFFSET_SIGMA_MV)[process]
        split = calibrate(pick)
        if split >= THRESHOLD_MV:
            return pick, split, refused
        refused.append((pick.code, split))
        for passmap in passmaps:
            if passmap.code == pick.code:
                passmap.passed[:] = False


def column_run(header, netlist, folder, code, vddh, vddl, which):
    """The macro's pattern on the column bench at one code, and its figures as printed lines."""
    run_deck(COLUMN_BENCH, header, netlist, folder, code=code)
    common = ["--pattern", str(PATTERN), "--vddh", f"{vddh}", "--vddl", f"{vddl}"]
    commands = [[sys.executable, "-m", "sram_meas.column", "--wave", str(folder / "column.dat"),
                 "--bit", "15", "--code", which, *common]]
    if which == "picked":
        commands.append([sys.executable, "-m", "sram_meas.order", "--wave", str(folder / "order.dat"),
                         "--write-wave", str(folder / "write.dat"), *common])
    lines, failed = [], False
    for command in commands:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        lines += done.stdout.splitlines()
        sys.stderr.write(done.stderr)
        failed |= done.returncode != 0
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sram_meas.trim_bench",
                                     description="Pick the trim code on the model, then run the column bench at it.")
    parser.parse_args(argv)

    try:
        run = signoff_run()
    except ValueError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    header_text, netlist, folder, vddh, own = run.header, run.netlist, run.folder, run.vddh, run.point
    header = point_header(header_text, own.vddl, own.temp)
    inside = VDDL_RANGE[0] <= own.vddl <= VDDL_RANGE[1] and TEMP_RANGE[0] <= own.temp <= TEMP_RANGE[1]

    # OUTSIDE THE RANGE
    # No code is picked for a supply the part is not specified at, so only the default runs.
    if not inside:
        print(f"{own.vddl} V, {own.temp:g} C lies outside the specified range: default code only")
        lines, failed = column_run(header, netlist, folder / "default", DEFAULT_CODE, vddh, own.vddl, "default")
        print("\n".join(lines))
        return 1 if failed else 0

    # MODEL OVER THE RANGE
    try:
        offsets_mv = offsets(header_text, netlist, folder / "offsets", own)
        maps, models = [], {}
        for point in grid(own.process, own):
            values, _ = parameters(header_text, netlist, folder / point.label, point, vddh, offsets_mv)
            params = folder / point.label / "params.txt"
            write_parameters(values, params)
            models[point] = params
            paths, failures = logic.run_passmaps(params, folder / point.label / "passmaps")
            if failures:
                raise RuntimeError(f"the march bench failed {failures} checks at {point.label}")
            maps += paths
        passmaps = read_pass_maps(maps)
    except (ValueError, RuntimeError, logic.LogicError, PassMapError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    # CALIBRATION AT THE SMALLEST SPLIT
    # The worst cell runs on the extracted column at the picked code, where the model's split
    # is smallest.
    def calibrate(pick):
        weakest = Point(own.process, pick.vddl_v, pick.temp_c)
        top, _ = short_column(point_header(header_text, weakest.vddl, weakest.temp), netlist,
                              folder / weakest.label / f"calibration_code{pick.code}", weakest, vddh,
                              code=pick.code)
        return top["split_mv"]

    try:
        pick, calibration_split, refused = pick_calibrated(passmaps, own.process, calibrate)
        for code, split in refused:
            print(f"code {code} refused: the worst cell reads {split:.2f} mV where the model's split is smallest")
        weakest = Point(own.process, pick.vddl_v, pick.temp_c)
        _, model_split = logic.run_model_access(models[weakest], pick.code)
        _, own_split = logic.run_model_access(models[own], pick.code)
    except (ValueError, RuntimeError, logic.LogicError, NoCodeError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1
    print(f"code = {pick.code}")
    print(f"model_access_ns = {pick.access_ns:.4f}")
    print(f"model_smallest_split_mv = {pick.smallest_split_mv:.2f}")
    print(f"smallest_split_vddl_v = {weakest.vddl:.2f}")
    print(f"smallest_split_temp_c = {weakest.temp:g}")
    print(f"calibration_split_mv = {calibration_split:.2f}")
    print(f"calibration_model_split_mv = {model_split:.2f}")
    print(f"model_split_mv = {own_split:.2f}")
    print(f"codes_refused = {len(refused)}")

    # COLUMN BENCH
    lines, failed = column_run(header, netlist, folder / "picked", pick.code, vddh, own.vddl, "picked")
    print("\n".join(lines))
    if pick.code != DEFAULT_CODE:
        lines, failed_default = column_run(header, netlist, folder / "default", DEFAULT_CODE, vddh, own.vddl, "default")
        print("\n".join(lines))
        failed |= failed_default
    else:
        # One run serves both names.
        for line in lines:
            name, _, value = line.partition(" = ")
            if name in DEFAULT_NAMES:
                print(f"{DEFAULT_NAMES[name]} = {value}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
