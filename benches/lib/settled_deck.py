"""Copy the deck that ngspice is running, without its control section, for a later pass of the same run.

Usage: settled_deck.py OUTPUT [--state FILE | --hold FILE] [--control FILE] [NAME=VALUE ...]. The
voltages that `wrnodev` wrote to FILE become .nodeset lines (--state) or .ic lines (--hold) for the
nodes inside xdut only, because guesses on the bench's own nodes sent Newton to a dead state. The
.ic lines hold every channel node at its value through the operating point of a transient without
uic, so the run starts from that state with consistent device charges. The NAME=VALUE pairs become
.param lines at the end, which override the deck's own. A --control file holds a .control block that is copied in before
.end, so that the copy can run as an ngspice process of its own.
"""

import argparse
import os
import re
import sys


def running_deck():
    """Path of the deck given to the nearest ngspice process above this one."""
    pid = os.getppid()
    while pid > 1:
        with open(f"/proc/{pid}/cmdline", "rb") as file:
            arguments = [word.decode() for word in file.read().split(b"\0") if word]
        if arguments and os.path.basename(arguments[0]) == "ngspice":
            return os.path.join(os.readlink(f"/proc/{pid}/cwd"), arguments[-1])
        with open(f"/proc/{pid}/stat") as file:
            pid = int(file.read().rsplit(")", 1)[1].split()[1])
    raise SystemExit("settled_deck: no ngspice process above this one")


def circuit_lines(path):
    """The deck's lines without its control blocks and its .end line."""
    lines, inside = [], False
    for line in open(path).read().splitlines():
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside and word != ".end":
            lines.append(line)
    if inside:
        raise SystemExit(f"settled_deck: {path} has an unclosed .control block")
    return lines


def state_lines(path, instance="xdut", card=".nodeset"):
    """The .ic lines of a wrnodev file for the nodes inside instance, as card lines."""
    lines = [
        re.sub(r"^\.ic\b", card, line)
        for line in open(path).read().splitlines()
        if line.lower().startswith(f".ic v({instance}.")
    ]
    if not lines:
        raise SystemExit(f"settled_deck: {path} holds no node voltages")
    return lines


def control_lines(path):
    """The lines of a file that holds exactly one .control block and nothing else but comments."""
    lines = [line for line in open(path).read().splitlines() if line.strip() and not line.lstrip().startswith("*")]
    words = [line.strip().lower() for line in lines]
    if not words or words[0] != ".control" or words[-1] != ".endc" or words.count(".endc") != 1:
        raise SystemExit(f"settled_deck: {path} is not one .control block")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    states = parser.add_mutually_exclusive_group()
    states.add_argument("--state")
    states.add_argument("--hold")
    parser.add_argument("--control")
    parser.add_argument("parameters", nargs="*")
    arguments = parser.parse_intermixed_args(argv)
    lines = circuit_lines(running_deck())
    if arguments.state:
        lines += ["* SETTLED STATE"] + state_lines(arguments.state)
    if arguments.hold:
        lines += ["* HELD STATE"] + state_lines(arguments.hold, card=".ic")
    for pair in arguments.parameters:
        name, _, value = pair.partition("=")
        if not name or not value:
            raise SystemExit(f"settled_deck: {pair} is not NAME=VALUE")
        lines.append(f".param {name}={value}")
    if arguments.control:
        lines += control_lines(arguments.control)
    with open(arguments.output, "w") as file:
        file.write("\n".join(lines + [".end", ""]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
