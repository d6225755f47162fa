import re
from dataclasses import dataclass

LINE = re.compile(r"(\S+) (\S+) (.+?) (PASS|FAIL|N/A) (.*)")
VERDICTS = {"PASS": True, "FAIL": False, "N/A": None}


@dataclass
class Line:
    cell: str
    group: str
    check: str
    passed: bool   # None for N/A
    text: str


def parse_lines(status, text, total_pattern):
    """The verdict line's match and every report line of the layout-rule script or its measurements.

    A total pattern with a fifth group counts the N/A lines, and one without it admits none.
    """
    *body, last = text.splitlines()
    total = total_pattern.fullmatch(last)
    assert total, last
    lines = []
    for line in body:
        match = LINE.fullmatch(line)
        assert match, line
        cell, group, check, verdict, words = match.groups()
        lines.append(Line(cell, group, check, VERDICTS[verdict], words))
    judged = [line for line in lines if line.passed is not None]
    not_applicable = len(lines) - len(judged)
    assert int(total[3]) == len(judged)
    assert int(total[4]) == sum(line.passed is False for line in lines)
    if total_pattern.groups >= 5:
        assert int(total[5]) == not_applicable
    else:
        assert not_applicable == 0, "N/A line in a report whose total line does not count them"
    assert (total[1] == "PASS") == (status == 0) == (int(total[4]) == 0)
    assert total[1] == "FAIL" or judged, "PASS without a judged line"
    return total, lines
