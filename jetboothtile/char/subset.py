"""Run-time subset of the kit models"""

import os
import re

from .corners import CornerError, models

DEVICE_MODELS = "models_fet.spice"
GLOBAL_MODELS = "models_global.spice"
PARAMETER_PREFIX = "parameters_"


class SubsetError(RuntimeError):
    """A model subset that cannot be written."""


def logical_lines(text):
    """Lines of a SPICE file with each `+` continuation joined to the line it continues."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise SubsetError(f"cannot read {what} {path}: {error.strerror}")


def devices(netlists):
    """Device subcircuits that the X instances of the extracted netlists use, in lower case.

    A subcircuit that one of the netlists defines is no device, so a netlist of cells can come with
    the cells' own netlists.
    """
    if isinstance(netlists, (str, os.PathLike)):
        netlists = [netlists]
    found, everywhere = set(), set()
    for netlist in netlists:
        defined, used = set(), set()
        for number, line in enumerate(logical_lines(read_text(netlist, "netlist")), 1):
            # join "w = 1" into "w=1" so that a spaced parameter still ends the node list
            words = re.sub(r"\s*=\s*", "=", line).split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                if len(words) < 2:
                    raise SubsetError(f"{netlist}: subcircuit without a name in '{line}'")
                defined.add(words[1].lower())
            elif words[0][0] in "xX":
                nodes = words
                for index, word in enumerate(words):
                    if "=" in word:
                        nodes = words[:index]
                        break
                if len(nodes) < 2:
                    raise SubsetError(f"{netlist}: no subcircuit in instance '{line}'")
                used.add(nodes[-1].lower())
        netlist_devices = used - defined
        if not netlist_devices:
            raise SubsetError(f"{netlist}: no device instance")
        found |= netlist_devices
        everywhere |= defined
    found -= everywhere
    if not found:
        raise SubsetError("every subcircuit that the netlists use is defined among them, so no device")
    return found


def library_section(library, process):
    """Logical lines between `.lib PROCESS` and `.endl PROCESS` of the combined library."""
    section = None
    for line in logical_lines(read_text(library, "combined library")):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if section is None:
            if keyword == ".lib" and len(words) == 2 and words[1] == process:
                section = []
        elif keyword == ".endl":
            return section
        else:
            section.append(line)
    if section is None:
        raise SubsetError(f"{library} has no section '.lib {process}'")
    raise SubsetError(f"{library}: section '.lib {process}' has no .endl")


def subcircuit(text, device, source):
    """Text of one `.subckt DEVICE` ... `.ends` block, as the models file spells it."""
    start = re.search(rf"^[ \t]*\.subckt[ \t]+{re.escape(device)}[ \t\r\n]", text, re.IGNORECASE | re.MULTILINE)
    if not start:
        raise SubsetError(f"device {device} is not defined in {source}")
    end = re.compile(r"^[ \t]*\.ends\b[^\n]*$", re.IGNORECASE | re.MULTILINE).search(text, start.end())
    if not end:
        raise SubsetError(f"device {device} in {source} has no .ends")
    closing = end.group(0).split()
    if len(closing) > 1 and closing[1].lower() != device.lower():
        raise SubsetError(f"device {device} in {source} ends as {closing[1]}")
    return text[start.start():end.end()].strip("\n")


def write(process, devices, path, pdk_root=None):
    """Write a model file for one process that defines only the given devices; return path."""
    try:
        library = models(pdk_root)
    except CornerError as error:
        raise SubsetError(str(error)) from error
    folder = os.path.dirname(os.path.abspath(library))
    section = library_section(library, process)

    # sort the section's includes
    switches, parameters, global_models, device_models = [], [], None, None
    for line in section:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".param":
            switches.append(line)
        elif keyword == ".include" and len(words) == 2:
            included = os.path.normpath(os.path.join(folder, words[1].strip("\"'")))
            name = os.path.basename(included)
            if name.startswith(PARAMETER_PREFIX):
                parameters.append(included)
            elif name == GLOBAL_MODELS:
                global_models = included
            elif name == DEVICE_MODELS:
                device_models = included

    # The bipolar, diode, resistor and capacitor models and the discrete corner files are left
    # out, because the extracted cells use no kit device other than MOSFETs.
    if global_models is None or device_models is None:
        raise SubsetError(f"section '.lib {process}' of {library} includes no {GLOBAL_MODELS} or no {DEVICE_MODELS}")
    if not parameters:
        raise SubsetError(f"section '.lib {process}' of {library} includes no parameter file")
    for included in parameters + [global_models]:
        if not os.path.isfile(included):
            raise SubsetError(f"{included}, included by section '.lib {process}' of {library}, is missing")

    # cut the device blocks
    text = read_text(device_models, "kit models")
    blocks = [subcircuit(text, device, device_models) for device in sorted(devices)]
    if not blocks:
        raise SubsetError("no device to write")

    # write the subset
    lines = [f"* Generated by `jetboothtile char` from {library}, process {process}. "
             "Do not edit or commit this file.", ""]
    lines += switches + [""]
    lines += [f".include {included}" for included in parameters + [global_models]] + [""]
    for block in blocks:
        lines += [block, ""]
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return path
