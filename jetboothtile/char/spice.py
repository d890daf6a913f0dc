"""ngspice sessions of the characteriser"""

import os
import re
import shutil
import subprocess
import threading
from dataclasses import dataclass

from .measure import MeasurementError

SUPPLIES = {"VGND": 0.0, "VNB": 0.0}
POWERED = ("VPWR", "VPB")

# input ramps start here, after the operating point
START = 50e-12

# a session that runs longer than this many seconds for each point has hung
SECONDS_PER_POINT = 60

# A tight truncation tolerance, not a short largest step, resolves a fast output edge. The
# characterisation study found no looser setting that keeps every table entry within 1% of this one.
RELTOL = 1e-4
TRTOL = 0.1

# share of the hold that a step's largest internal time step may take
STEP_SHARE = 0.1


def options(reltol=RELTOL, trtol=TRTOL):
    """Simulator options of every session at the given tolerances."""
    for name, value in (("reltol", reltol), ("trtol", trtol)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 10:
            raise ValueError(f"{name} {value!r} is not a tolerance between 0 and 10")
    return f"method=gear reltol={value_text(reltol)} trtol={value_text(trtol)} klu"


def value_text(value):
    return f"{value:g}"


OPTIONS = options()


class SimulationError(RuntimeError):
    """An ngspice session that failed or left a point without its output."""


@dataclass(frozen=True)
class Step:
    """One ramp of the pin from its side state, with the output loaded, held until the output settles.

    rising names the input's direction. hold comes from the screen's settling time for this state and
    edge, and the largest internal time step is a share of it unless largest gives one in seconds. Each
    of partners ramps with the pin, from its value in the side state to the complement as the pin rises,
    and back as the pin falls.
    """

    pin: str
    output: str
    state: tuple
    slew: float
    load: float
    rising: bool
    hold: float
    partners: tuple = ()
    largest: float = None

    @property
    def key(self):
        return (self.pin, self.output, self.state, self.slew, self.load, self.rising)

    @property
    def ramp(self):
        return self.slew / 0.6

    @property
    def stop(self):
        return START + self.ramp + self.hold

    @property
    def longest(self):
        return STEP_SHARE * self.hold if self.largest is None else self.largest


@dataclass(frozen=True)
class Leakage:
    """One operating point of the whole cell at one input state."""

    state: tuple


def subckt_ports(netlist, cell):
    """Port order of the cell's subcircuit in an extracted netlist."""
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise SimulationError(f"cannot read {netlist}: {error.strerror}; run `signoff extract` first")
    text = re.sub(r"\n\+", " ", text)
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise SimulationError(f"{netlist} defines no subcircuit {cell}")


def number(value):
    return f"{value:.9g}"


def pwl(points):
    return "[ " + " ".join(f"{number(time)} {number(level)}" for time, level in points) + " ]"


def write_deck(path, cell, corner, models, netlist, ports, inputs, outputs, jobs, settings=OPTIONS):
    vdd = corner.vdd
    stray = [port for port in ports if port not in SUPPLIES and port not in POWERED
             and port not in inputs and port not in outputs]
    if stray:
        raise SimulationError(f"{cell}: netlist port {', '.join(stray)} is no supply, input or output")
    lines = [
        f"* {cell} at {corner.name}, {len(jobs)} points",
        f".include {models}",
        ".option seed=1",
        f".temp {number(corner.temperature)}",
        f".include {netlist}",
        "xdut " + " ".join(port.lower() for port in ports) + f" {cell}",
    ]
    for port in ports:
        if port in SUPPLIES:
            lines.append(f"v{port.lower()} {port.lower()} 0 {number(SUPPLIES[port])}")
        elif port in POWERED:
            lines.append(f"v{port.lower()} {port.lower()} 0 {number(vdd)}")
    for pin in inputs:
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)")
    for output in outputs:
        lines.append(f"c{output.lower()} {output.lower()} 0 1e-18")
    lines.append(f".option {settings}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    saved = [f"v({pin.lower()})" for pin in inputs] + [f"v({output.lower()})" for output in outputs]
    saved += [f"i(v{pin.lower()})" for pin in inputs] + [f"i(v{port.lower()})" for port in POWERED]
    lines.append("save " + " ".join(saved))

    for index, job in enumerate(jobs):
        state = dict(job.state)
        if isinstance(job, Step):
            # ramp each partner with the pin, in its own direction
            directions = {job.pin: job.rising}
            for partner in job.partners:
                if partner == job.pin or partner not in state:
                    raise SimulationError(f"{cell}: partner {partner} of {job.pin} is not in its side state")
                directions[partner] = job.rising == (state[partner] == 0)
            for pin in inputs:
                if pin in directions:
                    low, high = (0.0, vdd) if directions[pin] else (vdd, 0.0)
                    points = [(0, low), (START, low), (START + job.ramp, high), (job.stop, high)]
                else:
                    level = vdd * state[pin]
                    points = [(0, level), (job.stop, level)]
                lines.append(f"alter @v{pin.lower()}[pwl] = {pwl(points)}")
            for output in outputs:
                load = job.load if output == job.output else 1e-18
                lines.append(f"alter c{output.lower()} = {number(load)}")
            lines.append(f"tran {number(job.longest)} {number(job.stop)} 0 {number(job.longest)}")
            columns = [f"v({job.pin.lower()})", f"v({job.output.lower()})", f"i(v{job.pin.lower()})"]
            columns += [f"i(v{port.lower()})" for port in POWERED]
            lines.append(f"wrdata point{index:04d}.txt " + " ".join(columns))
        else:
            for pin in inputs:
                level = vdd * state[pin]
                lines.append(f"alter @v{pin.lower()}[pwl] = {pwl([(0, level), (1, level)])}")
            lines.append("op")
            lines.append("let leak_current = -(" + " + ".join(f"i(v{port.lower()})" for port in POWERED) + ")")
            lines.append(f'echo "leakage {index} $&leak_current"')
        lines.append("destroy all")
        lines.append(f'echo "point {index} done"')
    lines += ["quit", ".endc", ".end", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def run_session(folder, deck, points):
    """Run one deck in its folder with one thread; return the leakage lines of its log by point."""
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise SimulationError("ngspice is not on PATH")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log_path = os.path.join(folder, "ngspice.log")
    limit = SECONDS_PER_POINT * max(points, 1)
    done, leakage = set(), {}
    with open(log_path, "w") as log:
        process = subprocess.Popen([ngspice, "-b", os.path.basename(deck)], cwd=folder, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

        # stop a session that hangs, even one that prints nothing
        timer = threading.Timer(limit, process.kill)
        timer.start()
        try:
            for line in process.stdout:
                log.write(line)
                words = line.split()
                if len(words) == 3 and words[0] == "point" and words[2] == "done":
                    done.add(words[1])
                elif words[:1] == ["leakage"]:
                    try:
                        if len(words) != 3:
                            raise ValueError
                        leakage[int(words[1])] = float(words[2])
                    except ValueError:
                        raise SimulationError(f"{log_path}: garbled line '{line.strip()}'")
            status = process.wait()
        finally:
            timed_out = not timer.is_alive() and process.returncode is not None and process.returncode < 0
            timer.cancel()
            if process.poll() is None:
                process.kill()
                process.wait()
    if timed_out:
        raise SimulationError(f"{deck}: timed out after {limit:g} s")
    if status != 0:
        raise SimulationError(f"{deck}: ngspice exited with {status}; see {log_path}")
    missing = [index for index in range(points) if str(index) not in done]
    if missing or len(done) != points:
        raise SimulationError(f"{deck}: {points - len(missing)} of {points} points finished; see {log_path}")
    with open(log_path) as handle:
        for line in handle:
            if re.search(r"\berror\b", line, re.IGNORECASE):
                raise SimulationError(f"{deck}: ngspice reported '{line.strip()}'")
    return leakage


def data_path(folder, index):
    path = os.path.join(folder, f"point{index:04d}.txt")
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    return path
