import os
import sys
from pathlib import Path

from kairn.measure import read_pairs, sfdr_db

RECORD = 100
PERIOD = 100e-9


def read_samples(path, count=RECORD, period=PERIOD):
    """Held top-plate differences of a wrdata file with a header line, one per conversion."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no sample file")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split()[:1] != ["time"]:
        raise ValueError(f"{path}: no header line")
    times, values = [], []
    for _, time, value in read_pairs(path, lines[1:], 2, float, "value"):
        times.append(time)
        values.append(value)
    if len(values) != count:
        raise ValueError(f"{path}: {len(values)} samples, expected {count}")

    # one sample per conversion, so the record stays coherent
    for number, (before, after) in enumerate(zip(times, times[1:]), 3):
        if abs(after - before - period) > 1e-3 * period:
            raise ValueError(f"{path}:{number}: sample spacing {after - before:.4g} s")
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        samples = read_samples(Path(folder) / "samples.txt")
    except ValueError as error:
        print(f"sampling_post: {error}", file=sys.stderr)
        return 1
    print(f"sfdr_db = {sfdr_db(samples):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
