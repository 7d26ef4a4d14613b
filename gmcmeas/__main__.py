# -------------------------------------------------------------------
# __main__.py  command line of the measurement package
# -------------------------------------------------------------------
# python3 -m gmcmeas filter [RUN_FOLDER] | model [--sweep FOLDER] | vi_loop
import sys

from . import filter as filter_post
from . import model as model_bench
from . import vi_loop as vi_loop_bench


def main() -> int:
    if len(sys.argv) >= 2 and sys.argv[1] == "filter":
        return filter_post.main(sys.argv[2:])
    if len(sys.argv) >= 2 and sys.argv[1] == "model":
        return model_bench.main(sys.argv[2:])
    if len(sys.argv) >= 2 and sys.argv[1] == "vi_loop":
        return vi_loop_bench.main(sys.argv[2:])
    print("usage: python3 -m gmcmeas filter [RUN_FOLDER] | model [--sweep FOLDER] | vi_loop", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
