# ------------------------------------------------------------------------------
# samples.py: mismatch samples of a signoff sim run
# ------------------------------------------------------------------------------
import argparse
import re
import statistics
import sys
from pathlib import Path
from typing import NamedTuple

from . import ToolError
from . import decks

BENCH = "vret"
FIGURE = "vret_mv"
CORNER = "tt"
COUNT = 30

# ngspice starts the line of a failed command with "Error"
FAILED = re.compile(r"^\s*Error\b", re.M)


class SamplesError(ToolError):
    pass


class Sample(NamedTuple):
    index: int
    value: float


class Summary(NamedTuple):
    worst: Sample
    mean: float
    sigma: float
    count: int


# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------
def bench_folder(path, bench=BENCH):
    """The folder of a bench's runs, below the sim folder or its spec folder."""
    path = Path(path)
    for folder in (path / "spec" / bench, path / bench):
        if folder.is_dir():
            return folder
    raise SamplesError(f"{path}: no runs of bench {bench} (neither spec/{bench}/ nor {bench}/ is there)")


def value(log, figure=FIGURE):
    """The one value of a figure in an ngspice log."""
    log = Path(log)
    if not log.is_file():
        raise SamplesError(f"{log}: run log is missing")
    text = log.read_text(errors="replace")
    if failed := FAILED.search(text):
        raise SamplesError(f"{log}: ngspice reported {failed.group(0).strip()!r}, so the run is void")

    return decks.printed_once(text, figure, log, SamplesError)


def read(path, bench=BENCH, figure=FIGURE, corner=CORNER, count=COUNT):
    """Every sample of a figure at one corner, in the order of the sample index."""
    folder = bench_folder(path, bench)

    # signoff names a run's folder after its point, "tt sample 3" as tt_sample_3
    pattern = re.compile(rf"{re.escape(corner)}_sample_(\d+)")
    runs = sorted((int(match.group(1)), entry) for entry in folder.iterdir()
                  if entry.is_dir() and (match := pattern.fullmatch(entry.name)))
    if len(runs) != count:
        raise SamplesError(f"{folder}: {len(runs)} samples at {corner}, not the {count} asked")
    return [Sample(index, value(entry / "run.log", figure)) for index, entry in runs]


# ------------------------------------------------------------------------------
# statistics
# ------------------------------------------------------------------------------
def summary(samples):
    """The sample farthest from zero, with its sign, and the mean and sample standard deviation."""
    samples = list(samples)
    if len(samples) < 2:
        raise SamplesError(f"{len(samples)} samples, too few for a standard deviation")
    values = [sample.value for sample in samples]
    worst = max(samples, key=lambda sample: abs(sample.value))
    return Summary(worst, statistics.fmean(values), statistics.stdev(values), len(samples))


# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m llascasizer.samples",
                                     description="worst sample, mean and sigma of a figure of a signoff sim run")
    parser.add_argument("path", metavar="PATH", help="folder of the run, as signoff sim prints it")
    parser.add_argument("--bench", default=BENCH, help=f"bench (default: {BENCH})")
    parser.add_argument("--figure", default=FIGURE, help=f"figure (default: {FIGURE})")
    parser.add_argument("--corner", default=CORNER, help=f"corner (default: {CORNER})")
    parser.add_argument("--count", type=int, default=COUNT, help=f"samples expected (default: {COUNT})")
    args = parser.parse_args(argv)

    try:
        samples = read(args.path, args.bench, args.figure, args.corner, args.count)
        result = summary(samples)
    except ToolError as error:
        print(f"samples: {error}", file=sys.stderr)
        return 1

    print(f"{'sample':>6}  {args.figure}")
    for sample in samples:
        print(f"{sample.index:>6}  {sample.value:.6g}")
    print()
    print(f"samples  {result.count} at {args.corner}")
    print(f"worst    {result.worst.value:.6g} (sample {result.worst.index})")
    print(f"mean     {result.mean:.6g}")
    print(f"sigma    {result.sigma:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
