import re
import sys
from pathlib import Path

_COUNT = re.compile(r"violations (\d+)")
_TYPE = re.compile(r"violation type: (.+)")
_DETAIL = re.compile(r"(srcs:.*|bbox = \(.*\) - \(.*\) on Layer \S+)")


class ReportError(ValueError):
    pass


def read_count(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no violation count at {path}")
    lines = path.read_text().split()
    found = _COUNT.fullmatch(" ".join(lines))
    if not found:
        raise ReportError(f"{path} does not read 'violations N'")
    return int(found.group(1))


def read_report(path):
    """Violation types listed in the detailed router's -output_drc report."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no detailed-routing report at {path}")
    kinds = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        found = _TYPE.fullmatch(text)
        if found:
            kinds.append(found.group(1))
        elif not (kinds and _DETAIL.fullmatch(text)):
            raise ReportError(f"{path}:{number} is not a violation record: {text[:80]}")
    return kinds


def check(count_path, report_path):
    count = read_count(count_path)
    kinds = read_report(report_path)
    if count != len(kinds):
        raise ReportError(f"the router counted {count} violations and its report lists {len(kinds)}")
    if count:
        listed = ", ".join(sorted(set(kinds)))
        raise ReportError(f"{count} detailed-routing violations ({listed}); see {report_path}")
    return count


def main(argv):
    if len(argv) != 3:
        print("usage: drt_check.py COUNT_FILE REPORT_FILE", file=sys.stderr)
        return 2
    try:
        check(argv[1], argv[2])
    except ReportError as error:
        print(f"drt_check: FAIL: {error}", file=sys.stderr)
        return 1
    print("drt_check: 0 detailed-routing violations")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
