"""Bench decks with stand-in cells in place of the project's, run in ngspice, for the measurement tests."""
import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def with_standin(deck, include, standins, cell, replaced, header=".param vdd=1.2"):
    """Text of deck with its line `include` turned into header and the stand-ins, and each instance of `replaced` made `cell`.

    signoff supplies the cells and vdd; here the stand-ins and the header take their place.
    """
    text = pathlib.Path(deck).read_text()
    if include not in text:
        raise ValueError(f"{deck} has no line '{include}' to put the stand-ins in")
    text = text.replace(include, f"{header}\n.include {standins}")
    return re.sub(rf"\b{replaced}$", cell, text, flags=re.M)


def run(tmp_path, text, timeout=60, kit_models=False):
    """Runs the deck text in tmp_path: (return code, {name: [values]}) from the lines 'name = number' that it prints.

    A line whose value is not a number (ngspice prints 'name = ' when a measure failed) gives no figure.
    """
    if kit_models:
        (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{KIT / 'osdi' / 'psp103.osdi'}'\n")
    (tmp_path / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], capture_output=True, text=True, cwd=tmp_path, timeout=timeout)
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", done.stdout, re.M):
        figures.setdefault(name, []).append(float(value))
    return done.returncode, figures
