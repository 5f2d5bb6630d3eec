# ------------------------------------------------------------------------------
# decks.py: ngspice batch runs and their printed figures
# ------------------------------------------------------------------------------
import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import ToolError
from . import kit as kitmod

# a figure is "bench.name = value", the name holding at least one dot
# ngspice drops a garbled instance line with only a warning, hence "ignored"
FIGURE = re.compile(r"^\s*([A-Za-z]\w*(?:\.[\w\[\].+-]+)+)\s*=\s*(.*?)\s*$")
TROUBLE = re.compile(r"error|fatal|abort|failed|no such vector|not available|ignored", re.I)


class DeckError(ToolError):
    pass


def parse(text):
    """Figures of one log, and every line that shows a failed run."""
    figures, problems = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            try:
                figure = float(value)
            except ValueError:
                problems.append(f"line {number}: {name} is not a number ({value!r})")
                continue
            if not math.isfinite(figure):
                problems.append(f"line {number}: {name} is {value}")
                continue
            figures[name] = figure
        elif TROUBLE.search(line):
            problems.append(f"line {number}: {line.strip()}")
    if not figures:
        problems.append("no figure was printed")
    return figures, problems


def ngspice(deck, folder, environment, timeout_s=None):
    """Exit status and log of one batch run of a deck in its folder."""
    folder = Path(folder)
    log = folder / f"{Path(deck).stem}.log"
    with open(log, "w") as stream:
        try:
            status = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment,
                                    stdin=subprocess.DEVNULL, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=timeout_s).returncode
        except subprocess.TimeoutExpired:
            raise DeckError(f"{deck}: ngspice did not finish in {timeout_s} s; see {log}") from None
    return status, log.read_text(errors="replace")


def trouble(text):
    """Lines of a log that show a failed run."""
    return [line.strip() for line in text.splitlines() if TROUBLE.search(line) and not FIGURE.match(line)]


def printed_once(text, name, where, error=DeckError):
    """The one value of a figure printed as 'name = value', refused when missing, doubled or not finite."""
    found = re.findall(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S*)", text, re.M | re.I)
    if not found:
        raise error(f"{where}: no line '{name} = ...'")
    if len(found) > 1:
        raise error(f"{where}: {name} is printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise error(f"{where}: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise error(f"{where}: {name} = {found[0]} is not finite")
    return value


def _one(lines, match, what, source, error):
    found = [index for index, line in enumerate(lines) if match(line)]
    if not found:
        raise error(f"{source} has no line {what}")
    if len(found) > 1:
        raise error(f"{source} has {len(found)} lines {what}, not one")
    return found[0]


def at_corner(text, model_lines, temp_c, netlists, source, runner, params=None, anchors=None, error=DeckError):
    """A bench with the corner's models and temperature, its netlists read from its own folder.

    The bench's .lib lines of the MOS and capacitor corners are replaced, as
    signoff does. params maps each .param that changes to its value, and
    anchors each line that gets lines of its own after it; each line edited
    must be found exactly once.
    """
    lines = [line for line in text.splitlines() if not re.match(r"\.temp\b", line.strip(), re.I)]
    replace = [
        (r"\.lib\s+\S*cornerMOSlv\.lib\s", "'.lib cornerMOSlv.lib'", [model_lines[0]]),
        (r"\.lib\s+\S*cornerCAP\.lib\s", "'.lib cornerCAP.lib'", [model_lines[1], f".temp {temp_c:g}"]),
        *[(rf"\.include\s+\S*\b{name}\.spice\s*$", f"'.include {name}.spice'", [f".include {name}.spice"])
          for name in netlists],
        *[(rf"\.param\s+{name}\s*=", f"'.param {name}'", [f".param {name} = {value:g}"])
          for name, value in (params or {}).items()],
    ]
    edits = {}
    for pattern, what, new in replace:
        index = _one(lines, lambda line: re.match(pattern, line.strip(), re.I), what, source, error)
        edits[index] = new
    for anchor, new in (anchors or {}).items():
        index = _one(lines, lambda line: " ".join(line.split()) == anchor, f"'{anchor}'", source, error)
        edits[index] = [lines[index], *new]

    out = [lines[0], f"* {source} as {runner} runs it"]
    for index, line in enumerate(lines[1:], 1):
        out += edits.get(index, [line])
    return "\n".join(out) + "\n"


def _run_one(deck, folder, environment):
    if not (folder / deck).is_file():
        return deck, {}, [f"deck {deck} is missing"]
    status, text = ngspice(deck, folder, environment)
    figures, problems = parse(text)
    # ngspice exits 0 after many deck errors, so the log decides as well
    if status != 0:
        problems.insert(0, f"ngspice exited with {status}")
    return deck, figures, problems


def run(source, out, decks=None, jobs=2, kit=None):
    """Copy the decks of a folder beside the kit's .spiceinit and run them."""
    kit = kit or kitmod.load()
    source, out = Path(source), Path(out)
    if not source.is_dir():
        raise DeckError(f"deck folder {source} is missing")
    out.mkdir(parents=True, exist_ok=True)
    for path in list(source.glob("*.sp")) + list(source.glob("*.inc")):
        shutil.copyfile(path, out / path.name)
    kit.place_spiceinit(out)
    decks = list(decks) if decks else sorted(path.name for path in source.glob("*.sp"))
    if not decks:
        raise DeckError(f"no deck in {source}")

    environment = kit.environment()
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        results = list(pool.map(lambda deck: _run_one(deck, out, environment), decks))
    return results


def main(argv):
    import argparse
    parser = argparse.ArgumentParser(prog="llascasizer decks")
    parser.add_argument("source", help="folder of the decks and their includes")
    parser.add_argument("out", help="run folder")
    parser.add_argument("decks", nargs="*", help="decks to run (default: every .sp)")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    results = run(args.source, args.out, args.decks, args.jobs)
    failed = 0
    lines = [f"# generated by llascasizer decks from {args.source}"]
    for deck, figures, problems in results:
        if problems:
            failed += 1
            print(f"FAIL {deck} ({Path(args.out) / Path(deck).stem}.log)")
            for problem in problems[:5]:
                print(f"     {problem}")
        else:
            print(f"ok   {deck} ({len(figures)} figures)")
        lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    (Path(args.out) / "figures.txt").write_text("\n".join(lines) + "\n")
    return 1 if failed else 0
