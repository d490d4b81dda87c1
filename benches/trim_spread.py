#!/usr/bin/env python3
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.printed import PrintedError, figures  # noqa: E402

NAMES = ["lp_trimmed", "iref_trimmed", "trim_error_pct", "untrimmed_error_pct", "code"]


def signed_error(found):
    # lp_trimmed is negative in ngspice's sign, see benches/top.sp
    error = 100 * (-found["lp_trimmed"] / (200 * found["iref_trimmed"]) - 1)
    if abs(abs(error) - found["trim_error_pct"]) > 1e-3:
        raise PrintedError(f"signed error {error:.4f} does not match trim_error_pct {found['trim_error_pct']:.4f}")
    return error


def main(folder, count):
    logs = sorted((Path(folder) / "spec" / "top").glob("typ_sample_*/run.log"),
                  key=lambda log: int(log.parent.name.rsplit("_", 1)[1]))
    if len(logs) != count:
        sys.exit(f"trim_spread: {len(logs)} sample logs in {folder}, not {count}")
    rows = []
    try:
        for log in logs:
            found = figures(log, NAMES)
            rows.append((log.parent.name, signed_error(found), found["untrimmed_error_pct"], int(found["code"])))
    except PrintedError as error:
        sys.exit(f"trim_spread: {error}")

    errors = [row[1] for row in rows]
    mean = statistics.mean(errors)
    sigma = statistics.stdev(errors)
    worst = max(rows, key=lambda row: abs(row[1]))
    print(f"samples                    {count}")
    print(f"signed trimmed error mean  {mean:.3f} %")
    print(f"standard deviation         {sigma:.3f} %")
    print(f"mean plus 3 sigma          {abs(mean) + 3 * sigma:.3f} %")
    print(f"least and greatest         {min(errors):.3f} % and {max(errors):.3f} %")
    print(f"worst sample               {worst[0]}, {worst[1]:.3f} % at code {worst[3]}, untrimmed {worst[2]:.3f} %")
    print(f"samples beyond 5 %         {sum(abs(error) > 5 for error in errors)}")
    print(f"untrimmed sigma            {statistics.stdev(row[2] for row in rows):.3f} %")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: trim_spread.py FOLDER SAMPLES")
    main(sys.argv[1], int(sys.argv[2]))
