import sys

from padweave.sizing import unit


def main():
    try:
        unit.report()
    except ValueError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
