# ==============================================================================
# merge_fingers.py  Parallel fingers of the extracted array as one device
# ==============================================================================
"""Writes the extracted cs_array with its parallel fingers merged.

Magic gives every finger of the drawn array its own device line, about 1500
of them, which makes each whole-DAC transient about three times slower than
on the schematic. Fingers that share all four nets, model and length are one
device with nf fingers to the kit's PSP model, so they are written as one
instance with the total width, ng and the summed junction areas and
perimeters. Devices whose four terminals sit on one net carry no current and
couple no two nets, so they are left out. Every capacitor is kept as it is.
"""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+)([fpnum]?)$")


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


# ------------------------------------------------------------------ reading
def read_devices(lines):
    """Header, MOS devices as dicts and the other lines, in order."""
    header, devices, others = [], [], []
    for number, line in enumerate(lines, 1):
        if line.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not expected")
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 5 and "=" not in fields[5]:
            parameters = {}
            for field in fields[6:]:
                if "=" not in field:
                    raise NetlistError(f"line {number}: stray field {field}")
                key, text = field.split("=", 1)
                parameters[key.lower()] = text
            for key in ("w", "l", "ad", "as", "pd", "ps"):
                if key not in parameters:
                    raise NetlistError(f"line {number}: device without {key}")
            if parameters.get("ng", "1") != "1" or parameters.get("m", "1") != "1":
                raise NetlistError(f"line {number}: device already has ng or m")
            devices.append({"nets": fields[1:5], "model": fields[5], "parameters": parameters})
        elif not devices and not others:
            header.append(line)
        else:
            others.append(line)
    return header, devices, others


# ------------------------------------------------------------------ merging
def oriented(device):
    """Drain and source in name order, with their areas and perimeters."""
    drain, gate, source, bulk = device["nets"]
    p = device["parameters"]
    ends = [(drain, value(p["ad"]), value(p["pd"])), (source, value(p["as"]), value(p["ps"]))]
    if source < drain:
        ends.reverse()
    return ends, gate, bulk


def merge(devices):
    groups = OrderedDict()
    for device in devices:
        if len(set(device["nets"])) == 1:
            continue
        ends, gate, bulk = oriented(device)
        p = device["parameters"]
        key = (ends[0][0], gate, ends[1][0], bulk, device["model"], p["w"], p["l"], p.get("pre_layout", "1"))
        group = groups.setdefault(key, {"w": 0.0, "ng": 0, "ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0})
        group["w"] += value(p["w"])
        group["ng"] += 1
        group["ad"] += ends[0][1]
        group["pd"] += ends[0][2]
        group["as"] += ends[1][1]
        group["ps"] += ends[1][2]
    return groups


def device_lines(groups):
    lines = []
    for index, (key, group) in enumerate(groups.items()):
        drain, gate, source, bulk, model, _, length, pre_layout = key
        lines.append(
            f"Xm{index} {drain} {gate} {source} {bulk} {model} "
            f"w={group['w']:.6g} l={length} ng={group['ng']} "
            f"ad={group['ad']:.6g} pd={group['pd']:.6g} as={group['as']:.6g} ps={group['ps']:.6g} "
            f"pre_layout={pre_layout}")
    return lines


# ------------------------------------------------------------------ command
def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist.")
    parser.add_argument("source", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args(argv)

    if not arguments.source.is_file():
        sys.exit(f"merge_fingers: {arguments.source}: no extracted netlist")
    lines = arguments.source.read_text().splitlines()
    try:
        header, devices, others = read_devices(lines)
        groups = merge(devices)
    except NetlistError as error:
        sys.exit(f"merge_fingers: {arguments.source}: {error}")
    if not groups:
        sys.exit(f"merge_fingers: {arguments.source}: no devices")

    note = [f"* Generated by layout/merge_fingers.py from {arguments.source.name}: "
            f"{len(devices)} fingers as {len(groups)} devices."]
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text("\n".join(header[:1] + note + header[1:] + device_lines(groups) + others) + "\n")
    print(f"fingers = {len(devices)}")
    print(f"devices = {len(groups)}")


if __name__ == "__main__":
    main()
