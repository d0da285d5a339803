"""Model figures at the run's corner from block simulations, and DNL after calibration over 500 model seeds."""
import os
import sys

import numpy as np

from runspice import ROOT, MeasureError, environment

sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "measure"))
from model import MSBS, Parameters, Sample, centring_offset, dnl, endpoint_inl, residues  # noqa: E402
from model.characterise import (array_copies, comparator_noise, comparator_offsets, dac_small_signal,  # noqa: E402
                                dac_staircase)
from waves import cli, report  # noqa: E402

SEEDS = 500
ARRAY_COPIES = 32
COMPARATOR_COPIES = 10
FULL_SCALE = 8e-3
RIPPLE = 0.05            # V of VDD ripple in the specification's row


def relative_spread(values):
    values = np.asarray(values, dtype=float)
    return np.std(values, axis=0, ddof=1) / np.mean(values, axis=0)


def block_parameters(copies, offsets, noise, staircase):
    """The model's figures: means and relative spreads of the copies' sources, the comparator's
    offset over its copies and its noise, and SUM's movement with the output current."""
    binary = np.asarray(copies["binary"])
    lsb = float(np.mean(binary.sum(axis=1))) / 15
    currents = np.asarray(staircase["currents"])
    slope = np.polyfit(currents, np.asarray(staircase["sums"]), 1)[0]
    return Parameters(
        lsb=lsb,
        msb_fixed=float(np.mean(copies["msb_fixed"])) / lsb,
        trim_weights=tuple(np.mean(copies["trims"], axis=0) / lsb),
        binary_weights=tuple(np.mean(binary, axis=0) / lsb),
        reference=float(np.mean(copies["reference"])) / lsb,
        sigma_msb=float(relative_spread(copies["msb_fixed"])),
        sigma_trim=tuple(relative_spread(copies["trims"])),
        sigma_binary=tuple(relative_spread(binary)),
        sigma_reference=float(relative_spread(copies["reference"])),
        offset_mean=float(np.mean(offsets)),
        offset_sigma=float(np.std(offsets, ddof=1)),
        noise_rms=noise,
        source_conductance=float(np.mean(copies["conductance"])),
        sum_slope=float(slope))


def seeds(parameters, seed):
    """DNL and INL before and after calibration, and the largest residue, of each model seed."""
    rng = np.random.default_rng(seed)
    untrimmed = np.full(MSBS, 8)
    results = {"dnl": [], "inl": [], "inl_before": [], "residue": []}
    for _ in range(SEEDS):
        sample = Sample.draw(parameters, rng)
        trims = sample.calibrate(rng)
        currents = sample.currents(trims)
        results["dnl"].append(np.max(np.abs(dnl(currents))))
        results["inl"].append(np.max(np.abs(endpoint_inl(currents)[0])))
        results["inl_before"].append(np.max(np.abs(endpoint_inl(sample.currents(untrimmed))[0])))
        results["residue"].append(np.max(np.abs(residues(sample, trims))))
    return {name: np.array(values) for name, values in results.items()}


def main(argv=None):
    vdd = float(environment("SIGNOFF_VDD"))
    vhh = float(environment("SIGNOFF_VHH"))
    seed = os.environ.get("SIGNOFF_SEED")

    # NOMINAL RUN
    # Without mismatch the copies are all equal, so no spread can be measured and the seeds are
    # not run. The run gives the small-signal figures instead.
    if not seed:
        small = dac_small_signal(vdd, vhh)
        report("supply_1mhz_pct_fs", small["coupling"][0] * RIPPLE / FULL_SCALE * 100)
        report("supply_10mhz_pct_fs", small["coupling"][1] * RIPPLE / FULL_SCALE * 100)
        report("output_noise_pa_rthz", small["noise"] * 1e12)
        print("# no mismatch in this run, so the spreads and dnl_yield_pct are not measured")
        return

    # BLOCKS
    copies = array_copies(vdd, ARRAY_COPIES)
    offsets = comparator_offsets(vdd, COMPARATOR_COPIES)
    noise, load = comparator_noise(vdd)
    staircase = dac_staircase(vdd, vhh)
    parameters = block_parameters(copies, offsets, noise, staircase)
    if parameters.offset_sigma <= 0 or parameters.sigma_msb <= 0:
        raise MeasureError("the copies show no spread, so this run has no mismatch")

    lsb = parameters.lsb
    report("lsb_ua", lsb * 1e6)
    for bit, weight in enumerate(parameters.trim_weights):
        report(f"trim{bit}_lsb", weight)
    report("reference_lsb", parameters.reference)
    report("sigma_msb_lsb", parameters.sigma_msb * 16)
    report("sigma_binary_sum_lsb", float(np.sqrt(np.sum((np.array(parameters.sigma_binary)
                                                          * np.array(parameters.binary_weights)) ** 2))))
    report("comparator_offset_mean_lsb", parameters.offset_mean / lsb)
    report("comparator_offset_sigma_lsb", parameters.offset_sigma / lsb)
    report("comparator_offset_sigma_mv", parameters.offset_sigma * load * 1e3)
    report("comparator_noise_lsb", noise / lsb)
    report("source_conductance_pct_v", parameters.source_conductance * 100)
    report("sum_slope_v_ma", parameters.sum_slope * 1e-3)

    # REFERENCE CENTRING
    centre, largest = centring_offset(parameters.offset_sigma / lsb)
    report("reference_offset_model_lsb", centre)
    report("reference_offset_drawn_lsb", parameters.reference - 16)
    report("common_residue_lsb", largest)

    # SEEDS
    results = seeds(parameters, int(seed))
    report("dnl_yield_pct", float(np.mean(results["dnl"] <= 0.5) * 100))
    report("dnl_worst_lsb", float(np.max(results["dnl"])))
    report("inl_p99_lsb", float(np.percentile(results["inl"], 99)))
    report("inl_before_p99_lsb", float(np.percentile(results["inl_before"], 99)))
    report("residue_lsb", float(np.max(results["residue"])))
    with open(f"{environment('SIGNOFF_DIR')}/seeds.txt", "w") as handle:
        handle.write("dnl_lsb inl_lsb inl_before_lsb residue_lsb\n")
        for row in zip(results["dnl"], results["inl"], results["inl_before"], results["residue"]):
            handle.write(" ".join(f"{value:.6f}" for value in row) + "\n")


if __name__ == "__main__":
    cli(main)
