"""The command benches of autssp, as signoff runs them: `python3 -m autssp.bench NAME`.

Each bench NAME lives in autssp/bench_NAME.py with a function main(corner) that runs its
simulations in the corner's folder and prints its figures as `name = value`. Any failure
of a simulation or of a reading exits non-zero, so signoff counts the bench as failed.
"""
import importlib
import resource
import sys

from autssp.sim import Corner, SimError, write_spiceinit

BENCHES = ("osc", "div", "pump", "loop", "loop_logic", "model", "det", "startup", "dcc")


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m autssp.bench {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    corner = None
    try:
        corner = Corner()
        print(corner.describe(), flush=True)
        write_spiceinit(corner.dir, corner.pdk_root)
        importlib.import_module(f"autssp.bench_{argv[0]}").main(corner)
    except (SimError, ValueError) as e:
        where = f" at corner {corner.name}" if corner is not None else ""
        print(f"bench {argv[0]} failed{where}: {e}", file=sys.stderr)
        return 1
    finally:
        print(f"bench {argv[0]}: {cpu_minutes():.1f} CPU-minutes (user + sys, with its "
              "simulations)", flush=True)
    return 0


def cpu_minutes():
    """CPU time of this process and of every simulation it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
