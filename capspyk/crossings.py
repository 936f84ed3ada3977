import re
import subprocess
import sys
from pathlib import Path

CONFIG = "signoff/capspyk.toml"
BENCH = "span"
OUT = Path("build/crossings")

# name: locked corner to start from, and what changes
CROSSINGS = {
    "ss_cap_bcs": ("slow", {"cap": "cap_bcs"}),
    "ff_cap_wcs": ("fast", {"cap": "cap_wcs"}),
    "ff_70c_0v30": ("fast", {"vdd": 0.30}),
    "ss_0c_vddl_1v32": ("slow", {"vddl": 1.32}),
}


BASES = {}


class CrossingError(Exception):
    pass


def base_deck(corner):
    # signoff writes the deck at the nearest locked corner, once a corner, and each crossing
    # changes a copy of it, because the locked corners cannot be extended
    if corner in BASES:
        return BASES[corner]
    folder = OUT / f"base_{corner}"
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "-j", "1", "--out", str(folder)]
    subprocess.run(command, check=False, capture_output=True, text=True)
    deck = folder / "spec" / BENCH / corner / "run.sp"
    if not deck.is_file():
        raise CrossingError(f"{deck}: signoff wrote no deck")
    BASES[corner] = folder, deck
    return BASES[corner]


def change(text, changes):
    rules = {
        "cap": (r"(cornerCAP\.lib )cap_\w+", lambda value: rf"\g<1>{value}"),
        "vdd": (r"^\.param vdd=\S+", lambda value: f".param vdd={value}"),
        "vddl": (r"^\.param vddl=\S+", lambda value: f".param vddl={value}"),
    }
    for key, value in changes.items():
        pattern, replacement = rules[key]
        text, count = re.subn(pattern, replacement(value), text, flags=re.M)
        if count == 0:
            raise CrossingError(f"{key}: no line of the deck sets it")
    return text


def run(name, corner, changes):
    folder, deck = base_deck(corner)
    work = OUT / name
    work.mkdir(parents=True, exist_ok=True)
    for old in work.iterdir():
        old.unlink()
    (work / "run.sp").write_text(change(deck.read_text(), changes))
    for helper in ("cells.spice",):
        (work / helper).write_text((deck.parent / helper).read_text())
    (work / ".spiceinit").write_text((folder / "spice" / ".spiceinit").read_text())
    simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    (work / "run.log").write_text(simulation.stdout + simulation.stderr)
    if simulation.returncode != 0:
        raise CrossingError(f"{name}: ngspice exited with {simulation.returncode}, see {work / 'run.log'}")
    measured = subprocess.run([sys.executable, "-m", "capspyk.measure", BENCH, str(work)],
                              capture_output=True, text=True)
    if measured.returncode != 0:
        raise CrossingError(f"{name}: {measured.stderr.strip()}")
    return measured.stdout


def main(arguments=None):
    names = (arguments if arguments is not None else sys.argv[1:]) or list(CROSSINGS)
    failed = 0
    for name in names:
        if name not in CROSSINGS:
            print(f"{name}: unknown crossing (known: {' '.join(CROSSINGS)})", file=sys.stderr)
            return 2
        corner, changes = CROSSINGS[name]
        settings = ", ".join(f"{key} {value}" for key, value in changes.items())
        try:
            figures = run(name, corner, changes)
        except CrossingError as error:
            print(f"{name} ({corner} with {settings}): error: {error}")
            failed += 1
            continue
        line = ", ".join(figures.split("\n")).strip(", ")
        print(f"{name} ({corner} with {settings}): {line}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
