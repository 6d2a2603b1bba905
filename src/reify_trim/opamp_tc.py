"""The opamp gain bench with the poly resistors' temperature coefficient, which sign-off's models drop.

Sign-off's combined models give res_xhigh_po its TC on a .model that ngspice ignores for a
behavioural resistor, so every row sees flat resistors. The kit's TC-aware card puts tc1 and
tc2 on the body and head instances instead. This command copies the corner's resistor models
into its run folder with the TC-aware card's instance TC added, and runs benches/opamp.sp on
them with sign-off's cells. With --res it also moves the corner's resistors and capacitors to
another res corner, for the crossings of transistor and passive corners.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from reify_trim import loop, opamp_check
from reify_trim.kit import sky130 as kit

FIGURES = ("gain_db", "out_v", "gate_v", "offset_mv", "idd_ua")
TC_FILE = "models_resistors_tc.spice"
RES_CORNERS = ("low", "high")


class TcError(Exception):
    pass


# the resistor card with its TC

def _tc_line(tc):
    return f"+ tc1={tc['tc1']:g} tc2={tc['tc2']:g}"


def card_with_tc(text):
    """The combined models' resistor file with tc1 and tc2 on the body and both heads of res_xhigh_po.

    The TC goes on a continuation line after each element's last line, as in the TC-aware card.
    An element that already names tc1 or tc2, or a card without exactly the one body and two
    heads, raises TcError, so a changed kit is never simulated half done."""
    wanted = {kit.RES_BODY_ELEMENT: kit.RES_TC, **{head: kit.RES_HEAD_TC for head in kit.RES_HEAD_ELEMENTS}}
    lines = text.split("\n")
    out, found, inside, seen_card, open_element = [], [], False, False, None

    def close():
        if open_element is not None:
            out.append(_tc_line(wanted[open_element]))

    for number, line in enumerate(lines, 1):
        words = line.split()
        if open_element is not None and not line.startswith("+"):
            close()
            open_element = None
        out.append(line)
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == kit.RES_MODEL:
            if seen_card:
                raise TcError(f"{kit.RES_MODEL} is defined twice in the resistor models")
            inside = seen_card = True
        elif inside and head == ".ends":
            inside = False
        elif inside and open_element is not None and re.search(r"(?i)\btc[12]\b", line):
            raise TcError(f"line {number}: {open_element} of {kit.RES_MODEL} already names a TC")
        elif inside and head in wanted:
            if re.search(r"(?i)\btc[12]\b", line):
                raise TcError(f"line {number}: {head} of {kit.RES_MODEL} already names a TC")
            found.append(head)
            open_element = head
    close()
    if not seen_card:
        raise TcError(f"the resistor models define no {kit.RES_MODEL}")
    if inside:
        raise TcError(f"{kit.RES_MODEL} has no .ends in the resistor models")
    if sorted(found) != sorted(wanted):
        raise TcError(f"{kit.RES_MODEL} holds the elements {', '.join(found) or 'none'}, not exactly "
                      f"{', '.join(wanted)}, so its TC cannot be placed")
    return "\n".join(out)


def _include(header, name):
    """(whole line, path) of the header's one .include of a file called name."""
    found = [(match.group(0), match.group(1)) for match in
             re.finditer(rf"""(?im)^\.include\s+['"]?(\S*/{re.escape(name)})['"]?\s*$""", header)]
    if len(found) != 1:
        raise TcError(f"the header includes {name} {len(found)} times, not once")
    return found[0]


def header_with_tc(header, folder):
    """The header with its resistor models replaced by a copy in folder that carries the TC."""
    line, path = _include(header, kit.RES_MODEL_FILE)
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TcError(f"cannot read the resistor models {path}: {error.strerror}") from None
    copy = Path(folder) / TC_FILE
    copy.write_text(f"* {path} with the TC-aware card's tc1 and tc2 on {kit.RES_MODEL}, "
                    f"written by reify_trim.opamp_tc\n" + card_with_tc(text))
    return header.replace(line, f".include {copy.resolve()}")


