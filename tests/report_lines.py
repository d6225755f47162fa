import re
from dataclasses import dataclass

LINE = re.compile(r"(\S+) (\S+) (.+?) (PASS|FAIL) (.*)")


@dataclass
class Line:
    cell: str
    group: str
    check: str
    passed: bool
    text: str


def parse_lines(status, text, total_pattern):
    """The verdict line's match and every report line of the layout-rule script or its measurements."""
    *body, last = text.splitlines()
    total = total_pattern.fullmatch(last)
    assert total, last
    lines = []
    for line in body:
        match = LINE.fullmatch(line)
        assert match, line
        cell, group, check, verdict, words = match.groups()
        lines.append(Line(cell, group, check, verdict == "PASS", words))
    assert int(total[3]) == len(lines)
    assert int(total[4]) == sum(not line.passed for line in lines)
    assert (total[1] == "PASS") == (status == 0) == (int(total[4]) == 0)
    return total, lines
