#!/usr/bin/env python3
"""Interferer record from the runs of make interferer."""
import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.interferer import compression_limit  # noqa: E402
from measure.records import corner_settings, describe_corner, record_arguments, read_figures  # noqa: E402
from measure.table import MeasureError, read_text  # noqa: E402

FIGURES = ["out_mvpp", "gain_change_db", "stage1_low_mv", "stage1_high_mv", "rail_time_pct", "thd_db", "thd_clean_db"]
SPECIFICATION = "signoff/knitpga.limits.toml"
FULL_SCALE_MVPP = 400
LIMIT_DB = 1.0
RAIL_MARGIN_MV = 50
RESET_CODE = 3


RUN_NAME = re.compile(r"^(?P<corner>.+)_level_(?P<level>[0-9.]+)_trim_(?P<trim>[0-9.]+)$")


def collect(runs, corners):
    """Figures of every run by corner, trim code and wanted level, and the code that the trim bench picked."""
    found = {corner: {} for corner in corners}
    picked = {}
    for corner in corners:
        try:
            picked[corner] = int(read_text(runs / corner / "sweep" / "trim_code").strip())
        except ValueError as error:
            raise MeasureError(f"{runs / corner / 'sweep' / 'trim_code'} holds no trim code") from error
        bench = runs / corner / "sweep" / "spec" / "interferer"
        if not bench.is_dir():
            raise MeasureError(f"no interferer runs in {bench}")
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            match = RUN_NAME.match(folder.name)
            if not match or match["corner"] != corner:
                raise MeasureError(f"{folder} is no run of corner {corner} at a level and trim code")
            code = int(float(match["trim"]))
            try:
                figures = read_figures(folder / "post.log", FIGURES)
            except MeasureError as error:
                # kept as voided; write_record accepts it only past the 1 dB point
                print(f"record_interferer: voided: {error}")
                figures = None
            found[corner].setdefault(code, {})[float(match["level"])] = figures

    levels = sorted(found[corners[0]].get(RESET_CODE, {}))
    for corner in corners:
        wanted = sorted({RESET_CODE, picked[corner]})
        if sorted(found[corner]) != wanted:
            raise MeasureError(f"corner {corner} ran trim codes {sorted(found[corner])}, not {wanted}")
        for code in wanted:
            if sorted(found[corner][code]) != levels or not levels:
                raise MeasureError(f"corner {corner} at trim code {code} ran levels {sorted(found[corner][code])}, "
                                   f"not {levels}")
    if FULL_SCALE_MVPP not in levels:
        raise MeasureError(f"no run at {FULL_SCALE_MVPP} mVpp")
    return found, levels, picked


def case_limit(runs, levels, case):
    """Full scale of one case from its measured levels, refusing a voided run at or under the 1 dB point."""
    measured = [level for level in levels if runs[level] is not None]
    voided = [level for level in levels if runs[level] is None]
    limit = compression_limit(measured, [runs[level]["gain_change_db"] for level in measured], LIMIT_DB)
    if voided and (limit.beyond is None or voided[0] < limit.beyond):
        raise MeasureError(f"{case_name(*case)}: the run at {voided[0]:.0f} mVpp was voided, and no measured level "
                           f"under it reaches the {LIMIT_DB:g} dB limit")
    return limit


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + " --- |" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def full_scale_words(limit):
    if limit.within is None:
        return f"under {limit.beyond:.0f}", "below the sweep"
    if limit.beyond is None:
        return f"{limit.within:.0f} or more", "above the sweep"
    return f"{limit.within:.0f}", f"{limit.crossing:.0f}"


def rail_distance(run):
    return min(run["stage1_low_mv"], run["stage1_high_mv"])


def case_name(corner, code):
    return f"{corner}, trim {code}"