def header_at_res(header, res):
    """The header with its res and cap corner moved to res, which the kit moves together."""
    if res not in RES_CORNERS:
        raise TcError(f"res corner '{res}' is not one of {', '.join(RES_CORNERS)}")
    swaps = ((r"parameters_res_\w+?\.spice", f"parameters_res_{res}.spice", 1),
             (r"parameters_cap_\w+?\.spice", f"parameters_cap_{res}.spice", 1),
             (r"rescap/res_\w+?__cap_[a-z]+(__lin)?\.spice", None, 2))
    for pattern, replacement, count in swaps:
        found = re.findall(rf"(?im)^\.include\s+\S*{pattern}", header)
        if len(found) != count:
            raise TcError(f"the header has {len(found)} includes matching {pattern}, not {count}")

        def swap(match):
            if replacement is not None:
                return replacement
            return f"rescap/res_{res}__cap_{res}{match.group(1) or ''}.spice"

        header = re.sub(rf"(?i){pattern}", swap, header)
    return header


# the deck

def bench_body(deck_text):
    """The opamp bench's lines less its title and .end; it must load no models or cells itself."""
    lines = deck_text.split("\n")[1:]
    for line in lines:
        if re.match(r"(?i)\s*\.(inc\w*|lib)\b", line):
            raise TcError(f"the bench loads a file itself ('{line.strip()}'), where sign-off's header and cells belong")
    body = [line for line in lines if line.strip().lower() != ".end"]
    if not any(line.strip().lower() == ".control" for line in body):
        raise TcError("the bench has no .control section")
    return "\n".join(body)


def write_deck(path, title, header_path, netlist, body):
    path.write_text(f"* {title}\n.include \"{header_path}\"\n.include \"{netlist}\"\n{body}\n.end\n")
    return path


def run(header, netlist, deck_text, folder, res=None, flat=False):
    """Figures of the bench with the TC, and with flat also on the header's models as they come."""
    folder = Path(folder)
    body = bench_body(deck_text)
    if res is not None:
        header = header_at_res(header, res)
    cases = {"": header_with_tc(header, folder)}
    if flat:
        cases["flat"] = header
    figures = {}
    for case, text in cases.items():
        name = f"opamp_{case or 'tc'}"
        header_path = folder / f"{name}_header.spice"
        header_path.write_text(text)
        deck = write_deck(folder / f"{name}.sp", f"loop opamp gain, {'flat resistors' if case else 'resistor TC'}",
                          header_path.resolve(), netlist, body)
        try:
            text_out = loop.run_ngspice(deck, folder / f"{name}.log")
            found = loop.read_figures(text_out, FIGURES)
        except loop.LoopError as error:
            raise TcError(str(error)) from None
        problems = opamp_check.output_problems(text_out)
        if problems:
            raise TcError(f"{name}: {problems[0]}")
        suffix = f"_{case}" if case else ""
        for key, value in found.items():
            stem, unit = key.rsplit("_", 1)
            figures[f"{stem}{suffix}_{unit}"] = value
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m reify_trim.opamp_tc", description=__doc__.splitlines()[0])
    parser.add_argument("--deck", default="benches/opamp.sp", help="the opamp gain bench")
    parser.add_argument("--res", choices=RES_CORNERS, help="move the corner's resistors and capacitors to this corner")
    parser.add_argument("--flat", action="store_true", help="also run the models as they come, printing NAME_flat_UNIT")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    for name in ("netlist", "header", "dir"):
        if not getattr(args, name):
            print(f"opamp_tc: no --{name} and no SIGNOFF_{name.upper()}", file=sys.stderr)
            return 2
    try:
        try:
            header = Path(args.header).read_text()
            deck_text = Path(args.deck).read_text()
        except OSError as error:
            raise TcError(f"cannot read {error.filename}: {error.strerror}") from None
        figures = run(header, Path(args.netlist).resolve(), deck_text, args.dir, res=args.res, flat=args.flat)
    except TcError as error:
        print(f"opamp_tc: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
