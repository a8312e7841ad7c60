import argparse
import sys

from edeclk import model


def main(argv=None):
    parser = argparse.ArgumentParser(description="check that fits were made from the circuits and benches as they are")
    parser.add_argument("fits", nargs="+")
    args = parser.parse_args(argv)

    status = 0
    for name in args.fits:
        try:
            model.Fit.from_json(name)
        except model.ModelError as failure:
            print(failure, file=sys.stderr)
            status = 1
            continue
        print(f"{name}: current")
    return status


if __name__ == "__main__":
    sys.exit(main())
