"""Post script of the overload bench: recovery of out and x after two to eight times full scale."""

from common import fail_on_bad_run, load_transient, report, run_folder
from measure import MeasurementError, joined, largest_departure, recovery_time

START = 2e-6
CHARGES = ["1.2p", "2.4p", "4.8p"]
# most current that the reset pair removes from in
RESET_LIMIT = 1e-9

# Recovery is the time from the charge's start until the node is back within its band of its mean
# over the microsecond before the charge, and stays there to the end of the record, at least Q/1 nA on.
OUT_BAND = 1e-3
# x as in the start-up bench
X_BAND = 10e-3

# While x is held far below ref, the scaled pair's whole 10 nA imbalance runs in R0 and holds out
# up to about 1 mV off. Its size is printed, because it decides where out's figure falls.
DECAY_OVER = 20e-6


def charge_of(q):
    return 1e-12 * float(q.rstrip("p"))


def name_of(q):
    return q.rstrip("p").replace(".", "p") + "pc"


def record(folder, q, node):
    """time and node voltage, the first 30 us from the short transient and the rest from the long one"""
    early = load_transient(folder / f"overload_early_{q}")
    late = load_transient(folder / f"overload_{q}")
    if node not in early or node not in late:
        raise MeasurementError(f"{folder}: no {node} in the transients of {q}C")
    return joined((early["time"], early[node]), (late["time"], late[node]), name=f"{node} at {q}C")


def main():
    folder = run_folder()
    fail_on_bad_run(folder)
    for q in CHARGES:
        expected = charge_of(q) / RESET_LIMIT
        time, out = record(folder, q, "v(out)")
        x_time, x = record(folder, q, "v(xchannel.x)")
        report(f"recovery_us_{name_of(q)}", 1e6 * recovery_time(time, out, START, OUT_BAND, expected, f"out at {q}C"))
        report(f"charge_over_1na_us_{name_of(q)}", 1e6 * expected)
        report(f"x_recovery_us_{name_of(q)}", 1e6 * recovery_time(x_time, x, START, X_BAND, expected, f"x at {q}C"))
        report(f"pedestal_mv_{name_of(q)}", 1e3 * largest_departure(time, out, START, DECAY_OVER, f"out at {q}C"))


if __name__ == "__main__":
    main()
