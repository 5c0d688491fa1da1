#!/usr/bin/env python3
"""Writes doc/mismatch.md from the runs of make mismatch: CI's mismatch samples of the calibration
bench with the rf bench on the same draws.

python3 -m design.mismatch FOLDER COMPARATOR > doc/mismatch.md, where FOLDER and COMPARATOR are the
--out folders of the signoff sim runs of the calibration and rf benches (build/mismatch) and of the
comparator bench (build/mismatch_comparator); RECORD_COMMIT names the commit that the runs were made
from.
"""

import sys
from pathlib import Path

import numpy as np

from design.crossings import core_source
from design.runlog import RunError, commit, figures, printed

# The corners and sample count of rows cal_gain_error_mismatch, power_mismatch (tt),
# s11_mismatch and noise_figure_mismatch (ss_hot)
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SAMPLES = 8
LIMIT_DB = 1.0
NF_LIMIT_DB = 5.0

CALIBRATION = ["code", "gain_error_db", "power_mw", "settle_cycles"]
RF = ["code", "nf_max_db", "s11_max_db", "m1_density_error_pct", "m3_density_error_pct", "m3_density_ua_um"]
# The comparator bench's own mismatch samples at tt
COMPARATOR_SAMPLES = 24


def read(folder, bench, run, names):
    """The named figures of one run, each of which must be printed."""
    return printed(folder / bench / run, names)


def runs(folder, corner):
    """[(label, calibration figures, rf figures)] for the nominal run and each sample of a corner."""
    out = []
    for sample in range(SAMPLES + 1):
        run = corner if sample == 0 else f"{corner}_sample_{sample}"
        label = "nominal" if sample == 0 else str(sample)
        out.append((label, read(folder, "calibration", run, CALIBRATION), read(folder, "rf", run, RF)))
    return out


