"""Merges the parallel fingers of an extracted netlist into one instance a device and drops its
shorted dummies."""

import argparse
import os
import re
import sys

MOS_MODEL = re.compile(r"^sky130_fd_pr__\w*fet\w*$", re.IGNORECASE)
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?$", re.IGNORECASE)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SUMMED = ("w", "ad", "as", "pd", "ps")
KNOWN = set(SUMMED) | {"l", "nf"}


class NetlistError(Exception):
    pass


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(text)
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def spice(value):
    return format(value, ".12g")


def logical_lines(lines, path):
    groups = []
    for index, line in enumerate(lines):
        if line.startswith("+"):
            if not groups or not groups[-1]["text"] or groups[-1]["text"][0] == "*":
                raise NetlistError(f"{path}:{index + 1}: continuation line with no element line before it")
            groups[-1]["raw"].append(line)
            groups[-1]["text"] += " " + line[1:].strip()
        else:
            groups.append({"line": index + 1, "raw": [line], "text": line.strip()})
    return groups


def is_mos(words):
    if words[0][0] in "mM":
        return True
    return words[0][0] in "xX" and any(MOS_MODEL.match(word) for word in words[1:])


def parse_mos(words, where):
    model_index = next((i for i, word in enumerate(words) if MOS_MODEL.match(word)), None)
    if model_index != 5:
        raise NetlistError(f"{where}: a MOS line needs four nets and a kit model: {' '.join(words)}")
    device = {"name": words[0], "nets": words[1:5], "model": words[5], "order": [], "values": {}}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        key = key.lower()
        if not equals or not value:
            raise NetlistError(f"{where}: unread word {word!r} in {words[0]}")
        if key not in KNOWN:
            raise NetlistError(f"{where}: parameter {key} of {words[0]} is not merged here")
        if key in device["values"]:
            raise NetlistError(f"{where}: parameter {key} given twice in {words[0]}")
        try:
            device["values"][key] = number(value)
        except ValueError:
            raise NetlistError(f"{where}: value {value!r} of {key} in {words[0]} is no number") from None
        device["order"].append((key, value))
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in device["values"]:
            raise NetlistError(f"{where}: {words[0]} has no {key}")
    device["values"].setdefault("nf", 1.0)
    return device


def merged_line(fingers):
    first = fingers[0]
    drain = first["nets"][0].lower()
    totals = dict.fromkeys(SUMMED + ("nf",), 0.0)
    for finger in fingers:
        values = dict(finger["values"])

        # a finger with drain and source swapped brings its drain junction to the source
        if finger["nets"][0].lower() != drain:
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        for key in totals:
            totals[key] += values[key]

    words = [first["name"], *first["nets"], first["model"]]
    for key, text in first["order"]:
        words.append(f"{key}={spice(totals[key]) if key in totals else text}")
    if all(key != "nf" for key, _ in first["order"]):
        words.append(f"nf={spice(totals['nf'])}")
    return " ".join(words) + "\n"


def check_perimeters(fingers, path):
    # BSIM4 (permod 1) takes each instance's perimeter less nf times the finger width and
    # clamps it at zero, so a finger whose perimeter is under its width would add a negative
    # sidewall to the merged device that it does not have on its own.
    for finger in fingers:
        for key in ("pd", "ps"):
            if finger["values"][key] < finger["values"]["w"]:
                raise NetlistError(
                    f"{path}:{finger['line']}: {finger['name']} has {key} under its width, "
                    "so merging it would change its junction sidewall")


def merge(lines, path="netlist"):
    groups = logical_lines(lines, path)
    devices = {}
    scope = 0
    count = {"mos": 0, "dummies": 0}

    for group in groups:
        words = group["text"].split()
        if not words or words[0][0] == "*":
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" or keyword == ".ends":
            scope += 1
            continue
        if not is_mos(words):
            continue

        device = parse_mos(words, f"{path}:{group['line']}")
        device["line"] = group["line"]
        group["device"] = device
        count["mos"] += 1
        nets = [net.lower() for net in device["nets"]]
        if len(set(nets)) == 1:
            group["drop"] = True
            count["dummies"] += 1
            continue
        length = float(format(device["values"]["l"], ".9g"))
        key = (scope, device["model"].lower(), nets[1], nets[3], tuple(sorted((nets[0], nets[2]))), length)
        devices.setdefault(key, []).append(group)

    for members in devices.values():
        for group in members[1:]:
            group["drop"] = True
        if len(members) > 1:
            fingers = [group["device"] for group in members]
            check_perimeters(fingers, path)
            members[0]["merged"] = merged_line(fingers)

    output = []
    for group in groups:
        if group.get("drop"):
            continue
        if "merged" in group:
            output.append(group["merged"])
        else:
            output.extend(group["raw"])
    summary = {"mos_in": count["mos"], "dummies": count["dummies"], "mos_out": len(devices)}
    return output, summary


def main():
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("extracted")
    parser.add_argument("merged")
    arguments = parser.parse_args()

    # never leave an older merged netlist behind a failure
    if os.path.exists(arguments.merged):
        os.remove(arguments.merged)

    try:
        with open(arguments.extracted) as text:
            lines = text.readlines()
        output, summary = merge(lines, arguments.extracted)
    except (OSError, NetlistError) as error:
        sys.exit(f"merge_fingers: {error}")
    if summary["mos_in"] == 0:
        sys.exit(f"merge_fingers: {arguments.extracted} holds no MOS instance")

    folder = os.path.dirname(arguments.merged)
    if folder:
        os.makedirs(folder, exist_ok=True)
    partial = arguments.merged + ".partial"
    with open(partial, "w") as text:
        text.writelines(output)
    os.replace(partial, arguments.merged)
    print(f"{arguments.merged}: {summary['mos_in']} MOS instances merged into {summary['mos_out']}, "
          f"{summary['dummies']} shorted dummies dropped")


if __name__ == "__main__":
    main()
