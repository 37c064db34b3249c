"""python3 -m trim next --order A|B RECORD [--codes OUT] [--target-slope PPM]
       python3 -m trim die  --order A|B [--record OUT.csv] [--top FILE] [--target-slope PPM]

next: the production step. Prints the next reading to take
  (`read insertion=3 temp_c=25 vdd=1.8 tc=19 mag=40`) or, once the record is
  complete, the codes (`tc_code = 19`, `mag_code = 41`, `tc_clamped = 0`) and
  writes OUT if given. die: trims the simulated die of the current signoff run
  ($SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_VBG, $SIGNOFF_RBG, work folder
  $SIGNOFF_DIR), prints the codes and the record's lines after `# `, and
  writes the record. Any error: `error: ...` on stderr, exit 2, nothing
  written.
--target-slope PPM: the 25..85 C slope (ppm/C) that the TC choice aims at,
  default 0 (the specification's procedure: the zero of the slope). A record
  replays to the same codes only with the same target.
"""

import argparse
import sys
from pathlib import Path

from .die import DieError, SimulatedDie
from .procedure import Codes, RecordError, check_target, next_step, trim_die
from .record import HEADER, format_row, read_record, write_codes, write_record


def _target(text):
    """--target-slope's value: a finite number of ppm/C."""
    try:
        return check_target(text)
    except ValueError as e:
        raise argparse.ArgumentTypeError(str(e)) from None


def _next(args):
    rows = read_record(args.record)
    step = next_step(rows, args.order, args.target_slope)
    if not isinstance(step, Codes):
        print(step.text())
        return
    if args.codes:
        write_codes(args.codes, rows[0].die, step)
    print("\n".join(step.lines()))


def _die(args):
    die = SimulatedDie.from_env(args.top)
    codes, rows = trim_die(die, args.order, target_ppm=args.target_slope)
    record = args.record or die.workdir / "trim_record.csv"
    write_record(record, rows)
    print("\n".join(codes.lines()))
    print("# " + ",".join(HEADER))
    for row in rows:
        print("# " + format_row(row))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim", description="scout-iref production trim")
    sub = parser.add_subparsers(dest="command", required=True)
    step = sub.add_parser("next", help="the next reading, or the codes")
    step.add_argument("--order", choices=("A", "B"), required=True)
    step.add_argument("record", type=Path)
    step.add_argument("--codes", type=Path, help="codes file, written only at the end")
    step.add_argument("--target-slope", type=_target, default=0.0, metavar="PPM",
                      help="25..85 C slope the TC choice aims at, ppm/C (default 0)")
    die = sub.add_parser("die", help="trim the simulated die of this signoff run")
    die.add_argument("--order", choices=("A", "B"), required=True)
    die.add_argument("--record", type=Path)
    die.add_argument("--top", type=Path, help="the macro's top (default spice/iref.spice)")
    die.add_argument("--target-slope", type=_target, default=0.0, metavar="PPM",
                     help="25..85 C slope the TC choice aims at, ppm/C (default 0)")
    args = parser.parse_args(argv)
    try:
        (_next if args.command == "next" else _die)(args)
    except (RecordError, DieError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    except OSError as e:
        print(f"error: {e.filename}: {e.strerror}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
