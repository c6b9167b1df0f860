# ------------------------------------------------------------------------------
# loop_bench.py  transistor closed loop against the model
# ------------------------------------------------------------------------------
"""Bench loop: the model's phase step sets the transistor run and is compared with it."""

import argparse
import copy
import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import agreement  # noqa: E402
import blocks  # noqa: E402
import linear  # noqa: E402
import loop as transistor  # noqa: E402
import measure  # noqa: E402
import phase_step  # noqa: E402

# phase step and lock
STEP = transistor.STEP_PS * 1e-12
LOCK_BAND = transistor.LOCK_BAND
HELD = transistor.LOCK_CYCLES
MODEL_STOP = 2e-6              # model run, long enough for the slowest corner to settle

# transistor run length
# The model's settling decides only the form (note "Loop model settles sooner than the transistor
# loop"). The whole run ends once lock and its held cycles show, and at this length at the latest.
WHOLE_LENGTH = 0.4e-6

# The model first runs a little past the longest whole transistor run, which holds every lock that
# the whole form can use, and only a model without lock there runs on to MODEL_STOP.
MODEL_FIRST_STOP = WHOLE_LENGTH + 12 / 250e6


class LoopError(Exception):
    pass


def matched(params, band, vctrl, frequency):
    """The parameters with the band's fit moved to the transistor preset's measured frequency.

    The phase step is only comparable from the same starting frequency, since
    a 0.2% offset alone moves the phase by tens of picoseconds before the loop
    pulls it in. Returns (parameters, offset as a share of the frequency).
    """
    offset = frequency - linear.f_ring(params, band, vctrl)
    moved = copy.deepcopy(params)
    moved["ring"]["fit"][str(band)][0] += offset
    return moved, offset / frequency


def model_step(params, n, preset, folder):
    """(phase errors, first lock) of the model's phase step from the presets."""
    for stop in (MODEL_FIRST_STOP, MODEL_STOP):
        errors = phase_step.phase_step(params, n, preset["band"], preset["trim"], preset["vctrl"], STEP, stop,
                                       folder, only_band=True)
        found = agreement.first_lock(errors, LOCK_BAND, HELD)
        if found is not None:
            return errors, found
    raise LoopError(f"the model did not settle within ±{LOCK_BAND * 1e12:.1f} ps of its mean in "
                    f"{MODEL_STOP * 1e6:.1f} us, so it can't set the transistor run")


def run(corner, out, rc_node):
    folder, header, netlist, vdd, environment, target = transistor.setup(corner, set(), out)
    n = 2 * transistor.CHANNEL["p"] + transistor.CHANNEL["s"]
    period = n / target
    sim = transistor.Simulator(folder, header, netlist, environment, vdd, target)

    # own channel's calibration by the logic, and presets on transistors
    log = []
    before = blocks.children_cpu()
    support = transistor.support_blocks(sim, corner)
    support_cpu = blocks.children_cpu() - before
    preset = transistor.presets(sim, target, log, support)
    record = {"corner": corner, "preset": preset, "open_runs": log}

    # model part: the calibration's block runs, and the preset band's ring points
    measure_folder = folder / "blocks"
    measure_folder.mkdir(exist_ok=True)
    before = blocks.children_cpu()
    params = dict(support, ring=blocks.measure_band(measure_folder, header, netlist, vdd, preset["band"],
                                                    preset["frequency"]))
    (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    measure_cpu = blocks.children_cpu() - before
    transistor.Simulator.total_cpu += measure_cpu
    measure_cpu += support_cpu

    # model phase step from the same presets
    model_params, offset = matched(params, preset["band"], preset["vctrl"], preset["frequency"])
    model_errors, (end, settling, model_offset) = model_step(model_params, n, preset, folder / "model_step")

    aligned = transistor.aligned_reference(sim, preset, preset["trim"], rc_node)
    first_edge = aligned[0] + STEP
    predicted = agreement.run_length(first_edge, end + 1 - HELD, HELD, 0, period)
    record.update(model_settling_cycles=settling, model_offset=offset, model_static_offset=model_offset,
                  predicted=predicted)

    # transistor run in the form that fits
    figures = [("model_settle_us", settling * period * 1e6), ("model_held_us", predicted * 1e6),
               ("model_static_offset_ps", model_offset * 1e12), ("model_fit_offset_pct", offset * 100)]
    if predicted <= WHOLE_LENGTH:
        figures += transistor.whole_form(sim, preset, WHOLE_LENGTH, rc_node, record, aligned)
        errors = record["result"]["errors"]
        share, cycle = agreement.step_error(model_errors, errors, STEP, period)
        figures += [("step_err_pct", share * 100), ("step_err_cycle", cycle)]
        with open(folder / "step_compare.csv", "w") as handle:
            handle.write("cycle,transistor_ps,model_ps\n")
            for index, ((_, theirs), (_, ours)) in enumerate(zip(errors, model_errors)):
                handle.write(f"{index},{theirs * 1e12:.4f},{ours * 1e12:.4f}\n")
    else:
        # a stand-in ring and dividers are no transistor side, so no agreement
        figures += transistor.two_run_form(sim, preset, WHOLE_LENGTH, rc_node, record)
        print(f"not measured: step_err_pct, because the model puts lock and {HELD} held cycles at "
              f"{predicted * 1e6:.2f} us, beyond {WHOLE_LENGTH * 1e6:.2f} us, and the two-run form has stand-ins",
              file=sys.stderr)

    figures += transistor.preset_figures(sim, preset)
    record["cpu_s"] = sim.cpu
    (folder / "loop.json").write_text(json.dumps(record, indent=1) + "\n")
    figures += [("measure_cpu_min", measure_cpu / 60), ("cpu_min", blocks.children_cpu() / 60)]
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default=None)
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else build/loop/CORNER)")
    parser.add_argument("--rc-node", default="zero", help="the filter's R-C1 node, for its preset")
    options = parser.parse_args(argv)
    corner = options.corner or os.environ.get("SIGNOFF_CORNER", "tt")
    try:
        figures = run(corner, options.out, options.rc_node)
    except (LoopError, transistor.BenchError, measure.MeasureError, agreement.AgreementError,
            linear.ModelError, phase_step.SimulationError, blocks.BlockError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0
