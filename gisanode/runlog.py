"""Check a sign-off run's simulator log for an operating point from the transient fallback."""
import sys

from gisanode.cli import check_run_log
from gisanode.errors import MeasureError


def main():
    try:
        check_run_log()
    except MeasureError as error:
        print(f"gisanode.runlog: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