def clipping_sentences(runs, settings, cases):
    clipping = [case for case in cases if rail_distance(runs[case][FULL_SCALE_MVPP]) < RAIL_MARGIN_MV]
    sentences = []
    for corner, code in clipping:
        run = runs[(corner, code)][FULL_SCALE_MVPP]
        sentences.append(
            f"At {corner} ({describe_corner(settings[corner])}) and trim code {code} stage 1 clips at "
            f"{FULL_SCALE_MVPP} mVpp. Its output comes to {run['stage1_low_mv']:.1f} mV above vss and "
            f"{run['stage1_high_mv']:.1f} mV under vdd, "
            f"and it spends {run['rail_time_pct']:.1f} % of the time within {RAIL_MARGIN_MV} mV of a rail. "
            f"The wanted gain moves by {run['gain_change_db']:+.2f} dB, and the THD of the wanted tone is "
            f"{run['thd_db']:.1f} dB with the interferer against {run['thd_clean_db']:.1f} dB without it.")
    others = [case for case in cases if case not in clipping]
    if others:
        closest = min(rail_distance(runs[case][FULL_SCALE_MVPP]) for case in others)
        names = [case_name(*case) for case in others]
        names = ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]
        sentences.append(f"Stage 1 does not clip at {FULL_SCALE_MVPP} mVpp at {names}. "
                         f"There its output stays {closest:.0f} mV or more from either rail.")
    return sentences


def lowest_words(limits, cases):
    bounded = [case for case in cases if limits[case].beyond is not None]
    if not bounded:
        return "The gain change stays within the limit over the whole sweep at every corner and code."
    if any(limits[case].within is None for case in bounded):
        names = ", ".join(case_name(*case) for case in bounded if limits[case].within is None)
        return f"The gain change exceeds the limit already at the lowest level at {names}."
    lowest = min(limits[case].within for case in bounded)
    names = " and ".join(case_name(*case) for case in bounded if limits[case].within == lowest)
    return f"The lowest full scale is {lowest:.0f} mVpp, at {names}."


def step_words(levels):
    steps = {round(high - low, 6) for low, high in zip(levels, levels[1:])}
    if len(steps) == 1:
        return f"in steps of {steps.pop():g} mVpp"
    return "at the swept levels"


