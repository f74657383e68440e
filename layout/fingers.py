"""Merge the fingers of each transistor in Magic's extracted netlist into one device with nf."""

import argparse
import re
import sys
from pathlib import Path

TRANSISTORS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def parse_device(line):
    """(name, nodes, model, parameters) of an instance line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    models = [index for index, word in enumerate(words) if "=" not in word and index > 0 and word.startswith("sky130_")]
    if not models:
        raise NetlistError(f"no kit model on the instance line: {line.strip()}")
    index = models[0]
    parameters = {}
    for word in words[index + 1:]:
        if "=" not in word:
            raise NetlistError(f"a word after the model is not a parameter: {line.strip()}")
        key, value = word.split("=", 1)
        try:
            parameters[key.lower()] = float(value)
        except ValueError as error:
            raise NetlistError(f"parameter {key} is not a number: {line.strip()}") from error
    return words[0], words[1:index], words[index], parameters


def finger_key(nodes, model, parameters):
    """Fingers merge when gate, body, length and finger width agree and the channel joins the same two nets."""
    drain, gate, source, body = nodes
    return model, gate, body, frozenset((drain, source)), parameters["l"], parameters["w"]


def merge(text):
    """The netlist with each transistor's parallel fingers as one device; other lines unchanged."""
    if not re.search(r"(?im)^\.subckt\s", text) or not re.search(r"(?im)^\.ends\b", text):
        raise NetlistError("the netlist holds no complete subcircuit")
    if re.search(r"(?m)^\+", text):
        raise NetlistError("continuation lines are not read")
    groups, lines = {}, []
    for line in text.split("\n"):
        device = parse_device(line)
        if device is None or device[2] not in TRANSISTORS:
            lines.append(line)
            continue
        name, nodes, model, parameters = device
        if len(nodes) != 4 or "l" not in parameters or "w" not in parameters:
            raise NetlistError(f"a transistor without four nodes, w and l: {line.strip()}")
        if parameters.get("nf", 1) != 1:
            raise NetlistError(f"{name} already has fingers")
        key = finger_key(nodes, model, parameters)
        if key not in groups:
            groups[key] = []
            lines.append(key)
        groups[key].append((name, nodes, parameters))
    out = []
    for line in lines:
        if isinstance(line, str):
            out.append(line)
            continue
        fingers = groups[line]
        name, nodes, first = fingers[0]
        total = {key: sum(parameters.get(key, 0.0) for _, _, parameters in fingers) for key in SUMMED}
        words = [name] + nodes + [line[0]]
        words += [f"{key}={total[key]:.6g}" for key in ("ad", "pd", "as", "ps") if key in first]
        words += [f"w={total['w']:.6g}", f"l={first['l']:.6g}", f"nf={len(fingers)}"]
        out.append(" ".join(words))
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    arguments = parser.parse_args()
    try:
        text = merge(arguments.extracted.read_text())
    except (OSError, NetlistError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        return 1
    arguments.merged.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