def corner_table(corner, rows):
    lines = [f"## {corner}", "",
             "| sample | code, calibration | code, rf search | gain error (dB) | power (mW) | settle (cycles) "
             "| NF (dB) | S11 (dB) | M1 against M3 (%) | M3 against replica (%) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for label, cal, rf in rows:
        miss = " (missed)" if abs(cal["gain_error_db"]) > LIMIT_DB else ""
        nf_miss = " (missed)" if rf["nf_max_db"] > NF_LIMIT_DB else ""
        lines.append(f"| {label} | {cal['code']:.0f} | {rf['code']:.0f} | {cal['gain_error_db']:+.3f}{miss} "
                     f"| {cal['power_mw']:.2f} | {cal['settle_cycles']:.0f} | {rf['nf_max_db']:.3f}{nf_miss} "
                     f"| {rf['s11_max_db']:.2f} | {rf['m1_density_error_pct']:+.2f} | {rf['m3_density_error_pct']:+.2f} |")
    samples = rows[1:]
    errors = np.array([cal["gain_error_db"] for _, cal, _ in samples])
    shift = np.array([cal["code"] - rf["code"] for _, cal, rf in samples])
    lines += ["", f"Over the {len(samples)} samples the gain error is {errors.mean():+.3f} dB on average with "
              f"{errors.std(ddof=1):.3f} dB sigma, from {errors.min():+.3f} to {errors.max():+.3f} dB; "
              f"{int(np.sum(np.abs(errors) > LIMIT_DB))} of {len(samples)} lie outside 1 dB. The calibration "
              f"bench's code equals the rf bench's static search in {int(np.sum(shift == 0))} of {len(samples)}."]
    return lines


def spreads(table, folder):
    """Sigma of each density over the samples of each corner, and the comparator's trip error."""
    lines = ["## Spreads", "",
             "Sigma over each corner's samples: M3's density at the rf bench's code (which the replica "
             "sets), as a share of its mean, and the rf bench's two density errors.", "",
             "| corner | M3's density at the searched code | M1 against M3 | M3 against replica |",
             "|---|---|---|---|"]
    for corner, rows in table.items():
        density = np.array([rf["m3_density_ua_um"] for _, _, rf in rows[1:]])
        m1 = np.array([rf["m1_density_error_pct"] for _, _, rf in rows[1:]])
        m3 = np.array([rf["m3_density_error_pct"] for _, _, rf in rows[1:]])
        lines.append(f"| {corner} | {100 * density.std(ddof=1) / density.mean():.2f} % | {m1.std(ddof=1):.2f} % "
                     f"| {m3.std(ddof=1):.2f} % |")
    trips = [figures(folder / "comparator" / f"tt_sample_{sample}").get("trip_error_lsb")
             for sample in range(1, COMPARATOR_SAMPLES + 1)]
    if any(trip is None for trip in trips):
        raise RunError(f"{folder / 'comparator'}: a sample printed no trip_error_lsb")
    trips = np.array(trips)
    lines += ["", f"The comparator bench's trip point against the replica balance (bench comparator, "
              f"{COMPARATOR_SAMPLES} mismatch samples at tt, seeds 1 to {COMPARATOR_SAMPLES}) spreads "
              f"{trips.std(ddof=1):.3f} LSB sigma about {trips.mean():+.3f} LSB, from {trips.min():+.3f} to "
              f"{trips.max():+.3f} LSB. Its hold and delay figures are not read here: with mismatch, the "
              "bench's fixed 2 mV and 5 mV inputs lie inside the offset of some samples."]
    return lines


def contributors(table):
    """Least squares of each sample's gain error, about its corner's mean, on the static search's code
    about its nominal, the code step between the two searches and the two density errors."""
    rows = []
    for corner, corner_rows in table.items():
        samples = corner_rows[1:]
        errors = np.array([cal["gain_error_db"] for _, cal, _ in samples])
        m1 = np.array([rf["m1_density_error_pct"] for _, _, rf in samples])
        m3 = np.array([rf["m3_density_error_pct"] for _, _, rf in samples])
        static = np.array([rf["code"] - corner_rows[0][2]["code"] for _, _, rf in samples])
        shift = np.array([cal["code"] - rf["code"] for _, cal, rf in samples])
        for values in (errors, static, shift, m1, m3):
            values -= values.mean()
        rows.append(np.column_stack([errors, static, shift, m1, m3]))
    data = np.vstack(rows)
    target, columns = data[:, 0], data[:, 1:]
    slopes, *_ = np.linalg.lstsq(columns, target, rcond=None)
    left = target - columns @ slopes
    names = ["code of the rf bench's static search less its nominal run's (the replica's and the copies' "
             "mismatch)", "code of the calibration bench less the static search's (StrongARM and transient "
             "search)", "M1's density against M3's (rf bench)", "M3's density against the replica's (rf bench)"]
    units = ["code", "code", "%", "%"]
    lines = ["## Contributors", "",
             f"A least-squares fit over all {len(data)} samples, each taken about its corner's mean, of the "
             "calibration bench's gain error on the code that the rf bench's static search (ideal comparison "
             "at an operating point) finds, on the step from it to the code of the transient search "
             "(StrongARM, heron_cal), and on the rf bench's two density errors of the same seed:", "",
             "| contributor | sigma | slope | share of the gain error's sigma |", "|---|---|---|---|"]
    for index, name in enumerate(names):
        sigma = columns[:, index].std(ddof=1)
        lines.append(f"| {name} | {sigma:.3g} {units[index]} | {slopes[index]:+.3g} dB a {units[index]} "
                     f"| {abs(slopes[index]) * sigma:.3f} dB |")
    lines.append(f"| left over | | | {left.std(ddof=1):.3f} dB |")
    lines += ["", f"The gain error's own sigma about the corner means is {target.std(ddof=1):.3f} dB. The "
              "density errors are read at the rf bench's code; the shares are those of a fit over "
              f"{len(data)} samples and overlap where the inputs correlate."]
    return lines


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    folder, comparator = Path(argv[1]) / "spec", Path(argv[2]) / "spec"
    try:
        made_at = commit()
        sources = {core_source(folder / bench / corner) for bench in ("calibration", "rf") for corner in CORNERS}
        if len(sources) != 1:
            raise RunError("the runs mix the extracted and the schematic heron_core")
        table = {corner: runs(folder, corner) for corner in CORNERS}
    except RunError as error:
        print(f"error: mismatch: {error}", file=sys.stderr)
        return 1
    core = "the extracted layout (Magic's extraction with its parallel fingers merged)" \
        if sources == {"extracted"} else "its schematic"
    out = ["# Mismatch of the calibration", "",
           f"Generated by `python3 -m design.mismatch` from `make mismatch` at commit {made_at}; do not edit by hand.",
           f"heron_core is {core}, as the runs' netlists show. The runs are CI's: the calibration bench "
           f"(heron_cal in d_cosim, the StrongARM, the whole circuit in transient) with {SAMPLES} mismatch "
           "samples at each corner of row cal_gain_error_mismatch, signoff's fixed seeds 1 to "
           f"{SAMPLES}, and the rf bench with the same seeds, which finds its code by a static search of "
           "the replica balance with an ideal comparison. Gain errors are against the stored typical gain "
           "(row cal_gain_error_mismatch, at most 1 dB either way); NF is row noise_figure_mismatch's figure "
           "(at most 5 dB), which CI judges at ss_hot only.", ""]
    for corner in CORNERS:
        out += corner_table(corner, table[corner]) + [""]
    try:
        out += spreads(table, comparator) + [""]
    except RunError as error:
        print(f"error: mismatch: {error}", file=sys.stderr)
        return 1
    out += contributors(table)
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