def write_record(found, levels, picked, settings, specified, corners, command, netlist):
    cases = [(corner, code) for corner in corners for code in sorted({RESET_CODE, picked[corner]})]
    runs = {(corner, code): found[corner][code] for corner, code in cases}
    for case in cases:
        if runs[case][FULL_SCALE_MVPP] is None:
            raise MeasureError(f"{case_name(*case)}: the run at {FULL_SCALE_MVPP} mVpp was voided")
    limits = {case: case_limit(runs[case], levels, case) for case in cases}
    valid = [(case, level) for case in cases for level in levels if runs[case][level] is not None]
    deviation = max(abs(runs[case][level]["out_mvpp"] / level - 1) for case, level in valid)
    extra = [name for name in corners if name not in specified]

    text = [
        "# knitpga with a 2 MHz interferer",
        "",
        f"This page was generated by `{command}` ({netlist}).",
        "",
        "The chain runs on transistors at the 18 dB code, driven from the 10 kohm source and loaded with 2 pF, "
        "with the leg and trim pins of the blocks driven directly. The source carries a 100 kHz wanted tone and a "
        "2 MHz interferer 17 dB larger. The wanted level at out is set from the measured 100 kHz gain, and without "
        f"the interferer every run came within {deviation * 100:.2f} % of it. The gain change compares the wanted "
        "tone at out with the same run without the interferer. Each run is measured over 120 to 160 us and voided "
        "if that window differs from the one before it by more than 0.05 dB or 5 mV.",
        "",
        f"Every corner runs at the reset trim code {RESET_CODE} and at the code that the trim bench picks there "
        "(`signoff sim records/records.toml trim`, the code whose upper corner is nearest 470 kHz).",
        "",
    ]
    if extra:
        named = " and ".join(f"{name} ({describe_corner(settings[name])})" for name in extra)
        text += [f"{named} {'is not a corner' if len(extra) == 1 else 'are not corners'} of the specification.", ""]

    text += ["## Full scale with the interferer", "",
             f"The full scale is the largest wanted level up to which the gain change stays within {LIMIT_DB:g} dB, "
             f"swept {step_words(levels)}. The 1 dB point is interpolated between the steps.", ""]
    rows = []
    for corner in corners:
        reset = full_scale_words(limits[(corner, RESET_CODE)])
        trimmed = full_scale_words(limits[(corner, picked[corner])])
        rows.append([corner, describe_corner(settings[corner]), *reset, str(picked[corner]), *trimmed])
    text += [table(["corner", "process, supply, temperature", f"full scale at code {RESET_CODE} (mVpp)",
                    f"1 dB point at code {RESET_CODE} (mVpp)", "trim bench code", "full scale there (mVpp)",
                    "1 dB point there (mVpp)"], rows), ""]
    text += [lowest_words(limits, cases), ""]

    text += [f"## Stage 1 at {FULL_SCALE_MVPP} mVpp", "",
             f"Stage 1 is counted as clipping where its output (s1_out) comes within {RAIL_MARGIN_MV} mV "
             "of a rail.", ""]
    rows = []
    for corner, code in cases:
        run = runs[(corner, code)][FULL_SCALE_MVPP]
        rows.append([corner, str(code), f"{run['stage1_low_mv']:.1f}", f"{run['stage1_high_mv']:.1f}",
                     f"{run['rail_time_pct']:.1f}", f"{run['gain_change_db']:+.3f}", f"{run['thd_db']:.1f}",
                     f"{run['thd_clean_db']:.1f}"])
    text += [table(["corner", "trim code", "lowest, above vss (mV)", "highest, under vdd (mV)",
                    f"time within {RAIL_MARGIN_MV} mV of a rail (%)", "gain change (dB)",
                    "THD with interferer (dB)", "THD without (dB)"], rows), ""]
    for sentence in clipping_sentences(runs, settings, cases):
        text += [sentence, ""]

    names = [case_name(*case) for case in cases]
    voided = [(case, level) for case in cases for level in levels if runs[case][level] is None]
    text += ["## Sweep", ""]
    if voided:
        where = ", ".join(f"{case_name(*case)} at {level:.0f} mVpp" for case, level in voided)
        text += [f"Runs voided by the settling check, each past its case's 1 dB point, read 'voided': {where}. "
                 "Deep in clipping the output does not settle to 0.05 dB within the run.", ""]
    text += ["Gain change of the wanted tone (dB):", ""]

    def cell(case, level, form):
        return "voided" if runs[case][level] is None else form(runs[case][level])

    text += [table(["level (mVpp)"] + names,
                   [[f"{level:.0f}"] + [cell(case, level, lambda run: f"{run['gain_change_db']:+.3f}")
                                        for case in cases] for level in levels]), ""]
    caption = "Lowest voltage of stage 1 above vss, and highest under vdd (mV)"
    if any(runs[case][level]["stage1_high_mv"] < 0 for case, level in valid):
        caption += ". A negative figure under vdd means that the output rose above vdd."
    else:
        caption += ":"
    text += [caption, ""]
    text += [table(["level (mVpp)"] + names,
                   [[f"{level:.0f}"] + [cell(case, level, lambda run: f"{run['stage1_low_mv']:.0f} / "
                                                                      f"{run['stage1_high_mv']:.0f}")
                                        for case in cases] for level in levels]), ""]
    return "\n".join(text), limits, cases, runs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the folder of the corners' runs, such as build/interferer, with CORNER/sweep in it")
    parser.add_argument("output")
    args, corners, netlist = record_arguments(parser)

    try:
        settings = corner_settings(args.config, wanted=corners)
        specified = corner_settings(SPECIFICATION)
        found, levels, picked = collect(pathlib.Path(args.runs), corners)
        text, limits, cases, runs = write_record(found, levels, picked, settings, specified, corners, args.command,
                                                 netlist)
    except MeasureError as error:
        sys.exit(f"record_interferer: {error}")

    for case in cases:
        run = runs[case][FULL_SCALE_MVPP]
        level, crossing = full_scale_words(limits[case])
        print(f"record_interferer: {case_name(*case)}: full scale {level} mVpp (1 dB at {crossing}), at "
              f"{FULL_SCALE_MVPP} mVpp stage 1 {run['stage1_low_mv']:.1f} mV over vss and "
              f"{run['stage1_high_mv']:.1f} mV under vdd, gain change {run['gain_change_db']:+.3f} dB")
    pathlib.Path(args.output).write_text(text)
    print(f"record_interferer: wrote {args.output}")


if __name__ == "__main__":
    main()
