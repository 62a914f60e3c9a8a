"""Settle time of the real-number model against the settle bench's, corner by corner.

Reads the command logs of one model bench run and one settle bench run (10 us ramp) at each corner
named on the command line, under the records folder."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from measure import model  # noqa: E402


def main():
    folder = pathlib.Path(sys.argv[1])
    corners = sys.argv[2:]
    if not corners:
        raise model.ModelError("no corner named")
    print("corner  model_settle_us  settle_bench_us  difference_us")
    for corner in corners:
        model_log = folder / f"model_{corner}" / "spec" / "model" / corner / "command.log"
        settle_log = folder / f"settle_{corner}" / "spec" / "settle" / f"{corner}_ramp_10u" / "command.log"
        model_us = model.logged_value(model_log, "model_settle_us")
        settle_us = model.logged_value(settle_log, "settle_us", worst=True)
        print(f"{corner:7s} {model_us:16.2f} {settle_us:16.2f} {model_us - settle_us:14.2f}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, OSError) as error:
        print(f"model settle comparison failed: {error}", file=sys.stderr)
        sys.exit(1)
