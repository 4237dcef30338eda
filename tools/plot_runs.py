# ------------------------------------------------------------------------------
# plot_runs.py  run folders, run names and PNG output for plots
# ------------------------------------------------------------------------------

import io
import re
import subprocess
import textwrap
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow_cold", "fast_hot")


class PlotError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------
def run_folders(sources, bench, corners, names=("{corner}",)):
    """One run folder of bench for each corner, from signoff roots or run folders.

    A root is a folder with spec/ in it, as `signoff run` and `signoff sim`
    leave under build/signoff. A run folder is spec/BENCH/NAME itself. names
    gives the folder names a corner's run may have, the preferred first.
    """
    wanted = {name.format(corner=corner): corner for corner in corners for name in names}
    found = {}
    for source in map(Path, sources):
        if (source / "spec").is_dir():
            candidates = [source / "spec" / bench / name for name in wanted]
            candidates = [folder for folder in candidates if folder.is_dir()]
            if not candidates:
                raise PlotError(f"{source}: no run of bench {bench} under spec/{bench}")
        elif source.is_dir():
            if source.parent.name != bench or source.name not in wanted:
                raise PlotError(f"{source}: not a run folder spec/{bench}/NAME with NAME one of "
                                + ", ".join(wanted))
            candidates = [source]
        else:
            raise PlotError(f"{source}: no such folder")
        for folder in candidates:
            corner = wanted[folder.name]
            rank = list(wanted).index(folder.name)
            if corner in found and found[corner][0] == rank:
                raise PlotError(f"two runs for corner {corner}: {found[corner][1]} and {folder}")
            if corner not in found or rank < found[corner][0]:
                found[corner] = (rank, folder)
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise PlotError(f"no run of bench {bench} at {', '.join(missing)} in "
                        + ", ".join(map(str, sources)))
    return {corner: found[corner][1] for corner in corners}


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    return path.read_text(errors="replace")


def figure_value(log_text, name, path):
    """The value a run printed as 'name = number', which must appear once."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log_text)
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} lines '{name} = ...', expected one")
    try:
        return float(found[0])
    except ValueError:
        raise PlotError(f"{path}: unparsed value in '{name} = {found[0]}'") from None


# ------------------------------------------------------------------------------
# Run names
# ------------------------------------------------------------------------------
def netlist_kinds(folder):
    """Blocks of a run's cells.spice, each 'extracted' or 'schematic'."""
    path = Path(folder) / "cells.spice"
    kinds = {}
    previous = ""
    for line in read_text(path).splitlines():
        found = re.match(r"\.subckt\s+(\S+)", line, re.I)
        if found:
            name = found.group(1).lower()
            drawn = re.fullmatch(rf"\*\s*{re.escape(name)}, extracted by \w+", previous.strip(), re.I)
            kinds[name] = "extracted" if drawn else "schematic"
        if line.strip():
            previous = line
    blocks = {name: kind for name, kind in kinds.items() if name.startswith("guntra_")}
    if not blocks:
        raise PlotError(f"{path}: no guntra block defined")
    return blocks


def describe(folders, bench):
    """Configuration, command, bench, corners, netlists and commit of the runs."""
    folders = dict(folders)
    kinds = {corner: netlist_kinds(folder) for corner, folder in folders.items()}
    first = next(iter(kinds.values()))
    if any(kind != first for kind in kinds.values()):
        raise PlotError("the runs differ in which blocks are extracted: "
                        + "; ".join(f"{corner} {sorted(kind.items())}" for corner, kind in kinds.items()))
    roots = {folder.resolve().parent.parent.parent for folder in folders.values()}
    configurations = sorted({root.name.split(".sim.")[0] for root in roots})
    commands = sorted({"signoff sim" if ".sim." in root.name else "signoff run" for root in roots})
    extracted = [name for name, kind in first.items() if kind == "extracted"]
    schematic = [name for name, kind in first.items() if kind == "schematic"]
    netlists = (f"{', '.join(extracted)} extracted" if extracted else "all blocks from the schematic")
    if extracted and schematic:
        netlists += f", {', '.join(schematic)} schematic"
    places = sorted({shown(folder.parent) for folder in folders.values()})
    return (f"{' and '.join(commands)} of configuration {', '.join(configurations)}, bench {bench}, "
            f"{', '.join(folder.name for folder in folders.values())}, commit {commit()}; {netlists}\n"
            f"runs in {', '.join(places)}")


def commit():
    result = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                            capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise PlotError(f"git rev-parse failed: {result.stderr.strip()}")
    return result.stdout.strip()


def shown(folder):
    try:
        return str(Path(folder).resolve().relative_to(ROOT))
    except ValueError:
        return str(folder)


def sources_text(folders):
    return ", ".join(shown(folder) for folder in folders.values())


# ------------------------------------------------------------------------------
# PNG output
# ------------------------------------------------------------------------------
def footnote(figure, text, size=7):
    """Writes text at the foot of the figure, wrapped to its width, and
    returns the share of the figure's height that it takes."""
    width, height = figure.get_size_inches()
    characters = int(width * 72 / (0.55 * size))
    lines = [part for line in text.splitlines() for part in textwrap.wrap(line, characters) or [""]]
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=size, color="0.3", ha="left", va="bottom")
    return (len(lines) * 1.25 * size / 72 + 0.08) / height


def save(figure, png, generator, folders, dpi=90):
    """The figure as a PNG of 64 colours, its generator and runs in its comment."""
    from PIL import Image, PngImagePlugin

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=dpi)
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.load()
    info = PngImagePlugin.PngInfo()
    info.add_text("Comment", f"generated by {generator} from {sources_text(folders)}, reduced to 64 colours")
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    # 64 colours keep the plot small enough to commit
    image.convert("RGB").quantize(64).save(png, pnginfo=info, optimize=True)
