import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from limber import rules  # noqa: E402

# tapcell puts the first tap of a row about one distance in from the row start,
# and nothing nearer ties the cells at that end. LU.2 and LU.3 are strict
# ("< 15um"), so we keep one micron under the reach.
MARGIN_NM = 1000


def tapcell_distance(reach_nm):
    """Whole microns to pass to tapcell -distance for a tap reach in nm."""
    if not isinstance(reach_nm, int) or isinstance(reach_nm, bool):
        raise ValueError(f"tap reach must be whole nanometres, not {reach_nm!r}")
    distance = (reach_nm - MARGIN_NM) // 1000
    if distance < 1:
        raise ValueError(f"tap reach of {reach_nm} nm leaves no tap distance")
    return distance


def main():
    try:
        print(tapcell_distance(rules.latchup_distance()))
    except (ValueError, rules.RuleError) as error:
        print(f"tap_distance: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
