"""BSEL NEG line bench"""

import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .cells import bsel
from .char import corners
from .drive import CORNERS, DriveError, batch, bench_arguments, bench_setup, read_measures
from .row import LOAD_FF, SLEW_NS
from .row import netlist as row_netlist
from .row.bench import ramp_ns

COMMAND = "python -m jetboothtile.neg"

# the row's ten select cells on one NEG line, each PP loaded and each select ramped as on the row bench
CELLS = 10
# a two-finger inverter of BENC's select buffer sizes drives the line
DRIVER_N = (2, 0.62)
DRIVER_P = (2, 0.96)

# X and X2 swap at 1 ns and swap back at 4 ns
SWAP_NS = (1.0, 4.0)
STOP_NS = 7.0
SECONDS = 300

# limits of the specification for the driven line against the ideal one
DELAY_SHARE = 0.05
BUMP_SHARE = 0.10

SOURCES = ("ideal", "driven")
LEVELS = (0, 1)
MEASURES = ["first", "second", "neg_high", "neg_low"]


class NegError(DriveError):
    """A run of the NEG line bench that gave no usable figure."""


# deck

def deck(models, netlist, corner, source, level):
    """One run: ten BSELs swap X and X2 together with NEG held at level, from an ideal source or the driver."""
    vdd = corner.vdd
    ohms, femtofarads = row_netlist.segment()
    order = [port for port, _ in bsel.PORTS]
    lines = [f"* NEG line bench, {source} NEG at {level}, {corner.name}", f".lib {models} {corner.process}", ".option seed=1",
             f".include {netlist}", f".temp {corner.temperature:g}", "vvpwr vpwr 0 " + f"{vdd:g}",
             f"va a 0 {vdd:g}", "vam am 0 0", f"vz z 0 {vdd:g}", "vzn zn 0 0"]
    first, second = (value * 1e-9 for value in SWAP_NS)
    ramp_s = ramp_ns() * 1e-9
    lines.append(f"vx x 0 pwl(0 {vdd:g} {first:g} {vdd:g} {first + ramp_s:g} 0 {second:g} 0 {second + ramp_s:g} {vdd:g})")
    lines.append(f"vx2 x2 0 pwl(0 0 {first:g} 0 {first + ramp_s:g} {vdd:g} {second:g} {vdd:g} {second + ramp_s:g} 0)")
    if source == "ideal":
        lines.append(f"vneg neg_{CELLS} 0 {level * vdd:g}")
        nodes = [f"neg_{CELLS}"] * CELLS
    else:
        lines.append(f"vdrive drive 0 {(1 - level) * vdd:g}")
        count, width = DRIVER_N
        lines += [f"xdn{index} neg_0 drive 0 0 sky130_fd_pr__nfet_01v8_lvt w={width:g} l=0.15" for index in range(count)]
        count, width = DRIVER_P
        lines += [f"xdp{index} neg_0 drive vpwr vpwr sky130_fd_pr__pfet_01v8 w={width:g} l=0.15" for index in range(count)]
        for index in range(1, CELLS + 1):
            lines.append(f"rneg{index} neg_{index - 1} neg_{index} {ohms:.6g}")
            lines.append(f"cneg{index}a neg_{index - 1} 0 {femtofarads / 2:.6g}f")
            lines.append(f"cneg{index}b neg_{index} 0 {femtofarads / 2:.6g}f")
        nodes = [f"neg_{index}" for index in range(1, CELLS + 1)]
    for index, node in enumerate(nodes):
        nets = {"A": "a", "AM": "am", "X": "x", "X2": "x2", "Z": "z", "ZN": "zn", "NEG": node, "PP": f"pp{index}",
                "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
        lines.append(f"xcell{index} " + " ".join(nets[port] for port in order) + " BSEL")
        lines.append(f"cload{index} pp{index} 0 {LOAD_FF:g}f")
    far, half = f"pp{CELLS - 1}", vdd / 2
    lines += [".option reltol=1e-4", ".control", "set num_threads=1",
              f"tran 10p {STOP_NS * 1e-9:g}",
              f"meas tran first trig v(x2) val={half:g} cross=1 targ v({far}) val={half:g} cross=1",
              f"meas tran second trig v(x2) val={half:g} cross=2 targ v({far}) val={half:g} cross=2",
              f"meas tran neg_high max v({nodes[-1]})", f"meas tran neg_low min v({nodes[-1]})",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# measures

def parse(text, where):
    """The four measures of one run, in seconds and volts."""
    found = read_measures(text, where, MEASURES, NegError)
    for name in ("first", "second"):
        if not math.isfinite(found[name]) or not 0 < found[name] < (SWAP_NS[1] - SWAP_NS[0]) * 1e-9:
            raise NegError(f"{where}: {name} delay {found[name]:g} s lies outside its select state")
    return found


def figures(runs, vdd):
    """Worst delay of each source, the driven one's excess, and the bump on the driven line, over both levels."""
    worst = {source: max(max(runs[source, level]["first"], runs[source, level]["second"]) for level in LEVELS)
             for source in SOURCES}
    bump = max(max(runs["driven", level]["neg_high"] - level * vdd, level * vdd - runs["driven", level]["neg_low"])
               for level in LEVELS)
    return {"ideal_ps": round(worst["ideal"] * 1e12, 2), "driven_ps": round(worst["driven"] * 1e12, 2),
            "excess": round(worst["driven"] / worst["ideal"] - 1, 4), "bump_mv": round(bump * 1e3, 1),
            "bump_share": round(bump / vdd, 4)}


def judge(result):
    """Faults of one corner's figures against the specification's limits."""
    faults = []
    if result["excess"] > DELAY_SHARE:
        faults.append(f"driven NEG delays PP by {100 * result['excess']:.1f}% over the ideal source, "
                      f"past {100 * DELAY_SHARE:g}%")
    if result["bump_share"] >= BUMP_SHARE:
        faults.append(f"NEG bumps by {result['bump_mv']:g} mV, {100 * result['bump_share']:.1f}% of the supply, "
                      f"not under {100 * BUMP_SHARE:g}%")
    return faults


# runs

def run(corner, netlist, folder, models, source, level, program=None, timeout=SECONDS):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"neg_{source}_{level}.sp"
    path.write_text(deck(models, Path(netlist).resolve(), corner, source, level))
    text, log_path = batch(folder, path, corner.name, program, timeout, NegError)
    return parse(text, log_path)


def main(argv=None):
    args = bench_arguments(COMMAND, "Ten BSELs switching on one NEG line, driven or ideal.", argv)
    try:
        chosen, models = bench_setup(args)
        results, faults = {}, []

        # every run in its own ngspice process, one thread each
        start = time.monotonic()
        keys = [(corner, source, level) for corner in chosen for source in SOURCES for level in LEVELS]
        print(f"{len(keys)} runs of {CELLS} cells at {', '.join(corner.name for corner in chosen)}", flush=True)
        with ThreadPoolExecutor(max_workers=min(len(keys), os.cpu_count() or 1)) as pool:
            futures = {key: pool.submit(run, key[0], args.netlist, args.out.parent / args.out.stem / key[0].name, models,
                                        key[1], key[2]) for key in keys}
            done = {key: future.result() for key, future in futures.items()}
        for corner in chosen:
            runs = {(source, level): done[corner, source, level] for source in SOURCES for level in LEVELS}
            results[corner.name] = figures(runs, corner.vdd)
            faults += [f"{corner.name}: {fault}" for fault in judge(results[corner.name])]
            result = results[corner.name]
            print(f"{corner.name}: worst PP delay {result['ideal_ps']:.1f} ps ideal, {result['driven_ps']:.1f} ps driven "
                  f"({100 * result['excess']:+.1f}%), NEG bump {result['bump_mv']:.1f} mV", flush=True)
        print(f"{len(keys)} runs in {time.monotonic() - start:.0f} s", flush=True)
    except (DriveError, corners.CornerError) as error:
        print(f"neg: {error}", file=sys.stderr)
        return 1

    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(json.dumps({"netlist": str(args.netlist), "cells": CELLS, "corners": results,
                                    "faults": faults}, indent=2) + "\n")
    print(f"wrote {args.out}", flush=True)
    for fault in faults:
        print(f"neg: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
