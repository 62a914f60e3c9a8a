"""Spur bench: trim at 27 C, refresh steady state by shooting, then the refresh spur at 0.4 and 1.0 V."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from benches import settle as settle_bench  # noqa: E402
from measure import ngspice, settle, trim  # noqa: E402


def main():
    env = ngspice.corner()
    code, trimmed = settle_bench.search(env)
    print(f"code = {code}")
    print(f"trimmed_27c_ua = {trimmed * 1e6:.4f}")
    pgate, hold = settle_bench.steady_hold(env, code)
    print(f"hold_offset_mv = {(hold - pgate) * 1e3:.4f}")
    settle_bench.refresh_spurs(env, code, hold, pgate)
    print(f"cpu_seconds = {ngspice.cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, settle.SettleError, trim.TrimError, ValueError, OSError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
