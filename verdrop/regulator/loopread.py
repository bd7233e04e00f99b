# Loop figures of a probe's response file

import cmath
import math
import os
import sys
from pathlib import Path

RESPONSE = "response.txt"
FALSE_POINT = "false_point.txt"


class ResponseError(Exception):
    """A response file that cannot give the loop figures."""


def read_response(text):
    """Frequencies and complex loop gain from ngspice 'wrdata' of one complex vector."""
    freq, gain = [], []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3:
            raise ResponseError(f"line {number} has {len(words)} columns, not 3: {line.strip()!r}")
        try:
            f, real, imag = (float(word) for word in words)
        except ValueError as error:
            raise ResponseError(f"line {number} is not three numbers: {line.strip()!r}") from error
        if not all(math.isfinite(value) for value in (f, real, imag)):
            raise ResponseError(f"line {number} holds a value that is not finite")
        if real == 0 and imag == 0:
            raise ResponseError(f"line {number}: the loop gain is zero at {f:g} Hz")
        freq.append(f)
        gain.append(complex(real, imag))
    if len(freq) < 2:
        raise ResponseError(f"{len(freq)} points, at least 2 are needed")
    if freq[0] <= 0 or any(b <= a for a, b in zip(freq, freq[1:])):
        raise ResponseError("frequencies must be positive and rising")
    return freq, gain


def unwrapped_phase(gain):
    """Phase in degrees, the first point within +-180, each step taken as the shorter turn."""
    phase = [math.degrees(cmath.phase(gain[0]))]
    for a, b in zip(gain, gain[1:]):
        phase.append(phase[-1] + math.degrees(cmath.phase(b / a)))
    return phase


def fold(angle):
    """An angle in degrees folded into -180 to 180."""
    return angle - 360.0 * math.floor((angle + 180.0) / 360.0)


def figures(freq, gain):
    """dc gain, the last falling 0 dB crossing and every -180 degree crossing of the phase.

    gain is the return ratio, positive at dc for negative feedback. Values are interpolated on
    log frequency between the two points that bracket each crossing.
    """
    db = [20.0 * math.log10(abs(value)) for value in gain]
    phase = unwrapped_phase(gain)
    logf = [math.log10(f) for f in freq]
    result = {"dc_gain_db": db[0], "points": len(freq)}

    # A point exactly on 0 dB or on -180 degrees is skipped, and its neighbours are compared, so
    # that a touch of either line counts alike from both sides.
    ugf_log = math.inf
    last = None
    for k in range(len(freq)):
        if db[k] == 0:
            continue
        if last is not None and db[last] > 0 > db[k]:
            share = db[last] / (db[last] - db[k])
            ugf_log = logf[last] + share * (logf[k] - logf[last])
            crossing_phase = phase[last] + share * (phase[k] - phase[last])
        last = k
    if math.isfinite(ugf_log):
        result["ugf_hz"] = 10.0 ** ugf_log
        result["pm_deg"] = fold(180.0 + crossing_phase)

    # phase through -180 degrees modulo 360, where the loop gain is real and negative
    crossings = []
    last = None
    for k in range(len(freq)):
        if (phase[k] + 180.0) % 360.0 == 0:
            continue
        if last is not None:
            turn_a = math.floor((phase[last] + 180.0) / 360.0)
            turn_b = math.floor((phase[k] + 180.0) / 360.0)
            if turn_a != turn_b:
                edge = 360.0 * max(turn_a, turn_b) - 180.0
                share = (edge - phase[last]) / (phase[k] - phase[last])
                crossings.append((logf[last] + share * (logf[k] - logf[last]),
                                  db[last] + share * (db[k] - db[last])))
        last = k
    result["crossings_180"] = len(crossings)
    result["conditional"] = sum(1 for at, level in crossings if level > 0 and at < ugf_log)
    if crossings:
        at, level = min(crossings, key=lambda crossing: abs(crossing[1]))
        result["gm_db"] = abs(level)
        result["gm_hz"] = 10.0 ** at
    return result


def report(folder):
    """Printed lines of one probe run; none where the op was not the regulating point."""
    folder = Path(folder)
    if (folder / FALSE_POINT).is_file():
        return []
    path = folder / RESPONSE
    if not path.is_file():
        raise ResponseError(f"{path} was not written")
    found = figures(*read_response(path.read_text()))
    return [f"{name} = {value:.6g}" for name, value in found.items()]


def main(argv):
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loopread: no run folder (SIGNOFF_DIR or an argument)", file=sys.stderr)
        return 2
    try:
        lines = report(folder)
    except (OSError, ResponseError) as error:
        print(f"loopread: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines) if lines else "loopread: false op, no loop figures")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
