# ==============================================================================
# power.py    Supply power of each block of the channel
# ==============================================================================
"""Split the channel's supply power by block at one corner.

The top cell is rewritten so that every instance draws its VDD pin from a
supply of its own, all at the same voltage, and the typical bench's
conditions are run on that copy.  The mean current of each supply over the
bench's window gives each block's power.  The tank's DC current reaches the
cascodes and the cross-coupled pair through the centre tap of its inductor,
so that share is booked to the tank.
"""

import argparse
import pathlib
import sys

from quad import floor, review

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "katydid_quad.spice"
OUT = ROOT / "build" / "power"

# Instance prefix to the block it is booked to
BLOCKS = {
    "XRX": "receiver",
    "XGM": "gm_driver",
    "XTK": "tank_core",
    "XLT": "tank_core",
    "XDIV": "divider",
    "XPB": "pulse_buffer",
    "XBI": "bias",
    "XBF": "bias_far",
}

WINDOW = "from=5n to=13.333n"


class PowerError(Exception):
    pass


# ------------------------------------------------------------------------------
# Top cell with a supply a block
# ------------------------------------------------------------------------------

def split_top(text):
    """The top cell with each instance's VDD pin on a port of its own.

    Returns the new subcircuit text and the instance names in order.  An
    instance that does not reach VDD keeps its pins.  A line that continues
    on the next, or a top cell without exactly one .subckt and .ends,
    fails rather than leaving a supply on the shared net.
    """
    lines = text.splitlines()
    heads = [number for number, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [number for number, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise PowerError("the top cell must hold exactly one .subckt and one .ends")
    head = lines[heads[0]].split()
    if "VDD" not in head:
        raise PowerError("the top cell has no VDD port")

    instances = []
    body = []
    for line in lines[heads[0] + 1:ends[0]]:
        if line.lstrip().startswith("+"):
            raise PowerError(f"continued line in the top cell: {line.strip()}")
        code, semicolon, comment = line.partition(";")
        words = code.split()
        if words and words[0][0].upper() == "X" and "VDD" in words[1:-1]:
            name = words[0]
            if block_of(name) is None:
                raise PowerError(f"instance {name} is booked to no block")
            words = [f"VDD_{name}" if word == "VDD" else word for word in words]
            instances.append(name)
            line = " ".join(words) + (f"   ;{comment}" if semicolon else "")
        body.append(line)
    if not instances:
        raise PowerError("no instance of the top cell reaches VDD")

    ports = head[2:] + [f"VDD_{name}" for name in instances]
    subckt = [f".subckt katydid_quad_split {' '.join(ports)}"] + body + [".ends katydid_quad_split"]
    return "\n".join(subckt) + "\n", instances


def block_of(instance):
    for prefix, block in BLOCKS.items():
        if instance.upper().startswith(prefix):
            return block
    return None


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck_text(subckt, instances):
    sources = "\n".join(f"VS_{name} VS_{name} 0 {{vdd}}" for name in instances)
    pins = " ".join(f"VS_{name}" for name in instances)
    measures = "\n".join(
        f"meas tran i_{name} avg i(VS_{name}) {WINDOW} > meas.log\n"
        f"let p_{name} = -i_{name}*vsupply*1e3\n"
        f'echo "power_{name}_mw = $&p_{name}"' for name in instances)
    return f"""power_split: channel at 4.8 GHz, code 2, a supply for each block
.include corner.inc
.include cells/receiver.spice
.include cells/gm_driver.spice
.include cells/line_tm2.spice
.include cells/tank_core.spice
.include cells/inductor_ct.spice
.include cells/divider.spice
.include cells/pulse_buffer.spice
.include cells/bias.spice
.include cells/bias_far.spice
.include benches/fixture.spice
{subckt}
.param fin=4.8e9 code=2
.option method=trap reltol=1e-3

VDD   VDD 0 {{vdd}}
{sources}
IBIAS VDD IBIAS 100u
VB1   B1 0 {{vdd*floor(code/2)}}
VB0   B0 0 {{vdd*(code-2*floor(code/2))}}

XSRC INP INN clock_source fin={{fin}}
XDUT INP INN B1 B0 IBIAS P0 P1 P2 P3 VDD 0 {pins} katydid_quad_split
XL0  P0 VDD 0 serializer_load
XL1  P1 VDD 0 serializer_load
XL2  P2 VDD 0 serializer_load
XL3  P3 VDD 0 serializer_load

IKICK 0 XDUT.IP PULSE(0 20u 0.3n 20p 20p 100p 1)

.control
set num_threads=1
tran 4p 13.333n 0 4p
let vsupply = v(VDD)[0]
{measures}
meas tran i_rest avg i(VDD) {WINDOW} > meas.log
let p_rest = -i_rest*vsupply*1e3
echo "power_reference_and_load_mw = $&p_rest"
.endc
.end
"""


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def read_powers(path, instances):
    """Power of each instance and of the shared supply, from a run log."""
    try:
        figures = floor.read_figures(path)
    except floor.FloorError as error:
        raise PowerError(str(error)) from None
    found = {name[len("power_"):-len("_mw")]: value for name, value in figures.items()
             if name.startswith("power_") and name.endswith("_mw")}
    missing = [name for name in list(instances) + ["reference_and_load"] if name not in found]
    if missing:
        raise PowerError(f"no power printed for {', '.join(missing)}")
    return found


def by_block(powers, instances):
    """Instance powers summed into blocks, in the order of first appearance."""
    blocks = {}
    for name in instances:
        block = block_of(name)
        blocks[block] = blocks.get(block, 0.0) + powers[name]
    blocks["reference and serializer load"] = powers["reference_and_load"]
    return blocks


def table(blocks):
    total = sum(blocks.values())
    lines = [f"{'block':32} {'mW':>7}"]
    lines += [f"{name:32} {value:7.3f}" for name, value in blocks.items()]
    lines.append(f"{'total':32} {total:7.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        subckt, instances = split_top(TOP.read_text())
    except PowerError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    deck = out / "power_split.sp"
    deck.write_text(deck_text(subckt, instances))
    folder, _, failed = review.run(deck, args.corner, out, extracted=True)
    if failed:
        print(f"power: the run failed, see {folder}/run.log", file=sys.stderr)
        return 1
    try:
        powers = read_powers(folder / "run.log", instances)
    except PowerError as error:
        print(f"power: {folder}/run.log: {error}", file=sys.stderr)
        return 1
    print(f"Supply power by block at {args.corner}, 4.8 GHz, code 2 ({folder}/run.log)")
    print(table(by_block(powers, instances)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
