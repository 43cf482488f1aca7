#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sense_runs.py    Sense path offsets and noise for the model
# ---------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"

PATH_INC = MODEL / "sense_path.inc"
SEARCH_DECK = MODEL / "sense_search.cir"
NOISE_DECK = MODEL / "sense_noise.cir"
BIAS_INC = ROOT / "benches" / "bias.inc"

# search settings, at DP-DN
REACH_MV = 0.32
WIDTH_MV = 0.04
DECISIONS_MAX = 18
TMAX = "1n"

# Parsing the kit's whole cell library costs a tenth of a second a copy.
STANDARD_CELLS = ("sg13g2_buf_1", "sg13g2_or2_1", "sg13g2_inv_1")

PROCESSES = 2
SEEDS_PER_SET = 1000
CM_TOLERANCE_V = 0.01

FAILURE_PATTERNS = [
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"too many iterations", re.IGNORECASE),
    re.compile(r"transient op", re.IGNORECASE),
    re.compile(r"solution failed", re.IGNORECASE),
    re.compile(r"\bmeas\b.*\bfailed", re.IGNORECASE),
    re.compile(r"aborted", re.IGNORECASE),
]


class SenseError(Exception):
    pass


# ---------------------------------------------------------------------------
# Headers and decks
# ---------------------------------------------------------------------------

def mismatch_header(text, seed):
    lines = []
    sections = 0
    seeded = False
    for line in text.splitlines():
        match = re.match(r"^(\s*\.lib\s+\S+\s+)((?:mos|res|cap|hbt)_\w+?)(_mismatch)?\s*$",
                         line, re.IGNORECASE)
        if match:
            line = f"{match.group(1)}{match.group(2)}_mismatch"
            sections += 1
        if re.match(r"^\s*\.option", line, re.IGNORECASE) and re.search(r"\bseed\s*=", line):
            line = re.sub(r"\bseed\s*=\s*\S+", f"seed={seed}", line)
            seeded = True
        lines.append(line)
    if sections == 0:
        raise SenseError("the header loads no mos, res, cap or hbt section")
    if not seeded:
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def standard_cells(library):
    """The kit cells of the sense path, taken from the kit's netlist."""
    text = library.read_text()
    lines = ["* sense_stdcells.spice, written by model/sense_runs.py from " + library.name]
    for name in STANDARD_CELLS:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
        if not match:
            raise SenseError(f"{library.name} has no {name}")
        lines.append(match.group(0))
    return "\n".join(lines) + "\n"


