# ============================================================================
# __main__.py  Command line of the tester procedure
# ============================================================================
import argparse
import sys

from .procedure import (CODE_MAX, CODE_MIN, ROOM_C, TYPICAL, TesterError, Typical, choose_code,
                        estimate, read_insertion)

EXIT_PASS = 0
EXIT_FAIL = 1
EXIT_ERROR = 2
EXIT_RANGE = 3


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tester",
        description="Estimates a die's box TC from pad readings at two tester temperatures, "
                    "read at trim code 0, and chooses its trim code.",
        epilog="Exit status: 0 every limit passes, 1 a limit fails, 2 error and no verdict, "
               f"3 the best trim code lies beyond {CODE_MIN} to {CODE_MAX}.")
    parser.add_argument("readings", nargs="+", help="readings file of one insertion, two in all")
    parser.add_argument("--typical", default=str(TYPICAL),
                        help="typical die data (default: the generated tester/typical.csv)")
    args = parser.parse_args(argv)

    try:
        if len(args.readings) != 2:
            raise TesterError(f"two readings files are needed, {len(args.readings)} given")
        typical = Typical.load(args.typical)
        insertions = [read_insertion(path) for path in args.readings]
        result = estimate(*insertions, typical)
        trim = choose_code(result, typical)
    except TesterError as error:
        print(f"Error: {error}", file=sys.stderr)
        print("no estimate, no verdict", file=sys.stderr)
        return EXIT_ERROR

    for insertion in result.insertions:
        print(f"insertion  {insertion.source}")
        print(f"  die temperature  {insertion.temp_c:9.2f} C  (vbe - ve2 = {insertion.ptat*1e3:.4f} mV)")
        print(f"  vref - vss       {insertion.level:9.6f} V")
    print(f"vref estimate      {result.vref_min:.6f} to {result.vref_max:.6f} V, "
          f"{result.temps[0]:g} to {result.temps[-1]:g} C")
    print(f"tc estimate        {result.tc_ppm:.2f} ppm/C (box method)")
    passed = True
    for limit, met in result.verdicts():
        print(f"limit {limit:4g} ppm/C   {'PASS' if met else 'FAIL'}")
        passed = passed and met

    # Trimmed die, predicted from the same estimate
    note = "" if trim.in_range else "  (nearest code, the best lies out of range)"
    print(f"trim code          {trim.code:+d}{note}")
    print(f"trimmed tc         {trim.tc_ppm:.2f} ppm/C (box method, predicted)")
    print(f"trimmed vref       {trim.vref_room:.6f} V at {ROOM_C:g} C (predicted, "
          f"step {trim.step_room*1e3:.4f} mV a code)")
    for limit, met in trim.verdicts():
        print(f"trimmed limit {limit:4g} ppm/C   {'PASS' if met else 'FAIL'}")
        passed = passed and met
    if not trim.in_range:
        side = "above" if trim.beyond > 0 else "below"
        print(f"trim range         FAIL, the best code lies {side} {CODE_MIN} to {CODE_MAX}: "
              f"the predicted TC still falls past code {trim.code:+d}")
        return EXIT_RANGE
    return EXIT_PASS if passed else EXIT_FAIL


if __name__ == "__main__":
    sys.exit(main())
