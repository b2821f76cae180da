import sys

from padweave.sizing import bias, driver, headroom, unit


def main():
    try:
        unit.report()
        print()
        driver.report()
        print()
        bias.report()
        print()
        headroom.report()
    except (ValueError, RuntimeError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
