#!/usr/bin/env python3
# Chain study figures
# usage: python3 benches/study/figures.py NAME CORNER LOG
import re
import sys

KINDS = ("pw", "nw", "dnw", "sub", "native")


def measure(text, key):
    match = re.search(r"^%s\s+=\s+(\S+)(?:\s+at=\s+(\S+))?" % key, text, re.M)
    if not match:
        return None, None
    try:
        value = float(match.group(1))
        at = float(match.group(2)) if match.group(2) else None
    except ValueError:
        return None, None
    return value, at


def main(name, corner, log):
    # Read the log
    try:
        with open(log, errors="replace") as handle:
            text = handle.read()
    except OSError:
        text = ""
    stop = re.search(r"Timestep too small[^\n]*|simulation\(s\) aborted", text)
    if not text or stop:
        print("%-4s %-7s stopped: %s" % (name, corner, stop.group(0) if stop else "no log " + log))
        return 1

    # Collect each kind's figures
    line = "%-4s %-7s" % (name, corner)
    missing = []
    peaks = {}
    for kind in KINDS:
        for window in ("enable", "steady"):
            value, at = measure(text, "%s_%s" % (kind, window))
            if value is None or (window == "enable" and at is None):
                missing.append("%s_%s" % (kind, window))
                line += "   nan"
                continue
            line += " %5.0f" % (value * 1000)
            if window == "enable":
                peaks[kind] = (value, at)
    vout = measure(text, "vout")[0]
    if vout is None:
        missing.append("vout")
    print(line + " " + ("%.6f" % vout if vout is not None else "nan"))

    # Name the worst kind at enable and when each kind peaked
    if len(peaks) == len(KINDS):
        worst = max(peaks, key=lambda kind: peaks[kind][0])
        times = " ".join("%s %.0f" % (kind, peaks[kind][1] * 1e9) for kind in peaks)
        print("%-4s %-7s enable peak %s %.0f mV at %.0f ns (%s)"
              % (name, corner, worst, peaks[worst][0] * 1000, peaks[worst][1] * 1e9, times))
    if missing:
        print("%s %s: no %s in %s" % (name, corner, ", ".join(missing), log), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print("usage: figures.py NAME CORNER LOG", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*sys.argv[1:]))
