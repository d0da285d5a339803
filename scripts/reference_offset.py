"""Centring offset of the reference unit, from the comparator offsets measured by make comparator-offset."""
import argparse
import glob
import math
import re
import statistics
import sys

STEP_LSB = 0.25           # trim step
SPREAD_SIGMAS = 3
GRID = 2000
UNIT_FINGERS = 64         # sol_ref M1, 2 um fingers at 8 um per LSB
FINGER_UM = 2.0
LSB_UM = 8.0
MANUFACTURING_GRID_UM = 0.005


def stored_code(position, offset):
    """Rounded average of the direct and swapped searches, both in trim steps."""
    return (math.floor(position - offset) + math.floor(position + offset) + 1) >> 1


def mean_residue(offset):
    """Stored code less the matching position, averaged over the position's fraction, in steps."""
    total = 0.0
    for index in range(GRID):
        position = 8 + (index + 0.5) / GRID
        total += stored_code(position, offset) - position
    return total / GRID


def largest_residue(shift, residues):
    return max(abs(value * STEP_LSB + shift) for value in residues)


def measured_offsets(patterns):
    """offset_lsb of every sample log that the patterns match."""
    values = []
    for pattern in patterns:
        for path in sorted(glob.glob(pattern)):
            with open(path) as handle:
                found = re.findall(r"^offset_lsb = (\S+)", handle.read(), re.MULTILINE)
            if len(found) != 1:
                sys.exit(f"{path}: expected one offset_lsb line, found {len(found)}")
            values.append(float(found[0]))
    if len(values) < 10:
        sys.exit(f"only {len(values)} comparator offsets found; run make comparator-offset first")
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("logs", nargs="+", help="run.log files of the comparator_offset samples (globs allowed)")
    args = parser.parse_args()

    offsets = measured_offsets(args.logs)
    sigma = statistics.pstdev(offsets)
    print(f"comparator_samples = {len(offsets)}")
    print(f"comparator_offset_sigma_lsb = {sigma:.4f}")
    print(f"comparator_offset_range_lsb = {min(offsets):.4f} {max(offsets):.4f}")

    # MINIMAX OVER THE SPREAD
    spread = SPREAD_SIGMAS * sigma / STEP_LSB
    grid_offsets = [spread * (2 * index / GRID - 1) for index in range(GRID + 1)]
    residues = [mean_residue(offset) for offset in grid_offsets]
    centre = -(max(residues) + min(residues)) / 2 * STEP_LSB
    print(f"mean_residue_range_lsb = {min(residues) * STEP_LSB:.4f} {max(residues) * STEP_LSB:.4f}")
    print(f"reference_offset_lsb = {centre:.4f}")
    print(f"largest_common_residue_lsb = {largest_residue(centre, residues):.4f}")
    print(f"largest_common_residue_unshifted_lsb = {largest_residue(0.0, residues):.4f}")

    # SAMPLE-WEIGHTED CENTRE
    sample_mean = statistics.fmean(mean_residue(offset / STEP_LSB) for offset in offsets) * STEP_LSB
    print(f"reference_offset_mean_lsb = {-sample_mean:.4f}")

    # FINGER WIDTH ON THE MANUFACTURING GRID
    ideal_um = FINGER_UM + centre * LSB_UM / UNIT_FINGERS
    candidates = [math.floor(ideal_um / MANUFACTURING_GRID_UM) * MANUFACTURING_GRID_UM,
                  math.ceil(ideal_um / MANUFACTURING_GRID_UM) * MANUFACTURING_GRID_UM]
    for finger in candidates:
        shift = (finger - FINGER_UM) * UNIT_FINGERS / LSB_UM
        print(f"finger_um = {finger:.3f}  width_um = {finger * UNIT_FINGERS:.2f}  offset_lsb = {shift:.4f}  "
              f"largest_common_residue_lsb = {largest_residue(shift, residues):.4f}")


if __name__ == "__main__":
    main()
