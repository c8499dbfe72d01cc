# ==============================================================================
# review.py    Block-level review decks at one corner
# ==============================================================================
"""Run one review deck at one corner of the specification.

A review deck is a plain ngspice deck whose first include is ``corner.inc``.
A channel bench from benches/ is run the same way, with that include added
and ``$ROOT`` resolved, and its figures come from quad.measure.
That file is written here, in the deck's own run folder, and holds the kit's
model sections for the corner, its temperature, ``.param vdd`` and the kit's
standard cells.  The folder also links ``cells`` and ``benches`` to the
project's, so a deck includes what it needs as ``cells/NAME.spice``; the drawn
cells are linked to their extracted netlists once ``make extract`` has run.
The deck prints its figures as ``name = number``.
"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "channel.limits.toml"
CROSSING_CONFIG = ROOT / "signoff" / "crossings.toml"

FIGURE = re.compile(r"^[A-Za-z_]\w* = \S+$")
LEAF_INCLUDE = re.compile(r"^\.include \$ROOT/cells/(?!katydid_quad\.spice)\S+\n", re.MULTILINE)

# Kit devices that draw mismatch unless given mm_ok=0
KIT_DRAWN = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
             "rppd", "rsil", "rhigh", "cap_cmim")

# Drawn cells, and where `make extract` leaves their netlists
DRAWN = ("gm_driver", "tank_core")
EXTRACTED = ROOT / "build" / "extracted"

# Crossings outside the locked corners, run once by hand; the two slow ones
# with bcs passives are the corners of signoff/crossings.toml
CROSSINGS = {
    "ff_hot_lowv":   {"process": "ff", "vdd": 1.08, "temp": 105, "res": "bcs", "cap": "bcs"},
    "ss_cold_highv": {"process": "ss", "vdd": 1.32, "temp": -20, "res": "wcs", "cap": "wcs"},
    "ff_wcs":        {"process": "ff", "vdd": 1.32, "temp": -20, "res": "wcs", "cap": "wcs"},
}


def kit_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("review: PDK_ROOT is not set")
    kit = pathlib.Path(pdk) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SystemExit(f"review: no kit at {kit}")
    return kit


def corners():
    found = {}
    for config in (LIMITS, CROSSING_CONFIG):
        table = tomllib.loads(config.read_text())
        found.update({c["name"]: c for c in table["corner"]})
    found.update(CROSSINGS)
    return found


def corner_include(corner, seed=None):
    kit = kit_root()
    draw = "_mismatch" if seed is not None else ""
    models = kit / "libs.tech" / "ngspice" / "models"
    res = {"typ": "res_typ", "bcs": "res_bcs", "wcs": "res_wcs"}[corner.get("res", "typ")]
    cap = {"typ": "cap_typ", "bcs": "cap_bcs", "wcs": "cap_wcs"}[corner.get("cap", "typ")]
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}{draw}",
        f".lib {models}/cornerRES.lib {res}{draw}",
        f".lib {models}/cornerCAP.lib {cap}{draw}",
        f".option seed={seed if seed is not None else 1}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
        f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    ]
    return "\n".join(lines) + "\n"


# Review runs behind make review: finding, deck, corners
REVIEW = [
    ("R1 R8", "review/delivery_ac.sp", ["tt", "ss_hot", "ff_cold"]),
    ("R9 R17", "review/tank_centers.sp", ["tt", "ss_cold", "ss_hot", "ff_cold"], True),
    ("R3", "review/receiver_match.sp", ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot_lowv"]),
    ("R3", "benches/typical.sp", ["ff_hot_lowv"]),
    ("R4 R16", "review/divider_rest.sp", ["tt", "ss_cold", "ss_hot", "ff_cold"]),
    ("R6 R13", "review/tank_headroom.sp", ["ss_cold", "ss_hot"]),
    ("R12", "review/bias_settling.sp", ["tt", "ss_cold", "ss_hot", "ff_cold"]),
    ("R7", "review/divider_clock.sp", ["ss_cold", "ff_cold"]),
    ("R10", "review/divider_buffers.sp", ["tt"]),
    ("R15", "review/slice_load.sp", ["tt", "ss_cold", "ss_hot", "ff_cold"]),
    ("R14", "review/inverter_fo4.sp", ["tt", "ss_cold", "ss_hot", "ff_cold"]),
    ("R18", "review/stage_swing.sp", ["ss_cold", "ss_hot"]),
    ("R19", "review/converter_drive.sp", ["tt", "ss_cold"]),
]


def set_params(text, params):
    """Give each named .param of a deck a new value, as in vpp=0.9."""
    for name, value in params:
        pattern = re.compile(rf"^(\.param\b[^\n]*?\s){re.escape(name)}=\S+", re.MULTILINE)
        text, found = pattern.subn(rf"\g<1>{name}={value}", text)
        if found != 1:
            raise SystemExit(f"review: the deck sets .param {name} {found} times, expected once")
    return text


def prepare(deck, folder, corner, seed, extracted=False, params=(), nominal=()):
    """Copy a deck into its run folder; a channel bench gets the corner and $ROOT."""
    text = set_params(deck.read_text(), params)
    bench = ".include corner.inc" not in text
    if bench:
        title, _, body = text.partition("\n")
        leaves = "".join(f".include cells/{cell.name}\n" for cell in sorted((ROOT / "cells").glob("*.spice"))
                         if cell.stem != "katydid_quad")

        # the leaves above replace a bench's own includes of them, as the sign-off does
        body = LEAF_INCLUDE.sub("", body)
        text = f"{title}\n.include corner.inc\n{leaves}{body}".replace("$ROOT", str(ROOT))
    (folder / "corner.inc").write_text(corner_include(corner, seed))
    (folder / deck.name).write_text(text)
    shutil.copy(kit_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    cell_folder(folder / "cells", extracted, nominal)
    (folder / "benches").symlink_to(ROOT / "benches")
    return bench


def without_mismatch(text, name="netlist"):
    """Give every kit device instance of a netlist mm_ok=0, so it keeps its nominal values."""
    lines = text.splitlines()
    changed = 0
    for number, line in enumerate(lines):
        body, semicolon, comment = line.partition(";")
        words = body.split()
        if not words or words[0][0].lower() != "x":
            continue
        model = next((word for word in words[1:] if "=" not in word and word.lower() in KIT_DRAWN), None)
        if model is None:
            continue
        if "mm_ok=" in body.lower():
            raise SystemExit(f"review: {name} line {number + 1} already sets mm_ok")
        if number + 1 < len(lines) and lines[number + 1].lstrip().startswith("+"):
            raise SystemExit(f"review: {name} line {number + 1} continues on the next line")
        lines[number] = f"{body.rstrip()} mm_ok=0" + (f"   ;{comment}" if semicolon else "")
        changed += 1
    if not changed:
        raise SystemExit(f"review: {name} has no kit device to hold at nominal")
    return "\n".join(lines) + "\n", changed


def cell_folder(target, extracted, nominal=()):
    """Link every cell, the drawn ones to their extracted netlists when asked.

    A cell named in nominal is written as a copy whose kit devices draw no
    mismatch, while the others keep their draws.
    """
    target.mkdir()
    known = {cell.stem for cell in (ROOT / "cells").glob("*.spice")}
    unknown = sorted(set(nominal) - known)
    if unknown:
        raise SystemExit(f"review: no cell {', '.join(unknown)} to hold at nominal")
    for cell in sorted((ROOT / "cells").glob("*.spice")):
        source = cell
        if extracted and cell.stem in DRAWN:
            source = EXTRACTED / cell.name
            if not source.is_file():
                raise SystemExit(f"review: {source} is missing; run make extract")
        if cell.stem in nominal:
            text, _ = without_mismatch(source.read_text(), cell.name)
            (target / cell.name).write_text(text)
        else:
            (target / cell.name).symlink_to(source)


def run(deck, corner_name, out_root, seed=None, extracted=False, params=(), nominal=()):
    table = corners()
    if corner_name not in table:
        raise SystemExit(f"review: unknown corner {corner_name}")
    deck = pathlib.Path(deck).resolve()
    label = corner_name if seed is None else f"{corner_name}_seed_{seed}"
    label += "_extracted" if extracted else ""
    label += "".join(f"_{name}_{value}" for name, value in params)
    label += "".join(f"_{cell}_nominal" for cell in sorted(nominal))
    folder = pathlib.Path(out_root) / deck.stem / label
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    bench = prepare(deck, folder, table[corner_name], seed, extracted, params, nominal)
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env,
                              stdout=log, stderr=subprocess.STDOUT)
        if bench and done.returncode == 0:
            done = subprocess.run([sys.executable, "-m", "quad.measure", deck.stem, "--dir", str(folder)],
                                  cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    figures = [line.strip() for line in text.splitlines() if FIGURE.match(line.strip())]
    lowered = text.lower()
    failed = done.returncode != 0 or "simulation interrupted" in lowered \
        or "error" in lowered and "no error" not in lowered
    return folder, figures, failed


def run_all(out_root):
    failures = 0
    lines = []
    for finding, deck, names, *drawn in REVIEW:
        for corner in names:
            folder, figures, failed = run(ROOT / deck, corner, out_root, extracted=bool(drawn))
            status = "FAILED" if failed or not figures else "ran"
            failures += status == "FAILED"
            lines.append(f"{finding:6} {pathlib.Path(deck).stem} {corner}: {status}")
            lines += [f"         {line}" for line in figures]
    summary = pathlib.Path(out_root) / "summary.txt"
    summary.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"review: {failures} of the runs failed; summary in {summary}")
    return 1 if failures else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck", nargs="?")
    parser.add_argument("--all", action="store_true", help="every review run, at its corners")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, help="draw mismatch with this seed")
    parser.add_argument("--extracted", action="store_true",
                        help="drawn cells from their extracted netlists (make extract)")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE",
                        help="override one .param of the deck, as in vpp=0.9")
    parser.add_argument("--nominal", action="append", default=[], metavar="CELL",
                        help="hold this cell's kit devices at nominal (mm_ok=0) under --seed")
    parser.add_argument("--out", default=str(ROOT / "build" / "review"))
    args = parser.parse_args(argv)
    params = []
    for item in args.param:
        name, equals, value = item.partition("=")
        if not equals or not name or not value:
            parser.error(f"--param takes NAME=VALUE, got {item!r}")
        params.append((name, value))
    if args.all:
        return run_all(args.out)
    if not args.deck:
        parser.error("give a deck or --all")
    if args.nominal and args.seed is None:
        parser.error("--nominal needs --seed")
    folder, figures, failed = run(args.deck, args.corner, args.out, args.seed, args.extracted, params,
                                  args.nominal)
    for line in figures:
        print(f"{pathlib.Path(args.deck).stem} {args.corner}: {line}")
    if failed or not figures:
        print(f"review: {args.deck} at {args.corner} failed or printed nothing; see {folder}/run.log",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
