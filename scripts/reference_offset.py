"""Size of the reference unit's centring offset, from the calibration arithmetic alone."""
import math

STEP_LSB = 0.25           # trim step
OFFSET_SIGMA_LSB = 0.08   # comparator offset at 1 sigma, referred to current
SPREAD_SIGMAS = 3
GRID = 2000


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


def main():
    sigma = OFFSET_SIGMA_LSB / STEP_LSB
    offsets = [SPREAD_SIGMAS * sigma * (2 * index / GRID - 1) for index in range(GRID + 1)]
    residues = [mean_residue(offset) for offset in offsets]

    # MINIMAX OVER THE SPREAD
    centre = -(max(residues) + min(residues)) / 2
    largest = (max(residues) - min(residues)) / 2
    print(f"mean_residue_range_lsb = {min(residues) * STEP_LSB:.4f} {max(residues) * STEP_LSB:.4f}")
    print(f"reference_offset_lsb = {centre * STEP_LSB:.4f}")
    print(f"largest_common_residue_lsb = {largest * STEP_LSB:.4f}")
    print(f"largest_common_residue_unshifted_lsb = {max(abs(value) for value in residues) * STEP_LSB:.4f}")

    # GAUSSIAN WEIGHTING
    weights = [math.exp(-0.5 * (offset / sigma) ** 2) for offset in offsets]
    mean = sum(w * r for w, r in zip(weights, residues)) / sum(weights)
    print(f"reference_offset_rms_lsb = {-mean * STEP_LSB:.4f}")


if __name__ == "__main__":
    main()
