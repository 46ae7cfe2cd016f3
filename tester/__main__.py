# ============================================================================
# __main__.py  Command line of the tester procedure
# ============================================================================
import argparse
import sys

from .procedure import TYPICAL, TesterError, Typical, estimate, read_insertion

EXIT_PASS = 0
EXIT_FAIL = 1
EXIT_ERROR = 2


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tester",
        description="Estimates a die's box TC from pad readings at two tester temperatures.",
        epilog="Exit status: 0 both limits pass, 1 a limit fails, 2 error and no verdict.")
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
    return EXIT_PASS if passed else EXIT_FAIL


if __name__ == "__main__":
    sys.exit(main())
