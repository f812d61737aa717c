"""Spread sample reader"""

import math
import re
import statistics

VALUE = re.compile(r"^vfs_v = (\S+)\s*$", re.MULTILINE)


class SpreadError(Exception):
    pass


def read_samples(folder, count, corner="tt"):
    """Full scale of every sample of a spread run at one corner, in the order of its seeds 1 to count."""
    runs = folder / "spec" / "spread"
    if not runs.is_dir():
        raise SpreadError(f"missing run folder {runs}")
    sample = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    values = {}

    # Read each sample's log
    for where in runs.iterdir():
        match = sample.match(where.name)
        if not match:
            continue
        log = where / "run.log"
        found = VALUE.findall(log.read_text()) if log.is_file() else []
        if len(found) != 1:
            raise SpreadError(f"{log}: {len(found)} values of vfs_v, not one")
        try:
            value = float(found[0])
        except ValueError as error:
            raise SpreadError(f"{log}: unreadable vfs_v {found[0]}") from error
        if not math.isfinite(value):
            raise SpreadError(f"{log}: vfs_v is not a number")
        values[int(match.group(1))] = value

    # Check the seeds
    missing = [seed for seed in range(1, count + 1) if seed not in values]
    extra = [seed for seed in values if seed > count]
    if missing or extra:
        raise SpreadError(f"{runs}: {corner} samples {missing or extra} missing or beyond {count}")
    print(f"read {count} samples at {corner} from {runs}")
    return [values[seed] for seed in range(1, count + 1)]


def spread(values):
    """Mean, sample sigma and sigma over mean."""
    if len(values) < 2:
        raise SpreadError("a spread needs two samples at least")
    mean, sigma = statistics.mean(values), statistics.stdev(values)
    return mean, sigma, sigma / mean


def interval(count):
    """Half width of the 90 % interval of a sample sigma, as a share of it."""
    return 1.645 / math.sqrt(2 * (count - 1))
