from dataclasses import dataclass


@dataclass(frozen=True)
class Result:
    check: str
    passed: bool
    text: str
