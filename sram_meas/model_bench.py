import argparse
import sys

from sram_meas import logic
from sram_meas.model_blocks import DEFAULT_CODE, offsets, parameters, signoff_run, write_parameters


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sram_meas.model_bench",
                                     description="The model's access of the worst cell at the default code, at the corner.")
    parser.parse_args(argv)

    try:
        run = signoff_run()
        offsets_mv = offsets(run.header, run.netlist, run.folder / "offsets", run.point)
        values, calibration = parameters(run.header, run.netlist, run.folder / run.point.label, run.point,
                                         run.vddh, offsets_mv)
        params = run.folder / "params.txt"
        write_parameters(values, params)
        clk_to_q, split = logic.run_model_access(params, DEFAULT_CODE)
    except (ValueError, RuntimeError, logic.LogicError) as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    # BLOCK FIGURES
    # Printed for the record under names that carry no limit.
    for name in ["t_ctrl_ns", "t_wl_ns", f"t_timer{DEFAULT_CODE}_ns", "t_sense_ns", "t_lc_ns", "t_q_ns",
                 "slew_top_mv_per_ns", "start_top_ns"]:
        print(f"block_{name} = {values[name]:.4f}")
    print(f"block_split_mv = {calibration['split_top_mv']:.2f}")
    print(f"block_clk_to_q_ns = {calibration['clk_to_q_top_ns']:.4f}")

    print(f"clk_to_q_ns = {clk_to_q:.4f}")
    print(f"split_mv = {split:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
