#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from sizing import cell, column, common, footer, halved, mismatch, periphery, review, segment, storage  # noqa: E402
from sizing.common import CORNERS, ROLES, MeasurementError, write_cells  # noqa: E402

STUDIES = {"segment": segment.study_segment, "halved": halved.study_halved, "cell": cell.study_cell,
           "storage": storage.study_storage, "mismatch": mismatch.study_mismatch,
           "review": review.study_review, "column": column.study_column,
           "periphery": periphery.study_periphery, "footer": footer.study_footer}
CANDIDATES_ONLY = {"storage"}  # the chosen cell is run at every corner by cell


def parse_size(text):
    match = re.fullmatch(r"(\w+)=(\d+),(\d+)", text)
    if not match or match[1] not in ROLES:
        raise argparse.ArgumentTypeError(f"a size is ROLE=WIDTH,LENGTH in nm, not {text!r}")
    return match[1], (int(match[2]), int(match[3]))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("study", choices=[*STUDIES, "all", "ci"])
    parser.add_argument("--short", action="store_true",
                        help="chosen sizes only, figures in build/sizing/ci (ci is all studies so)")
    parser.add_argument("--corner", action="append", choices=list(CORNERS))
    parser.add_argument("--width", action="append", type=float)
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2, 3, 4])
    parser.add_argument("--size", action="append", type=parse_size, metavar="ROLE=W,L",
                        help="periphery size in nm in place of tincup.floorplan.SIZES")
    args = parser.parse_args(argv)
    args.short = args.short or args.study == "ci"
    if args.short and args.study == "storage":
        parser.error("storage has no short form, since every run of it is a candidate")
    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    if args.study == "all":
        studies = list(STUDIES)
    elif args.study == "ci":
        studies = [study for study in STUDIES if study not in CANDIDATES_ONLY]
    else:
        studies = [args.study]

    # The short form keeps its figures apart, so that they never stand in for those of the whole study.
    build = common.BUILD
    if args.short:
        common.BUILD = build / "ci"
    try:
        run_studies(studies, args)
    finally:
        common.BUILD = build


def run_studies(studies, args):
    try:
        write_cells()
    except MeasurementError as error:
        sys.exit(f"sizing: {error}")
    failed = []
    for study in studies:
        # Remove the old figures first, so a failed study leaves none behind.
        (common.BUILD / f"{study}.txt").unlink(missing_ok=True)
        try:
            STUDIES[study](args)
        except MeasurementError as error:
            print(f"sizing {study}: {error}", file=sys.stderr)
            failed.append(study)
    if failed:
        sys.exit(f"sizing failed in {', '.join(failed)}")


if __name__ == "__main__":
    main()