def fill(template, fields):
    text = template.read_text()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", value)
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise SenseError(f"{template.name}: unfilled fields {' '.join(sorted(set(left)))}")
    return text


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def simulate(deck, folder):
    env = dict(os.environ, PDK="ihp-sg13g2")
    with open(deck.with_suffix(".log"), "w") as log:
        done = subprocess.run(["nice", "-n", "5", "ngspice", "-b", deck.name],
                              cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
    return done.returncode


def run_decks(decks, folder):
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        codes = dict(zip(decks, pool.map(lambda deck: simulate(deck, folder), decks)))

    texts = {}
    errors = []
    for deck in decks:
        text = deck.with_suffix(".log").read_text(errors="replace")
        texts[deck] = text
        if codes[deck] != 0:
            errors.append(f"{deck.name}: ngspice exited with {codes[deck]}")
            continue
        for line in text.splitlines():
            if any(pattern.search(line) for pattern in FAILURE_PATTERNS):
                errors.append(f"{deck.name}: {line.strip()}")
                break
    if errors:
        raise SenseError("; ".join(errors))
    return texts


def figure(text, name, deck):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise SenseError(f"{deck.name}: {name} printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise SenseError(f"{deck.name}: {name} is not a number: {found[0]}")


def copy_offset(text, deck):
    if figure(text, "sense_bracketed", deck) != 1:
        raise SenseError(f"{deck.name}: threshold not bracketed within {DECISIONS_MAX} "
                         f"decisions")
    half_mv = figure(text, "sense_half", deck) * 1e3
    if 2 * half_mv > WIDTH_MV * 1.001:
        raise SenseError(f"{deck.name}: threshold bracket still {2 * half_mv:.4f} mV wide "
                         f"after {DECISIONS_MAX} decisions")
    return figure(text, "sense_offset", deck) * 1e3


def write_results(path, offsets, noise_mv, header, seed):
    lines = [
        "# sense_offsets.txt, written by model/sense_runs.py",
        f"# header {header}, seed set {seed}, {len(offsets)} copies",
        "# offset_mv: DP-DN DC at which the decision changes after auto-zero,",
        f"# bracketed by decisions to within {WIDTH_MV} mV",
        "# noise_mv: an estimate from .noise at the operating point (preamp and",
        "# filter over the band a decision sees, and the noise frozen on the held",
        "# caps at release), because ngspice has no periodic noise analysis and",
        "# its devices are silent in transient",
    ]
    lines += [f"offset_mv {value:.5f}" for value in offsets]
    lines.append(f"noise_mv {noise_mv:.5f}")
    path.write_text("\n".join(lines) + "\n")


def run(arguments):
    header = Path(arguments.header).resolve()
    netlist = Path(arguments.netlist).resolve()
    folder = Path(arguments.dir).resolve()
    copies = arguments.copies
    if copies < 1 or copies >= SEEDS_PER_SET:
        raise SenseError(f"--copies must lie between 1 and {SEEDS_PER_SET - 1}")
    if arguments.seed < 1:
        raise SenseError("--seed must be at least 1")
    for required in (header, netlist, PATH_INC, SEARCH_DECK, NOISE_DECK, BIAS_INC):
        if not required.is_file():
            raise SenseError(f"missing file {required}")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SenseError("PDK_ROOT is not set")
    kit = Path(pdk_root) / "ihp-sg13g2"
    spiceinit = kit / "libs.tech" / "ngspice" / ".spiceinit"
    stdcells = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    for required in (spiceinit, stdcells):
        if not required.is_file():
            raise SenseError(f"missing file {required}")

    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    cells = folder / "sense_stdcells.spice"
    cells.write_text(standard_cells(stdcells))
    for stale in list(folder.glob("sense_copy_*")) + list(folder.glob("sense_nominal*")) + [folder / "sense_offsets.txt"]:
        stale.unlink(missing_ok=True)

    common = {
        "STDCELLS": str(cells),
        "NETLIST": str(netlist),
        "BIAS": str(BIAS_INC),
        "PATH": str(PATH_INC),
    }

    # One deck is run for each copy. In a shared deck the copies' decisions
    # resolve at different times and every copy pays for the others' small
    # time steps, so 64 copies in one deck took 2.7 times the CPU time of 64
    # single decks. A single copy keeps the header as given, so a nominal
    # header gives the nominal offset.
    # The mismatch copies start their searches from the nominal threshold,
    # which a slip in the sense path can move by tens of millivolts.
    start_v = 0.0
    if copies > 1:
        deck = folder / "sense_nominal.cir"
        deck.write_text(fill(SEARCH_DECK, dict(common, HEADER=str(header), DECISIONS=str(DECISIONS_MAX),
                                               REACH=f"{REACH_MV}m", WIDTH=f"{WIDTH_MV}m", TMAX=TMAX,
                                               START="0")))
        start_v = copy_offset(run_decks([deck], folder)[deck], deck) / 1e3

    decks = []
    nominal = header.read_text()
    for copy in range(copies):
        if copies == 1:
            copy_header = header
        else:
            copy_header = folder / f"sense_copy_{copy:03d}.spice"
            seed = arguments.seed * SEEDS_PER_SET + copy
            copy_header.write_text(mismatch_header(nominal, seed))
        deck = folder / f"sense_copy_{copy:03d}.cir"
        deck.write_text(fill(SEARCH_DECK, dict(
            common,
            HEADER=str(copy_header),
            DECISIONS=str(DECISIONS_MAX),
            REACH=f"{REACH_MV}m",
            WIDTH=f"{WIDTH_MV}m",
            TMAX=TMAX,
            START=f"{start_v:.6g}",
        )))
        decks.append(deck)
    noise = folder / "sense_noise.cir"
    noise.write_text(fill(NOISE_DECK, dict(common, HEADER=str(header))))

    texts = run_decks([noise] + decks, folder)

    offsets = [copy_offset(texts[deck], deck) for deck in decks]
    noise_mv = figure(texts[noise], "noise_total_mv", noise)
    if not noise_mv > 0:
        raise SenseError(f"{noise.name}: noise_total_mv is {noise_mv}")

    # The noise deck's operating point must be the one that the transient
    # holds after auto-zero.
    for name in ("outcm", "vref"):
        held = sum(figure(texts[deck], f"sense_{name}", deck) for deck in decks) / copies
        static = figure(texts[noise], f"noise_{name}", noise)
        if abs(held - static) > CM_TOLERANCE_V:
            raise SenseError(f"noise operating point off the transient: {name} "
                             f"{static:.4f} V against {held:.4f} V")

    write_results(folder / "sense_offsets.txt", offsets, noise_mv, header, arguments.seed)
    return offsets, noise_mv


def main():
    parser = argparse.ArgumentParser(description="Sense path offsets and noise")
    parser.add_argument("--header", required=True, help="signoff corner header")
    parser.add_argument("--netlist", required=True, help="signoff netlist with the cells")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--seed", required=True, type=int,
                        help=f"seed set: copy k draws with seed {SEEDS_PER_SET} * N + k")
    parser.add_argument("--copies", required=True, type=int,
                        help="mismatch copies; 1 keeps the header as given")
    arguments = parser.parse_args()
    try:
        offsets, noise_mv = run(arguments)
    except SenseError as error:
        print(f"sense_runs: {error}", file=sys.stderr)
        return 1

    count = len(offsets)
    mean = sum(offsets) / count
    sigma = 0.0
    if count > 1:
        sigma = (sum((value - mean) ** 2 for value in offsets) / (count - 1)) ** 0.5
    print(f"sense_copies = {count}")
    print(f"sense_mean_mv = {mean:.5f}")
    print(f"sense_sigma_mv = {sigma:.5f}")
    print(f"sense_noise_mv = {noise_mv:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
