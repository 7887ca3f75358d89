import glob
import math
import os
import re
import sys

from measure.waves import MeasureError

RESPONSE = re.compile(r"^response (\d+): step ([+-]\d+), skew ([+-]?\d+(?:\.\d+)?) ps, .*$")
WRONG = re.compile(r"^wrong_responses = (\d+)$")


def read_sample(path):
    """Code-0 skews in ps and the wrong responses of one sample's race."""
    if not os.path.isfile(path):
        raise MeasureError(f"no race log {path}")
    skews, wrong = [], None
    with open(path) as handle:
        for line in handle:
            line = line.strip()
            if line.startswith("response ") and ":" in line:
                match = RESPONSE.match(line)
                if not match:
                    raise MeasureError(f"{path}: unreadable line '{line}'")
                if int(match.group(2)) == 0:
                    skews.append(float(match.group(3)))
            elif line.startswith("wrong_responses"):
                match = WRONG.match(line)
                if not match:
                    raise MeasureError(f"{path}: unreadable line '{line}'")
                wrong = int(match.group(1))
    if wrong is None:
        raise MeasureError(f"{path}: no wrong_responses figure")
    if len(skews) < 2:
        raise MeasureError(f"{path}: fewer than two code-0 responses")
    return skews, wrong


def summary(samples):
    """Wrong responses in all, and the sigma of the code-0 skews about their mean, in ps."""
    skews = [skew for sample_skews, _ in samples for skew in sample_skews]
    if len(skews) < 3:
        raise MeasureError("too few skews for a sigma")
    mean = sum(skews) / len(skews)
    sigma = math.sqrt(sum((skew - mean) ** 2 for skew in skews) / (len(skews) - 1))
    return {
        "samples": len(samples),
        "wrong_responses": sum(wrong for _, wrong in samples),
        "skew_sigma_ps": sigma,
        "skew_mean_ps": mean,
        "largest_skew_ps": max(abs(skew) for skew in skews),
    }


def main(folder):
    paths = sorted(glob.glob(os.path.join(folder, "spec", "race", "*_sample_*", "post.log")))
    if not paths:
        raise MeasureError(f"no sample logs under {folder}")
    for name, value in summary([read_sample(path) for path in paths]).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "build/race_samples")
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
