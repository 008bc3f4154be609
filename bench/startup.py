"""Post script of the startup bench: latest settling of out, x and in."""

from common import check_trigger, load_transient, report, run_folder
from measure import settle_time

TOLERANCES = {"out": ("v(out)", 1e-3), "x": ("v(xchannel.x)", 10e-3), "in": ("v(in)", 10e-3)}


def main():
    folder = run_folder()
    wave = load_transient(folder / "startup.raw")
    times = {}
    for node, (vector, tolerance) in TOLERANCES.items():
        times[node] = settle_time(wave["time"], wave[vector], tolerance, name=node)
        report(f"settle_{node}_ms", 1e3 * times[node])
    report("settle_ms", 1e3 * max(times.values()))
    report("in_final_v", float(wave["v(in)"][-1]))
    check_trigger([wave])


if __name__ == "__main__":
    main()
