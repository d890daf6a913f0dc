"""Fake ngspice for a cell with a true and a complement output"""

# The cell has one input A and the outputs Y = A and YN = !A, so every step of A moves both
# outputs. Each step draws a fixed internal charge from VPWR, Q_UP on a rising A and Q_DOWN on a
# falling one, plus C V of the loaded output when that output rises. Every waveform is piecewise
# linear and every corner is written, so the characteriser's trapezoidal integrals are exact.

import sys

DELAY = 30e-12
LEAKAGE = 1e-9
Q_UP = 20e-15
Q_DOWN = 12e-15
PIN_CAPACITANCE = 2e-15


def pwl_value(points, moment):
    if moment <= points[0][0]:
        return points[0][1]
    for (left, low), (right, high) in zip(points, points[1:]):
        if left <= moment <= right:
            return low if right == left else low + (high - low) * (moment - left) / (right - left)
    return points[-1][1]


def triangle(start, stop, charge):
    """Corners of a current pulse that carries the given charge."""
    peak = 2 * charge / (stop - start)
    return [(start, 0.0), ((start + stop) / 2, peak), (stop, 0.0)]


def main():
    lines = open(sys.argv[-1]).read().splitlines()
    vdd = next(float(line.split()[-1]) for line in lines if line.startswith("vvpwr "))
    source, loads, index = None, {}, 0
    for line in lines:
        words = line.split()
        if line.startswith("alter @va[pwl]"):
            values = [float(word) for word in line.split("[", 2)[2].split("]")[0].split()]
            source = list(zip(values[0::2], values[1::2]))
        elif line.startswith("alter c"):
            loads[words[1][1:]] = float(words[3])
        elif words[:1] == ["op"]:
            print(f"leakage {index} {LEAKAGE}")
        elif words[:1] == ["tran"]:
            stop = float(words[2])
        elif words[:1] == ["wrdata"]:
            write(words[1], words[2:], source, loads, vdd, stop)
        elif line.startswith('echo "point'):
            print(f"point {index} done")
            index += 1


def write(path, columns, source, loads, vdd, stop):
    loaded = max(loads, key=loads.get)

    # ramps of A, each with its internal charge and its pin charge
    supply, pin = [], []
    for (left, low), (right, high) in zip(source, source[1:]):
        if high == low:
            continue
        rising = high > low
        charge = Q_UP if rising else Q_DOWN
        if (loaded == "y") == rising:
            charge += loads[loaded] * vdd
        supply.append(triangle(left + DELAY, right + DELAY, charge))
        pin.append((1 if rising else -1, triangle(left, right, PIN_CAPACITANCE * vdd)))

    # every corner and the midpoints between them
    moments = {0.0, stop} | {moment for moment, _ in source if moment <= stop}
    moments |= {moment + DELAY for moment, _ in source if moment + DELAY <= stop}
    for shape in supply + [shape for _, shape in pin]:
        moments |= {moment for moment, _ in shape if moment <= stop}
    moments = sorted(moments)
    moments = sorted(set(moments) | {(left + right) / 2 for left, right in zip(moments, moments[1:])})

    def value(name, moment):
        if name == "v(a)":
            return pwl_value(source, moment)
        if name in ("v(y)", "v(yn)"):
            level = pwl_value(source, moment - DELAY)
            return level if name == "v(y)" else vdd - level
        if name == "i(va)":
            return -sum(sign * pwl_value(shape, moment) for sign, shape in pin)
        if name == "i(vvpwr)":
            return -LEAKAGE - sum(pwl_value(shape, moment) for shape in supply)
        if name == "i(vvpb)":
            return 0.0
        raise SystemExit(f"fake ngspice: no column {name}")

    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + columns) + "\n")
        for moment in moments:
            handle.write(" ".join(repr(number) for number in [moment] + [value(name, moment) for name in columns]))
            handle.write("\n")


main()
