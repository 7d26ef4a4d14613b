"""Command line: python3 -m gmcmeas filter [RUN_FOLDER]  (default: $SIGNOFF_DIR)."""
import sys

from . import filter as filter_post


def main() -> int:
    if len(sys.argv) < 2 or sys.argv[1] != "filter":
        print("usage: python3 -m gmcmeas filter [RUN_FOLDER]", file=sys.stderr)
        return 2
    return filter_post.main(sys.argv[2:])


if __name__ == "__main__":
    sys.exit(main())
