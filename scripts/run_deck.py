"""Run a bench deck by hand at one corner: add the kit's models, temperature and supply."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

PROCESSES = ("tt", "ss", "ff", "sf", "fs")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("folder", help="run folder; the deck's records land here")
    parser.add_argument("--process", default="tt", choices=PROCESSES)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--set", action="append", default=[], metavar="LINE=TEXT",
                        help="replace a control line that starts with LINE by LINE=TEXT, e.g. 'let fixed=74'")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="a .param after the deck's own, which it overrides")
    options = parser.parse_args()

    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("run_deck: PDK_ROOT is not set")
    deck = pathlib.Path(options.deck).resolve()
    lines = deck.read_text().split("\n")

    # absolute includes, so the deck runs from any folder
    body = []
    for line in lines[1:]:
        # a block bench's own corner gives way to the one asked for
        if re.match(r"\.(lib|temp)\b", line, re.I):
            continue
        match = re.match(r"(\.include\s+)(\S+)", line, re.I)
        if match:
            path = match[2].replace("$PDK_ROOT", pdk)
            if not os.path.isabs(path):
                path = str((deck.parent / path).resolve())
            line = f"{match[1]}{path}"
        for change in options.set:
            start, _, text = change.partition("=")
            if line.strip().startswith(start.strip()):
                line = f"{start.strip()} = {text.strip()}"
        body.append(line)

    header = [lines[0], f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {options.process}",
              f".temp {options.temp:g}"]
    # the corner's supply in place of the deck's default
    text, count = re.subn(r"(?m)^(\.param\s+vdd\s*=\s*)\S+", rf"\g<1>{options.vdd:g}", "\n".join(header + body))
    if count != 1:
        sys.exit(f"run_deck: {deck} must hold one '.param vdd=' line")
    params = "".join(f".param {item}\n" for item in options.param)
    text, count = re.subn(r"(?m)^\.end\s*$", lambda match: params + ".end", text)
    if count != 1:
        sys.exit(f"run_deck: {deck} must end with one '.end' line")
    folder = pathlib.Path(options.folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck.name).write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text()
    for line in output.split("\n"):
        if re.match(r"^\w+ = \S", line):
            print(line)
    if done.returncode or re.search(r"(?m)^(Error|Fatal)|aborted", output):
        sys.exit(f"run_deck: ngspice failed, see {folder / 'run.log'}")


if __name__ == "__main__":
    main()
