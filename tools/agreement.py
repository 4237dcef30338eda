#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# agreement.py  lock step of the model against the transistors
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from guntra import measure  # noqa: E402

TARGET_HZ = 2e6
SPAN = 100e-6


class AgreementError(RuntimeError):
    pass


def read_edges(folder):
    """FB edges and step time from a run folder's lock_edges.txt."""
    path = Path(folder) / "lock_edges.txt"
    if not path.is_file():
        raise AgreementError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or "step at" not in lines[0]:
        raise AgreementError(f"{path}: first line names no step time")
    try:
        step = float(lines[0].split("step at")[1].split()[0])
        edges = np.array([float(line) for line in lines[1:] if line.strip()])
    except (ValueError, IndexError):
        raise AgreementError(f"{path}: not a list of edge times") from None
    return step, edges


def compare(lock_folder, model_folder, span=SPAN):
    step, lock_edges = read_edges(lock_folder)
    model_step, model_edges = read_edges(model_folder)
    if abs(step - model_step) > 1e-12:
        raise AgreementError(f"steps differ: {step:.9g} s in {lock_folder}, {model_step:.9g} s in {model_folder}")

    lock_ends, lock_frequency = measure.window_frequencies(lock_edges)
    model_ends, model_frequency = measure.window_frequencies(model_edges)
    for name, ends in (("lock", lock_ends), ("model", model_ends)):
        if ends[0] > step or ends[-1] < step + span:
            raise AgreementError(f"{name} run's windows end from {ends[0]:.6g} to {ends[-1]:.6g} s, "
                                 f"not over {step:.6g} to {step + span:.6g} s")

    # model's trajectory at the end times of the transistors' windows
    after = (lock_ends > step) & (lock_ends <= step + span)
    lock_ppm = (lock_frequency[after] / TARGET_HZ - 1) * 1e6
    model_ppm = (np.interp(lock_ends[after], model_ends, model_frequency) / TARGET_HZ - 1) * 1e6
    difference = model_ppm - lock_ppm
    worst = int(np.argmax(np.abs(difference)))

    return {
        "step": step,
        "excursion_ppm": float(np.max(np.abs(lock_ppm))),
        "difference_ppm": float(difference[worst]),
        "difference_at": float(lock_ends[after][worst] - step),
        "lock_settle": measure.settling_time(lock_edges, step),
        "model_settle": measure.settling_time(model_edges, step),
        "lock_interpolated": measure.settling_time_interpolated(lock_edges, step),
        "model_interpolated": measure.settling_time_interpolated(model_edges, step),
    }


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: agreement.py LOCK_RUN_FOLDER MODEL_RUN_FOLDER")
    try:
        result = compare(*sys.argv[1:])
    except (AgreementError, measure.MeasureError) as error:
        sys.exit(f"agreement.py: {error}")

    print(f"ten-cycle FB frequency over {SPAN * 1e6:.0f} us after the step, model minus transistors")
    print(f"excursion on the transistors     {result['excursion_ppm']:10.1f} ppm")
    print(f"largest difference               {result['difference_ppm']:+10.2f} ppm "
          f"at {result['difference_at'] * 1e6:.2f} us")
    print(f"settling, window grid            {result['model_settle'] * 1e6:10.2f} us model, "
          f"{result['lock_settle'] * 1e6:.2f} us transistors")
    print(f"settling, interpolated           {result['model_interpolated'] * 1e6:10.3f} us model, "
          f"{result['lock_interpolated'] * 1e6:.3f} us transistors")
    print(f"interpolated crossings differ by "
          f"{(result['model_interpolated'] - result['lock_interpolated']) * 1e6:+10.3f} us")


if __name__ == "__main__":
    main()
